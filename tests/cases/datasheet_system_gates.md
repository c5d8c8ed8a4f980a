# System bench with the gate-level trim logic

A case of the record of `make system-gates`, cut to its table of runs.

| Corner | Code | Image rejection (dB) | Supply current (mA) | ngspice wall time (min) | Result |
|---|---|---|---|---|---|
| tt | 15 | 48.5 | 7.53 | 96 | met |
| slow | 9 | 48.7 | 6.51 | 106 | met |
| fast | 24 | 48.6 | 8.20 | 97 | met |
