# Model sweep

A case of the model sweep's record, cut to its account of the runs.

## Runs

3 model bench runs, one at a time, in 6.2 minutes of wall time.
