"""Stock-flow scripts of the trim logic"""
