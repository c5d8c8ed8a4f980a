"""robiq measurements"""
