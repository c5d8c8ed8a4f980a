# Linearity, clock tolerance and pin loads

A small record in the form that `make linearity` writes, for the datasheet tests.

## Summary

| Key | Figure | Value | Unit | Run |
|---|---|---|---|---|
| iip3_v | In-band IIP3, input-referred, per tone | 17.6 | V peak differential | two_tones at tt, Schematic of bias, replica, comparator, extracted section_a2, from the 50 mV level |
| iip3_out_of_band_v | Out-of-band IIP3, input-referred, per tone | 9.4 | V peak differential | out_of_band at tt, Schematic of bias, replica, comparator, extracted section_a2, from the 100 mV level |
| range_mv | Largest input within 0.1 dB of the small-signal gain at +2 MHz | 1214 | mV peak differential | compression at tt, Schematic of bias, replica, comparator, extracted section_a2, where the gain expands |
| change_largest_db | Largest change of gain at +2 MHz over the levels run | +0.884 | dB | compression at tt, Schematic of bias, replica, comparator, extracted section_a2, at 1365 mV, where the gain expands |
| change_1db_mv | Input level for a 1 dB change of gain at +2 MHz | above 1365 | mV peak differential | compression at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| fc_clock_tt_-2 | fc move with the clock -2 %, tt | -3.31 | % | clock_tolerance at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| fc_clock_tt_+2 | fc move with the clock +2 %, tt | +3.28 | % | clock_tolerance at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| zin_kohm_tt | Input impedance at 2 MHz, tt | 39.5 | kohm differential | clock_tolerance at tt, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 |
| zin_band_kohm_tt | Least input impedance, 1 to 3 MHz, tt | 38.7 | kohm differential | clock_tolerance at tt, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 |
| fc_clock_slow_-2 | fc move with the clock -2 %, slow | +0.00 | % | clock_tolerance at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| fc_clock_slow_+2 | fc move with the clock +2 %, slow | +4.23 | % | clock_tolerance at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| zin_kohm_slow | Input impedance at 2 MHz, slow | 43.3 | kohm differential | clock_tolerance at slow, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 |
| zin_band_kohm_slow | Least input impedance, 1 to 3 MHz, slow | 42.6 | kohm differential | clock_tolerance at slow, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 |
| fc_clock_fast_-2 | fc move with the clock -2 %, fast | -2.47 | % | clock_tolerance at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| fc_clock_fast_+2 | fc move with the clock +2 %, fast | +2.57 | % | clock_tolerance at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| zin_kohm_fast | Input impedance at 2 MHz, fast | 35.0 | kohm differential | clock_tolerance at fast, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 |
| zin_band_kohm_fast | Least input impedance, 1 to 3 MHz, fast | 34.4 | kohm differential | clock_tolerance at fast, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_pf_tt | Load of trim0, tt | 0.184 | pF | trim_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim1_pf_tt | Load of trim1, tt | 0.208 | pF | trim_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim2_pf_tt | Load of trim2, tt | 0.235 | pF | trim_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim3_pf_tt | Load of trim3, tt | 0.292 | pF | trim_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_pf_tt | Load of trim4, tt | 0.393 | pF | trim_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_pf_slow | Load of trim0, slow | 0.183 | pF | trim_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim1_pf_slow | Load of trim1, slow | 0.206 | pF | trim_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim2_pf_slow | Load of trim2, slow | 0.230 | pF | trim_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim3_pf_slow | Load of trim3, slow | 0.281 | pF | trim_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_pf_slow | Load of trim4, slow | 0.371 | pF | trim_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_pf_fast | Load of trim0, fast | 0.185 | pF | trim_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim1_pf_fast | Load of trim1, fast | 0.211 | pF | trim_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim2_pf_fast | Load of trim2, fast | 0.241 | pF | trim_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim3_pf_fast | Load of trim3, fast | 0.302 | pF | trim_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_pf_fast | Load of trim4, fast | 0.413 | pF | trim_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
