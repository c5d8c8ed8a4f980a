# robiq datasheet

robiq is a complex bandpass filter for the low-IF receiver of a 2.4 GHz sensor radio, built as a hard analog macro on SKY130. It passes the band from 1 to 3 MHz of the quadrature signal V_I + jV_Q and rejects its image at -2 MHz. The filter is a fourth-order Butterworth response in active RC, and its RC product is trimmed on chip by a 5-bit successive-approximation search against a bench clock.

## Design

The filter is the Butterworth lowpass with a 1 MHz corner, shifted by 2 MHz. Four first-order complex sections (A2, A1, B2 and B1, in cascade order) each hold an I and a Q lossy integrator, cross-coupled through a resistor. Every integrator is a fully differential two-stage Miller op-amp with a 5-bit capacitor bank in its feedback, so the five trim pins scale every capacitor of the filter together. Each op-amp's common-mode feedback senses its outputs through resistors and has a fast path and a slow high-gain path. The slow path's current is limited to about a sixth of the second stage's, so that a slow path wound up at power-up cannot hold the outputs at a rail, and every op-amp and the replica start from a supply ramp without a limit cycle.

The narrow pin selects a 1 MHz bandwidth at the same 2 MHz centre, for a second channel plan. It halves each pole's damping and its distance from the centre. Only resistors change, so the capacitors, the trim and the code stay the same in both modes. Each resistor that the mode changes is a fixed branch and a branch in parallel that an nfet_01v8_lvt switch at the op-amp's summing node connects, and an inverter in each section drives the switches. In the narrow mode section A2 has a gain of 2 and B1 a gain of 0.5, so the filter's gain stays the same and the earlier sections' noise counts for less.

The trim loop holds a replica of one integrator (an op-amp copy and two bank copies), a StrongARM comparator and the search logic. In each step the replica is preset, then ramps for 16 clock periods with a current set by a reference voltage and a resistor. The comparator decides the sign of the ramp, and the logic keeps or clears the bit under test. Because the ramp depends on the same RC product as the filter, the code that ends the search centres the filter at 2 MHz.

```
  inip/inin ---+    +------+   +------+   +------+   +------+    +--- outip/outin
               +--->|  A2  |-->|  A1  |-->|  B2  |-->|  B1  |--->+
  inqp/inqn ---+    +------+   +------+   +------+   +------+    +--- outqp/outqn
                        ^          ^          ^          ^
  trim0..trim4 ---------+----------+----------+----------+

  iref ----> bias ----> op-amp currents, vcm, reference taps
                          |
  clk, rst_n, test ----> search logic ----> replica ----> comparator
                          |    ^                              |
             sdo, done <--+    +------------------------------+
```

A picture of the drawn section A2, from `make layout-picture`:

![Section A2 layout](section_a2_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| inip, inin | input | Channel I differential input, biased at vcm |
| inqp, inqn | input | Channel Q differential input, biased at vcm |
| outip, outin | output | Channel I differential output |
| outqp, outqn | output | Channel Q differential output |
| trim0 to trim4 | input | Static trim code of the filter, trim4 the MSB |
| narrow | input | Static bandwidth mode, high for 1 MHz and low for 2 MHz |
| test | input | Runs the search while high |
| clk | input | Bench clock of the search |
| rst_n | input | Asynchronous reset of the search logic, active low |
| sdo | output | Code found by the search, MSB first |
| done | output | High once the search has finished |
| iref | input | Reference current into the pin |
| vcm | output | Common-mode reference at 0.4 vdd |
| vdd | supply | Supply |
| vss | supply | Ground |

## Operating conditions

| Condition | Value |
|---|---|
| Supply, vdd | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Reference current into iref | 10 uA |
| Clock on clk in test mode | 16 MHz |
| Input level | 50 mV peak differential per channel |
| Source impedance | 500 ohm per input pin |
| Tester drive | clk through 50 ohm, rst_n, test and trim pins through 1 kohm, 1 ns edges |
| Trim pin levels | vss and vdd of the macro's own supply, from a CMOS output |
| Load on each output pair | a resistor no smaller than the least in the electrical characteristics, and 1 pF to ground on each pin |

## Electrical characteristics

The table gives each figure's least, typical and greatest value over the three corners and, where the runs cover them, the crossings of the specification's ranges in `doc/crossings.md`. The typical value is the one at tt (1.8 V, 27 C) without mismatch. The corners are tt, slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Every trimmed figure uses the code that the search found at its corner. Levels are peak differential per channel. The run column names the bench, where it ran and the netlist that it simulated.

<!-- characteristics begin -->
Generated by `make datasheet` (robiq/datasheet.py) from `build/signoff/robiq/report.json` (signoff 1.6c, verdict PASS), `doc/crossings.md`, `doc/linearity.md` and `doc/pins.md`.
Do not edit it by hand.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Centre frequency after trim | code found at each corner | 1.929 | 2.010 | 2.046 | MHz | trim_ac at the three corners (section_a2 extracted, the rest schematic) and at the 9 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted section_a2), least at ff_hot_low_res_high_cap, greatest at ff_cold_high_rc |
| -3 dB bandwidth after trim | code found at each corner | 1.844 | 2.043 | 2.057 | MHz | trim_ac at the three corners (section_a2 extracted, the rest schematic) and at the 9 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted section_a2), least at ff_hot_high_rc, greatest at ff_cold_high_res_low_cap |
| Image rejection, +2 MHz over -2 MHz | no mismatch | 46.9 | 47.3 | 48.9 | dB | trim_ac at the three corners (section_a2 extracted, the rest schematic) and at the 9 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted section_a2), least at ff_cold_high_res_low_cap, greatest at ff_hot_high_rc |
| Image rejection, +2 MHz over -2 MHz | worst of 20 mismatch samples at each corner | 43.6 |  |  | dB | trim_ac at the three corners (section_a2 extracted, the rest schematic), worst at slow sample 12 |
| Centre frequency after trim | 20 mismatch samples at each corner | 1.938 |  | 2.014 | MHz | trim_ac at the three corners (section_a2 extracted, the rest schematic), least at tt sample 5, greatest at tt sample 16 |
| Passband gain at +2 MHz | no mismatch | 0.24 | 0.29 | 0.46 | dB | trim_ac at the three corners (section_a2 extracted, the rest schematic), least at fast, greatest at slow |
| Narrow mode: centre frequency after trim | narrow high, code found at each corner, no mismatch | 1.911 | 1.997 | 2.030 | MHz | trim_ac at the three corners (section_a2 extracted, the rest schematic) and at the 9 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted section_a2), least at ff_hot_high_rc, greatest at ff_cold_high_rc |
| Narrow mode: image rejection, +2 MHz over -2 MHz | narrow high, code found at each corner, no mismatch | 70.5 | 71.2 | 73.0 | dB | trim_ac at the three corners (section_a2 extracted, the rest schematic) and at the 9 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted section_a2), least at ss_cold_low_rc, greatest at ff_hot_high_rc |
| Narrow mode: -3 dB bandwidth after trim | narrow high, code found at each corner | 0.903 | 1.026 | 1.026 | MHz | trim_ac at the three corners (section_a2 extracted, the rest schematic) and at the 9 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted section_a2), least at ff_hot_high_rc, greatest at tt |
| Narrow mode: image rejection | worst of 20 mismatch samples at each corner | 46.0 |  |  | dB | trim_ac at the three corners (section_a2 extracted, the rest schematic), worst at slow sample 12 |
| Narrow mode: input-referred noise, 1.5 to 2.5 MHz | 85 C, estimated from .noise | 84 | 86 | 87 | uVrms | noise at the three corners (section_a2 extracted, the rest schematic), least at fast at 85 C, greatest at slow at 85 C |
| Settling after narrow rises | gain at +2 MHz within 1 % of its final value | 3.38 | 3.38 | 3.47 | us | system at the three corners (opamp, section_a2 extracted, the rest schematic), least at tt, greatest at slow |
| Input-referred noise, 1 to 3 MHz | 85 C, estimated from .noise | 107 | 112 | 115 | uVrms | noise at the three corners (section_a2 extracted, the rest schematic), least at fast at 85 C, greatest at slow at 85 C |
| Differential output offset, I and Q | untrimmed, worst of 20 mismatch samples at each corner |  |  | 3.68 | mV | offset at the three corners (opamp, section_a2 extracted, the rest schematic), worst at tt sample 10 |
| Output error 9 us after release from vdd | inputs held at vdd through the supply ramp | 1.10 | 2.19 | 6.11 | mV | startup at the three corners (opamp, section_a2 extracted, the rest schematic) and at the 9 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_2 and 1 more, extracted opamp, section_a2), least at ss_cold_low_rc, greatest at ff_hot_high_rc |
| Centre frequency after trim | datasheet's test-mode sequence from a 1 us supply ramp, code read on sdo | 1.954 | 2.010 | 2.059 | MHz | power_up_search at the three corners (opamp, section_a2 extracted, the rest schematic) and at the 21 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted opamp, section_a2), least at ss_cold_low_rc, greatest at ss_hot_high_rc |
| -3 dB bandwidth after trim | datasheet's test-mode sequence from a 1 us supply ramp, code read on sdo | 1.956 | 2.041 | 2.100 | MHz | power_up_search at the three corners (opamp, section_a2 extracted, the rest schematic) and at the 21 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted opamp, section_a2), least at ff_hot_high_rc, greatest at ff_low_cold |
| Start-up time | from the end of a 1 us supply ramp until vcm and every common mode stay within 5 mV | 2.1 | 3.0 | 4.1 | us | power_up at the three corners (opamp, section_a2 extracted, the rest schematic) and at the 21 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted opamp, section_a2), least at ss_hot_low_rc, greatest at ff_cold_high_rc |
| Ripple of vcm and of every common mode | peak to peak from 20 to 40 us after a 1 us supply ramp |  |  | 0.173 | mV | power_up at the three corners (opamp, section_a2 extracted, the rest schematic) and at the 21 crossings of `doc/crossings.md` (Schematic of bias, replica, comparator, extracted opamp, section_a2), worst at ss_cold_low_rc |
| Supply current | normal operation, tones at +2 and -2 MHz | 6.53 | 7.84 | 8.87 | mA | system at the three corners (opamp, section_a2 extracted, the rest schematic), least at slow, greatest at fast |
| Supply current | test mode, while the search runs | 6.88 | 7.90 | 8.90 | mA | system at the three corners (opamp, section_a2 extracted, the rest schematic), least at slow, greatest at fast |
| Input impedance, differential, each channel | at 2 MHz | 33.2 | 37.4 | 41.0 | kohm | clock_tolerance at the three corners, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at fast, greatest at slow |
| Input impedance, differential, each channel | least from 1 to 3 MHz | 32.5 | 36.6 | 40.2 | kohm | clock_tolerance at the three corners, clock 0 %, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md` |
| Output load, each output pin to ground | every filter bench runs with it |  |  | 1 | pF | `benches/dut.sp`, the bench of every filter run |
| vcm output, less 0.4 vdd | no load | -0.28 | +0.01 | +0.35 | mV | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at ff_hot_high_rc, greatest at ss_cold_low_rc |
| vcm output resistance | DC, +-2 uA into the pin | 3.69 | 4.46 | 5.26 | kohm | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at ss_cold_low_rc, greatest at ff_hot_high_rc |
| Current into or out of vcm that moves it by 1 % | DC | 1.23 | 1.61 | 2.02 | uA | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at ff_hot_high_rc, greatest at ss_hot_low_rc |
| Output common-mode move at that current | DC | 6.5 | 7.2 | 7.9 | mV | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at slow, greatest at fast |
| iref pin voltage | 10 uA into the pin | 0.719 | 0.756 | 0.798 | V | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at fast, greatest at slow |
| Op-amp bias current less iref | worst of the filter's eight outputs | -2.53 | -0.00 | +1.67 | % | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at slow, greatest at fast |
| Highest trim4 level that reads as 0 | fc, bandwidth and gain as with the pin at 0 V | 0.709 | 1.012 | 1.114 | V | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at ff_hot_high_rc, greatest at slow |
| Lowest trim4 level that reads as 1 | fc, bandwidth and gain as with the pin at vdd | 1.563 | 1.751 | 1.918 | V | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at ff_hot_high_rc, greatest at ss_hot_low_rc |
| Highest trim0 level that reads as 0 | fc, bandwidth and gain as with the pin at 0 V | 0.911 | 1.125 | 1.238 | V | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at ff_hot_high_rc, greatest at ss_hot_low_rc |
| Lowest trim0 level that reads as 1 | fc, bandwidth and gain as with the pin at vdd | 1.399 | 1.589 | 1.794 | V | static_pins at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at ff_hot_high_rc, greatest at ss_hot_low_rc |
| clk, VIL | the routed logic's input cell, kit cells on transistors | 0.709 | 0.819 | 0.931 | V | logic_pins at the three corners and 9 crossings, Configured netlists in `doc/pins.md`, least at slow, greatest at ss_hot_low_rc |
| clk, VIH | the routed logic's input cell, kit cells on transistors | 0.712 | 0.824 | 0.936 | V | logic_pins at the three corners and 9 crossings, Configured netlists in `doc/pins.md`, least at slow, greatest at ss_hot_low_rc |
| rst_n, VIL | the routed logic's input cell, kit cells on transistors | 0.703 | 0.805 | 0.905 | V | logic_pins at the three corners and 9 crossings, Configured netlists in `doc/pins.md`, least at slow, greatest at ss_hot_low_rc |
| rst_n, VIH | the routed logic's input cell, kit cells on transistors | 0.706 | 0.810 | 0.910 | V | logic_pins at the three corners and 9 crossings, Configured netlists in `doc/pins.md`, least at slow, greatest at ss_hot_low_rc |
| test, VIL | the routed logic's input cell, kit cells on transistors | 0.711 | 0.822 | 0.936 | V | logic_pins at the three corners and 9 crossings, Configured netlists in `doc/pins.md`, least at slow, greatest at ss_hot_low_rc |
| test, VIH | the routed logic's input cell, kit cells on transistors | 0.712 | 0.823 | 0.937 | V | logic_pins at the three corners and 9 crossings, Configured netlists in `doc/pins.md`, least at slow, greatest at ss_hot_low_rc |
| Least resistor across each output pair | gain within 0.1 dB, image rejection within 0.5 dB, fc within 0.5 % and bandwidth within 1 % of the unloaded AC run, and a 1 V tone's gain within 0.1 dB of the loaded AC gain | 5 | 5 | 5 | kohm | output_loads at the three corners and 9 crossings, Schematic of bias, replica, comparator, extracted section_a2 in `doc/pins.md`, least at tt, greatest at tt |
| Load of trim0 | rising from 0 to vdd through 1 kohm, the other pins held | 0.184 | 0.186 | 0.187 | pF | trim_pins at the three corners, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at slow, greatest at fast |
| Load of trim1 | rising from 0 to vdd through 1 kohm, the other pins held | 0.208 | 0.210 | 0.213 | pF | trim_pins at the three corners, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at slow, greatest at fast |
| Load of trim2 | rising from 0 to vdd through 1 kohm, the other pins held | 0.232 | 0.237 | 0.243 | pF | trim_pins at the three corners, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at slow, greatest at fast |
| Load of trim3 | rising from 0 to vdd through 1 kohm, the other pins held | 0.283 | 0.294 | 0.304 | pF | trim_pins at the three corners, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at slow, greatest at fast |
| Load of trim4 | rising from 0 to vdd through 1 kohm, the other pins held | 0.373 | 0.395 | 0.415 | pF | trim_pins at the three corners, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at slow, greatest at fast |
| Move of the centre frequency after trim | bench clock -2 % off 16 MHz | -4.0 | -3.4 | -2.5 | % | clock_tolerance at the three corners, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at slow, greatest at fast |
| Move of the centre frequency after trim | bench clock +2 % off 16 MHz | +0.0 | +3.3 | +4.3 | % | clock_tolerance at the three corners, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md`, least at fast, greatest at slow |
| In-band IIP3, input-referred, per tone | tones at +1.9 and +2.1 MHz, tt |  | 16.3 |  | V peak differential | two_tones at tt, Schematic of bias, replica, comparator, extracted section_a2, from the 50 mV level in `doc/linearity.md` |
| Out-of-band IIP3, input-referred, per tone | tones at +4 and +6 MHz, product at +2 MHz, tt |  | 15.5 |  | V peak differential | out_of_band at tt, Schematic of bias, replica, comparator, extracted section_a2, from the 100 mV level in `doc/linearity.md` |
| Largest input within 0.1 dB of the small-signal gain | tone at +2 MHz, tt | 1274 |  |  | mV peak differential | compression at tt, Schematic of bias, replica, comparator, extracted section_a2, where the gain expands in `doc/linearity.md` |
| Largest change of gain | tone at +2 MHz up to the largest level run, tt, the gain expands |  | +0.673 |  | dB | compression at tt, Schematic of bias, replica, comparator, extracted section_a2, at 1367 mV, where the gain expands in `doc/linearity.md` |
| Input level for a 1 dB change of gain | tone at +2 MHz, tt, the gain moves by less than 1 dB up to the largest level run | 1367 |  |  | mV peak differential | compression at tt, Schematic of bias, replica, comparator, extracted section_a2 in `doc/linearity.md` |
| Area of section A2 | drawn, the only drawn part of the filter |  | 0.381 |  | mm^2 | lvs of `signoff/section_a2.toml`, `build/signoff/section_a2/report.json` |
<!-- characteristics end -->

The clock rows show that fc follows the bench clock through the replica. Each code step adds one unit to 16 fixed units plus the code, 2 to 4 % of the RC product over the codes found, so a clock error moves fc by a whole step or not at all, depending on where the error puts the search's threshold against its rounding. The IIP3 is extrapolated from the levels where the third-order products rise 3 dB for each dB of input, so it can lie above the supply. The input range rows take the change of gain either way from that of the smallest level. Near the top of the range each op-amp output swings by more than 0.6 V a side and meets the supply rails, and the clipped waveform holds a larger fundamental than the sine, so the gain rises instead of falling. At the 1400 mV level of the linearity record every section's outputs span about 5 mV to 1.6 V at 1.8 V (one rerun of that run's deck with the section outputs saved). Where the gain never moves by 1 dB, the last row gives the largest level run, which takes the input pins close to vss.

## Normal operation

In normal operation test is low and the code found in test mode is held on trim0 to trim4. You may stop the clock, because neither the filter nor the replica uses it then. Drive each channel differentially around vcm, which the macro provides.

The trim pins drive the gates of the banks' switches directly, without a buffer, so a level short of the rail raises the switches' on-resistance and moves the filter. At 1.62 V a pin reads as 1 only within about 30 mV of vdd (the pins record's bisection step), so drive the trim pins from a CMOS output on the macro's own supply. clk, rst_n and test enter cells of the search logic and switch near half the supply.

vcm is a tap of the reference ladder, which also sets the common mode of every op-amp. Draw no DC current from it. The electrical characteristics give the current that moves it by 1 %, and the filter's output common mode moves with it. Buffer vcm before you bias another block from it.

## Test mode

Hold rst_n low while the supply comes up, release it, and then raise test. The logic starts the search on the first rising clock edge that sees test high. Each bit takes 22 clock periods (4 of reset and preset, 16 of ramp and 2 to decide). After the fifth bit the logic raises done and puts the code on sdo, MSB first, one bit per period. Strobe each bit in the middle of its period, drive the code on trim0 to trim4, and lower test.

The timing below counts clock periods from the edge that starts the search. The times are those of the system bench (`benches/system.sp`), in which the supply ramps from zero in 1 us, rst_n is released at 1.5 us and test rises at 2 us.

| Event | Periods after the start edge | Time in the system bench (ns) |
|---|---|---|
| Search starts, bit 4 under test | 0 | 2031.25 |
| done rises, bit 4 on sdo | 110 | 8906.25 |
| Strobe bit 4 | 110.5 | 8937.5 |
| Strobe bit 3 | 111.5 | 9000 |
| Strobe bit 2 | 112.5 | 9062.5 |
| Strobe bit 1 | 113.5 | 9125 |
| Strobe bit 0 | 114.5 | 9187.5 |
| test lowered, code on the trim pins | after 114.5 | 9250 |

The system bench stops the clock after 150 periods. If done rises outside the period before the first strobe, the strobes read the wrong bits and the code is void.

You may raise test 1 us after the supply reaches its level, as in the timing table. The power_up_search bench runs this sequence on the whole macro from a 1 us supply ramp and reads the code on sdo. At the code read, fc and the bandwidth stay inside their rows at the three corners and at the 21 crossings of `doc/crossings.md`, as the electrical characteristics give. At five of those crossings the code read is one below that of the trim loop's own search, which starts from an operating point (`signoff/pending`, trim_aim).

The code corrects the RC product at the temperature where the search ran. Resistors drift with temperature and the capacitors do not, so fc moves when the temperature changes after trim. The table below holds each corner's code found at 27 C and the fc that it gives at -40 C and 85 C.

<!-- drift begin -->
Quoted by `make datasheet` from `doc/trim.md`, which `make trim` generates (bench held_code, no mismatch).
Do not edit it by hand.

| Corner | Temperature (C) | Code found at 27 C | fc with that code (MHz) | fc with the code found there (MHz) | Netlist |
|---|---|---|---|---|---|
| tt | -40 | 15 | 2.064 | 1.995 | Schematic of bias, replica, comparator, extracted section_a2 |
| tt | 85 | 15 | 1.947 | 2.012 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | -40 | 8 | 2.076 | 1.989 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | 85 | 8 | 1.960 | 1.960 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | -40 | 25 | 2.071 | 1.973 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | 85 | 25 | 1.953 | 2.003 | Schematic of bias, replica, comparator, extracted section_a2 |
<!-- drift end -->

## Results

The table holds the figures of the last sign-off run at each corner. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Every trimmed figure uses the code that the search found at that corner. A figure over mismatch samples is the worst sample, or the least and greatest where the limit has two sides. The netlist column names what each run simulated, read from the run's own cell netlist.

<!-- results begin -->
Generated by `make datasheet` (robiq/datasheet.py) from `build/signoff/robiq/report.json` (signoff 1.6c, verdict PASS) and `build/signoff/section_a2/report.json` (verdict PASS). Do not edit it by hand.

| Figure | Limit | tt | slow | fast | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Code found by the search |  | 15 | 9 | 24 | trim_ac | section_a2 extracted, the rest schematic |  |
| Image rejection from power-up (dB) | at least 38 | 47.4 | 47.7 | 47.3 | system | opamp, section_a2 extracted, the rest schematic | met |
| Supply current, normal operation (mA) | at most 8.5 at tt | 7.84 | 6.53 | 8.87 | system | opamp, section_a2 extracted, the rest schematic | met |
| Supply current, test mode (mA) |  | 7.90 | 6.88 | 8.90 | system | opamp, section_a2 extracted, the rest schematic |  |
| Centre frequency after trim (MHz) | 1.9 to 2.1 | 2.010 | 1.989 | 2.003 | trim_ac | section_a2 extracted, the rest schematic | met |
| -3 dB bandwidth after trim (MHz) | 1.8 to 2.2 | 2.043 | 1.980 | 2.040 | trim_ac | section_a2 extracted, the rest schematic | met |
| Image rejection without mismatch (dB) | at least 45 at tt (stretch) | 47.3 |  |  | trim_ac | section_a2 extracted, the rest schematic | met (stretch) |
| Image rejection, worst of 20 mismatch samples (dB) | at least 38 | 43.8 | 43.6 | 44.0 | trim_ac | section_a2 extracted, the rest schematic | met |
| Centre frequency, range of 20 mismatch samples (MHz) | 1.9 to 2.1 | 1.938 to 2.014 | 1.983 to 1.996 | 1.998 to 2.006 | trim_ac | section_a2 extracted, the rest schematic | met |
| Output offset of I, worst of 20 samples (mV) | at most 12 (6 stretch) | 3.68 | 3.67 | 3.67 | offset | opamp, section_a2 extracted, the rest schematic | met, met (stretch) |
| Output offset of Q, worst of 20 samples (mV) | at most 12 (6 stretch) | 2.67 | 2.67 | 2.68 | offset | opamp, section_a2 extracted, the rest schematic | met, met (stretch) |
| Input-referred noise, 1 to 3 MHz at 85 C (uVrms) | at most 150 | 112 | 115 | 107 | noise | section_a2 extracted, the rest schematic | met |
| Narrow mode: centre frequency after trim (MHz) | 1.9 to 2.1 | 1.928 to 1.999 | 1.973 to 1.982 | 1.987 to 1.994 | trim_ac | section_a2 extracted, the rest schematic | met |
| Narrow mode: -3 dB bandwidth after trim (MHz) | 0.9 to 1.1 | 1.026 | 0.973 | 1.023 | trim_ac | section_a2 extracted, the rest schematic | met |
| Narrow mode: image rejection, worst of 20 mismatch samples (dB) | at least 45 | 46.4 | 46.0 | 46.7 | trim_ac | section_a2 extracted, the rest schematic | met |
| Narrow mode: output offset of I, worst of 20 samples (mV) | at most 12 | 2.18 | 2.19 | 2.18 | offset | opamp, section_a2 extracted, the rest schematic | met |
| Narrow mode: output offset of Q, worst of 20 samples (mV) | at most 12 | 1.64 | 1.62 | 1.66 | offset | opamp, section_a2 extracted, the rest schematic | met |
| Narrow mode: input-referred noise, 1.5 to 2.5 MHz at 85 C (uVrms) | at most 150 (106 stretch) | 86 | 87 | 84 | noise | section_a2 extracted, the rest schematic | met, met (stretch) |
| Image rejection after narrow rises, from power-up (dB) | at least 38 | 71.3 | 71.6 | 71.2 | system | opamp, section_a2 extracted, the rest schematic | met |
| Differential phase margin, worse of codes 0 and 31 (degrees) | at least 45 | 66.0 | 62.3 | 65.5 | loop | opamp extracted, the rest schematic | met |
| Common-mode phase margin, worse of codes 0 and 31 (degrees) | at least 45 | 103.4 | 102.4 | 104.9 | loop | opamp extracted, the rest schematic | met |
| Common-mode loop DC gain, worse of codes 0 and 31 (dB) | at least 30 | 43.9 | 44.4 | 40.9 | loop | opamp extracted, the rest schematic | met |
| Replica op-amp phase margin, worst of reset and ramp (degrees) | at least 45 | 58.3 | 52.2 | 57.7 | replica_loop | opamp extracted, the rest schematic | met |
| Loop gain margin, least of both loops at codes 0 and 31 (dB) | at least 10 | 12.3 | 13.3 | 11.1 | loop | opamp extracted, the rest schematic | met |
| Replica op-amp gain margin, least of reset and ramp (dB) | at least 10 | 12.0 | 12.2 | 11.2 | replica_loop | opamp extracted, the rest schematic | met |
| Op-amp loaded gain, least of rest and 0.45 V swing (dB) | at least 60 | 66.1 | 67.5 | 63.5 | opamp_ac | opamp extracted, the rest schematic | met |
| Output error 9 us after release from vdd (mV) | at most 50 | 2.19 | 1.39 | 3.00 | startup | opamp, section_a2 extracted, the rest schematic | met |
| Code read on sdo after the test-mode sequence from power-up |  | 15 | 9 | 24 | power_up_search | opamp, section_a2 extracted, the rest schematic |  |
| Centre frequency at the code read on sdo (MHz) | 1.9 to 2.1 | 2.010 | 1.990 | 2.004 | power_up_search | opamp, section_a2 extracted, the rest schematic | met |
| -3 dB bandwidth at the code read on sdo (MHz) | 1.8 to 2.2 | 2.041 | 1.978 | 2.038 | power_up_search | opamp, section_a2 extracted, the rest schematic | met |
| Start-up time after the supply ramp (us) |  | 3.0 | 3.5 | 2.2 | power_up | opamp, section_a2 extracted, the rest schematic |  |
| Ripple of vcm, 20 to 40 us after power-up (mV) | at most 1 | 0.0062 | 0.0074 | 0.0051 | power_up | opamp, section_a2 extracted, the rest schematic | met |
| Largest ripple of a filter common mode, 20 to 40 us after power-up (mV) | at most 1 | 0.103 | 0.115 | 0.116 | power_up | opamp, section_a2 extracted, the rest schematic | met |
| Ripple of the replica's common mode, 20 to 40 us after power-up (mV) | at most 1 | 0.0053 | 0.0066 | 0.0045 | power_up | opamp, section_a2 extracted, the rest schematic | met |
| Image rejection, 20 to 40 us after power-up (dB) | at least 38 | 47.4 | 47.7 | 47.3 | power_up | opamp, section_a2 extracted, the rest schematic | met |
| Wrong comparator decisions on 1 mV and 10 mV steps | at most 0 | 0 | 0 | 0 | comparator | schematic | met |
| Model against transistors, image rejection (dB) | at most 2 at tt | 0.008 |  |  | model | model fitted to the sections, against the transistors (section_a2 extracted, the rest schematic) | met |
| Image rejection of the model (dB) | at least 38 at tt | 47.3 |  |  | model | model fitted to the sections (section_a2 extracted, the rest schematic) | met |
| Centre frequency of the model (MHz) | 1.9 to 2.1 at tt | 2.010 |  |  | model | model fitted to the sections (section_a2 extracted, the rest schematic) | met |
| -3 dB bandwidth of the model (MHz) | 1.8 to 2.2 at tt | 2.042 |  |  | model | model fitted to the sections (section_a2 extracted, the rest schematic) | met |
| Failures of the logic bench | at most 0 at tt | 0 |  |  | logic | RTL and routed netlist in Icarus | met |
| Setup slack, worse of slow and fast (ns) | at least 0 at tt | 3.92 |  |  | flow | routed netlist | met |
| Hold slack, worse of slow and fast (ns) | at least 0 at tt | 0.185 |  |  | flow | routed netlist | met |
| Routing and DRC violations | at most 0 at tt | 0 |  |  | flow | routed layout | met |
| Section A2 alone, input-referred noise at 85 C (uVrms) | at most 150 | 66 | 70 | 63 | section_noise | section_a2 extracted, the rest schematic | met |
<!-- results end -->

## Curves

The trimmed response at tt, from `make plots` (trim_ac bench at tt, section A2 extracted, the rest schematic):

![Trimmed response at tt](response_tt.png)

Image rejection over frequency of the Verilog-A model fitted at each corner, from `make model-sweep` (model bench, model netlist, with its fit in `doc/model_sweep.md`):

![Image rejection of the model](model_sweep.png)

The input-referred noise density at tt and 85 C, from `make plots` (noise bench at tt and 85 C, section A2 extracted, the rest schematic). It is the output noise of channel I from .noise divided by the gain of the complex response:

![Input-referred noise at tt and 85 C](noise_tt.png)

## Replica offset

An offset of the replica op-amp changes the ramp's slope, so it moves the code that the search finds. The trim record runs the search with a 3 mV source in series with the replica op-amp's input, in both polarities.

<!-- offset begin -->
Quoted by `make datasheet` from `doc/trim.md`, which `make trim` generates (bench replica_offset, no mismatch).
Do not edit it by hand.

| Corner | Temperature (C) | Offset (mV) | Code found | Code without the source | fc after trim (MHz) | Netlist |
|---|---|---|---|---|---|---|
| tt | 27 | +3 | 16 | 15 | 1.942 | Schematic of bias, replica, comparator, extracted section_a2 |
| tt | 27 | -3 | 15 | 15 | 2.010 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | -40 | +3 | 9 | 9 | 1.989 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | -40 | -3 | 9 | 9 | 1.989 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | 85 | +3 | 24 | 24 | 2.003 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | 85 | -3 | 24 | 24 | 2.003 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | 85 | +3 | 8 | 8 | 1.960 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | 85 | -3 | 7 | 8 | 2.058 | Schematic of bias, replica, comparator, extracted section_a2 |
<!-- offset end -->

## What is not verified

- The model curve is the Verilog-A model's. The model is held to the transistors on image rejection at tt only.
- In the benches above the search logic is the flow's routed netlist on the kit's functional cell models, run in Icarus through d_cosim. Its timing comes from the flow's static timing at the slow and fast Liberty corners. The logic runs on transistors only in the system bench of `make system-gates` (`doc/system_gates.md`).
- Noise is an estimate from .noise, because ngspice has no periodic noise analysis.
- The op-amp and section A2 are drawn, and their extractions hold capacitance only. Every bench that simulates the filter runs section A2 extracted, with its two op-amps as drawn. The loop, replica_loop and opamp_ac benches run the op-amp's own extraction, and so do the system, offset, startup and power-up benches for every op-amp of the macro. In the trim_ac, noise and model benches and in the records, the op-amps of sections A1, B2 and B1 and of the replica run on their schematic, which writes every resistor as its drawn segments but holds no wiring.
- The banks outside section A2, the replica, the comparator and the bias are not drawn. They run on their schematics with estimated wire loads.
- The mismatch rows draw 20 samples at each corner. The temperature and offset runs of the trim record use no mismatch.
- The runs at the crossings of the supply, temperature and passive ranges are in `doc/crossings.md`.
- Linearity is run at tt only, on one code, with input levels up to the one that takes the input pins to vss. The sign-off benches load each output pin with 1 pF to ground and no resistor. The pins record runs the resistive loads.
- The thresholds of the trim pins are bisected in 4 steps, and those of clk, rst_n and test come from the routed logic's input cells alone on transistors. The simulated macro reads those three ports through bridges at half the supply.
- The input impedance, the clock and the trim pin runs use no mismatch.
- The narrow pin drives an inverter in each section. Its threshold and its load are not in the pins record. The linearity, clock, input impedance and pins records run the wide mode only.
- The power-up benches start from a 1 us supply ramp. Slower ramps and a supply that dips are not run.
- d_cosim cannot take the logic back when ngspice rejects a step just after a logic edge, and it then reports a time reversal. The power-up search accepts a reversal of up to 1 ns, a sixtieth of a clock period, prints the longest as reversal_ps and voids a run with a longer one.
- Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.
