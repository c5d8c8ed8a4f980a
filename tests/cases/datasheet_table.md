| Figure | Limit | tt | slow | fast | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Code found by the search |  | 15 | 9 | 24 | trim_ac | section_a2 extracted, the rest schematic |  |
| Centre frequency after trim (MHz) | 1.9 to 2.1 | 2.011 | 1.989 | 2.007 | trim_ac | section_a2 extracted, the rest schematic | met |
| Image rejection, worst of 2 mismatch samples (dB) | at least 38 | 46.5 | 37.2 | 46.2 | trim_ac | section_a2 extracted, the rest schematic | not met |
| Output offset of I, worst of 2 samples (mV) | at most 12 (6 stretch) | 2.24 | 7.50 | 2.26 | offset | schematic | met, not met (stretch) |
| Failures of the logic bench | at most 0 at tt | 0 |  |  | logic | RTL in Icarus | met |
