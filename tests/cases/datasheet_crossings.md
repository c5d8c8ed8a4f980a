# Crossings

A small record in the form that `make crossings` writes, for the datasheet tests.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 | -40 | low |
| ff_hot_high_rc | ff | 1.62 | 85 | high |

The power-up benches also run at the crossings of the supply and temperature ranges with each process corner.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt_low_cold | tt | 1.62 | -40 | typ |

| Bench | Crossing | Netlist | Row | Limit | Figure | Status |
|---|---|---|---|---|---|---|
| loop | ss_cold_low_rc | Schematic of bias, cap_bank, opamp | DC gain of the common-mode loop | at least 30 | 38.655 dB | met on the schematic |
| loop | ff_hot_high_rc | Schematic of bias, cap_bank, opamp | DC gain of the common-mode loop | at least 30 | 35.907 dB | met on the schematic |
| replica_loop | ss_cold_low_rc | Schematic of bias, replica, comparator | worst margin of the replica op-amp | at least 45 | 48.847 deg | met on the schematic |
| replica_loop | ff_hot_high_rc | Schematic of bias, replica, comparator | worst margin of the replica op-amp | at least 45 | 57.367 deg | met on the schematic |
| startup | ss_cold_low_rc | Schematic of bias, replica, comparator, extracted section_a2 | worst output distance from vcm 9 us after the inputs are released from vdd | at most 50 | 0.5914 mV | met on the schematic |
| startup | ff_hot_high_rc | Schematic of bias, replica, comparator, extracted section_a2 | worst output distance from vcm 9 us after the inputs are released from vdd | at most 50 | 3.0155 mV | met on the schematic |
| trim_ac | ss_cold_low_rc | Schematic of bias, replica, comparator, extracted section_a2 | centre frequency after trim, transistors | at least 1.9, at most 2.1 | 1.9994 MHz | met on the schematic |
| trim_ac | ss_cold_low_rc | Schematic of bias, replica, comparator, extracted section_a2 | -3 dB bandwidth after trim, transistors | at least 1.8, at most 2.2 | 1.9791 MHz | met on the schematic |
| trim_ac | ss_cold_low_rc | Schematic of bias, replica, comparator, extracted section_a2 | image rejection at typical without mismatch | at least 45 | 48.104 dB | met on the schematic (stretch) |
| trim_ac | ff_hot_high_rc | Schematic of bias, replica, comparator, extracted section_a2 | centre frequency after trim, transistors | at least 1.9, at most 2.1 | 2.0442 MHz | met on the schematic |
| trim_ac | ff_hot_high_rc | Schematic of bias, replica, comparator, extracted section_a2 | -3 dB bandwidth after trim, transistors | at least 1.8, at most 2.2 | 1.8646 MHz | met on the schematic |
| trim_ac | ff_hot_high_rc | Schematic of bias, replica, comparator, extracted section_a2 | image rejection at typical without mismatch | at least 45 | 49.294 dB | met on the schematic (stretch) |
| trim_ac | ss_cold_low_rc | Schematic of bias, replica, comparator, extracted section_a2 | centre frequency after trim with narrow high, in every sample (no mismatch) | at least 1.9, at most 2.1 | 1.9500 MHz | met on the schematic |
| trim_ac | ss_cold_low_rc | Schematic of bias, replica, comparator, extracted section_a2 | -3 dB bandwidth after trim with narrow high | at least 0.9, at most 1.1 | 0.9700 MHz | met on the schematic |
| trim_ac | ss_cold_low_rc | Schematic of bias, replica, comparator, extracted section_a2 | image rejection with narrow high, worst of the mismatch run (no mismatch) | at least 45 | 70.500 dB | met on the schematic |
| trim_ac | ff_hot_high_rc | Schematic of bias, replica, comparator, extracted section_a2 | centre frequency after trim with narrow high, in every sample (no mismatch) | at least 1.9, at most 2.1 | 1.9600 MHz | met on the schematic |
| trim_ac | ff_hot_high_rc | Schematic of bias, replica, comparator, extracted section_a2 | -3 dB bandwidth after trim with narrow high | at least 0.9, at most 1.1 | 0.9800 MHz | met on the schematic |
| trim_ac | ff_hot_high_rc | Schematic of bias, replica, comparator, extracted section_a2 | image rejection with narrow high, worst of the mismatch run (no mismatch) | at least 45 | 70.700 dB | met on the schematic |
| power_up_search | ss_cold_low_rc | Schematic of bias, replica, comparator | centre frequency at the code that the datasheet's test-mode sequence reads on sdo, from a supply ramp | at least 1.9, at most 2.1 | 1.9951 MHz | met on the schematic |
| power_up_search | ss_cold_low_rc | Schematic of bias, replica, comparator | -3 dB bandwidth at the code that the datasheet's test-mode sequence reads on sdo, from a supply ramp | at least 1.8, at most 2.2 | 1.9702 MHz | met on the schematic |
| power_up | ss_cold_low_rc | Schematic of bias, replica, comparator | peak-to-peak of vcm from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.0081 mV | met on the schematic |
| power_up | ss_cold_low_rc | Schematic of bias, replica, comparator | largest peak-to-peak of an output pair's common mode in the filter from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.121 mV | met on the schematic |
| power_up | ss_cold_low_rc | Schematic of bias, replica, comparator | peak-to-peak of the idle replica's output common mode from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.007 mV | met on the schematic |
| power_up | ss_cold_low_rc | Schematic of bias, replica, comparator | start-up time after the supply ramp |  | 3.9 us | printed |
| power_up_search | ff_hot_high_rc | Schematic of bias, replica, comparator | centre frequency at the code that the datasheet's test-mode sequence reads on sdo, from a supply ramp | at least 1.9, at most 2.1 | 2.0442 MHz | met on the schematic |
| power_up_search | ff_hot_high_rc | Schematic of bias, replica, comparator | -3 dB bandwidth at the code that the datasheet's test-mode sequence reads on sdo, from a supply ramp | at least 1.8, at most 2.2 | 1.8801 MHz | met on the schematic |
| power_up | ff_hot_high_rc | Schematic of bias, replica, comparator | peak-to-peak of vcm from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.0049 mV | met on the schematic |
| power_up | ff_hot_high_rc | Schematic of bias, replica, comparator | largest peak-to-peak of an output pair's common mode in the filter from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.131 mV | met on the schematic |
| power_up | ff_hot_high_rc | Schematic of bias, replica, comparator | peak-to-peak of the idle replica's output common mode from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.0042 mV | met on the schematic |
| power_up | ff_hot_high_rc | Schematic of bias, replica, comparator | start-up time after the supply ramp |  | 2.4 us | printed |
| power_up_search | tt_low_cold | Schematic of bias, replica, comparator | centre frequency at the code that the datasheet's test-mode sequence reads on sdo, from a supply ramp | at least 1.9, at most 2.1 | 1.9961 MHz | met on the schematic |
| power_up_search | tt_low_cold | Schematic of bias, replica, comparator | -3 dB bandwidth at the code that the datasheet's test-mode sequence reads on sdo, from a supply ramp | at least 1.8, at most 2.2 | 2.0921 MHz | met on the schematic |
| power_up | tt_low_cold | Schematic of bias, replica, comparator | peak-to-peak of vcm from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.006 mV | met on the schematic |
| power_up | tt_low_cold | Schematic of bias, replica, comparator | largest peak-to-peak of an output pair's common mode in the filter from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.128 mV | met on the schematic |
| power_up | tt_low_cold | Schematic of bias, replica, comparator | peak-to-peak of the idle replica's output common mode from 20 to 40 us in normal operation after a 1 us supply ramp | at most 1 | 0.0054 mV | met on the schematic |
| power_up | tt_low_cold | Schematic of bias, replica, comparator | start-up time after the supply ramp |  | 3.4 us | printed |
