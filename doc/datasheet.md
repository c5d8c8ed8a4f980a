# robiq datasheet

robiq is a complex bandpass filter for the low-IF receiver of a 2.4 GHz sensor radio, built as a hard analog macro on SKY130. It passes the band from 1 to 3 MHz of the quadrature signal V_I + jV_Q and rejects its image at -2 MHz. The filter is a fourth-order Butterworth response in active RC, and its RC product is trimmed on chip by a 5-bit successive-approximation search against a bench clock.

## Design

The filter is the Butterworth lowpass with a 1 MHz corner, shifted by 2 MHz. Four first-order complex sections (A2, A1, B2 and B1, in cascade order) each hold an I and a Q lossy integrator, cross-coupled through a resistor. Every integrator is a fully differential two-stage Miller op-amp with a 5-bit capacitor bank in its feedback, so the five trim pins scale every capacitor of the filter together.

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

## Electrical characteristics

The table gives each figure's least, typical and greatest value over the three corners and, where the runs cover them, the crossings of the specification's ranges in `doc/crossings.md`. The typical value is the one at tt (1.8 V, 27 C) without mismatch. The corners are tt, slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Every trimmed figure uses the code that the search found at its corner. Levels are peak differential per channel. The run column names the bench, where it ran and the netlist that it simulated.

<!-- characteristics begin -->
The last sign-off run (`build/signoff/robiq/report.json`, signoff 1.6c) was made before the system bench printed the test-mode current and before the model rows were added, so this table is not filled yet. `make datasheet` fills it from the next sign-off run, `doc/crossings.md` and `doc/linearity.md`.
<!-- characteristics end -->

The clock rows show that fc follows the bench clock through the replica. Each code step adds one unit to 16 fixed units plus the code, 2 to 4 % of the RC product over the codes found, so a clock error moves fc by a whole step or not at all, depending on where the error puts the search's threshold against its rounding. The IIP3 is extrapolated from the levels where the third-order products rise 3 dB for each dB of input, so it can lie above the supply. Where the gain never falls by 1 dB, the compression row gives the largest input level run, which takes the input pins close to vss.

## Normal operation

In normal operation test is low and the code found in test mode is held on trim0 to trim4. You may stop the clock, because neither the filter nor the replica uses it then. Drive each channel differentially around vcm, which the macro provides.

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

The code corrects the RC product at the temperature where the search ran. Resistors drift with temperature and the capacitors do not, so fc moves when the temperature changes after trim. The table below holds each corner's code found at 27 C and the fc that it gives at -40 C and 85 C.

<!-- drift begin -->
Quoted by `make datasheet` from `doc/trim.md`, which `make trim` generates (bench held_code, no mismatch).
Do not edit it by hand.

| Corner | Temperature (C) | Code found at 27 C | fc with that code (MHz) | fc with the code found there (MHz) | Netlist |
|---|---|---|---|---|---|
| tt | -40 | 15 | 2.066 | 1.998 | Schematic of bias, replica, comparator, extracted section_a2 |
| tt | 85 | 15 | 1.950 | 2.014 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | -40 | 8 | 2.073 | 1.989 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | 85 | 8 | 1.959 | 2.054 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | -40 | 25 | 2.074 | 1.977 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | 85 | 25 | 1.957 | 2.007 | Schematic of bias, replica, comparator, extracted section_a2 |
<!-- drift end -->

## Results

The table holds the figures of the last sign-off run at each corner. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Every trimmed figure uses the code that the search found at that corner. A figure over mismatch samples is the worst sample, or the least and greatest where the limit has two sides. The netlist column names what each run simulated, read from the run's own cell netlist.

<!-- results begin -->
Generated by `make datasheet` (robiq/datasheet.py) from `build/signoff/robiq/report.json` (signoff 1.6c, verdict PASS) and `build/signoff/section_a2/report.json` (verdict PASS). Do not edit it by hand.

| Figure | Limit | tt | slow | fast | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Code found by the search |  | 15 | 9 | 24 | trim_ac | section_a2 extracted, the rest schematic |  |
| Image rejection from power-up (dB) | at least 38 | 48.5 | 48.7 | 48.6 | system | section_a2 extracted, the rest schematic | met |
| Supply current, normal operation (mA) | at most 8.5 at tt | 7.53 | 6.51 | 8.20 | system | section_a2 extracted, the rest schematic | met |
| Centre frequency after trim (MHz) | 1.9 to 2.1 | 2.011 | 1.989 | 2.007 | trim_ac | section_a2 extracted, the rest schematic | met |
| -3 dB bandwidth after trim (MHz) | 1.8 to 2.2 | 1.970 | 1.927 | 1.944 | trim_ac | section_a2 extracted, the rest schematic | met |
| Image rejection without mismatch (dB) | at least 45 at tt (stretch) | 48.5 |  |  | trim_ac | section_a2 extracted, the rest schematic | met (stretch) |
| Image rejection, worst of 20 mismatch samples (dB) | at least 38 | 46.5 | 46.2 | 46.2 | trim_ac | section_a2 extracted, the rest schematic | met |
| Centre frequency, range of 20 mismatch samples (MHz) | 1.9 to 2.1 | 1.943 to 2.017 | 1.983 to 1.994 | 2.002 to 2.012 | trim_ac | section_a2 extracted, the rest schematic | met |
| Output offset of I, worst of 20 samples (mV) | at most 12 (6 stretch) | 2.24 | 2.25 | 2.26 | offset | section_a2 extracted, the rest schematic | met, met (stretch) |
| Output offset of Q, worst of 20 samples (mV) | at most 12 (6 stretch) | 3.29 | 3.36 | 3.27 | offset | section_a2 extracted, the rest schematic | met, met (stretch) |
| Input-referred noise, 1 to 3 MHz at 85 C (uVrms) | at most 150 | 121 | 128 | 115 | noise | section_a2 extracted, the rest schematic | met |
| Differential phase margin, worse of codes 0 and 31 (degrees) | at least 45 | 71.5 | 72.0 | 63.3 | loop | schematic | met |
| Common-mode phase margin, worse of codes 0 and 31 (degrees) | at least 45 | 106.4 | 105.3 | 108.6 | loop | schematic | met |
| Common-mode loop DC gain, worse of codes 0 and 31 (dB) | at least 30 | 43.5 | 43.8 | 40.8 | loop | schematic | met |
| Replica op-amp phase margin, worst of reset and ramp (degrees) | at least 45 | 58.2 | 58.7 | 48.7 | replica_loop | schematic | met |
| Output error 9 us after release from vdd (mV) | at most 50 | 1.95 | 1.49 | 2.14 | startup | section_a2 extracted, the rest schematic | met |
| Wrong comparator decisions on 1 mV and 10 mV steps | at most 0 | 0 | 0 | 0 | comparator | schematic | met |
| Model against transistors, image rejection (dB) | at most 2 at tt | 0.000 |  |  | model | model fitted to the sections, against the transistors (section_a2 extracted, the rest schematic) | met |
| Image rejection of the model (dB) | at least 38 at tt | 48.5 |  |  | model | model fitted to the sections (section_a2 extracted, the rest schematic) | met |
| Failures of the logic bench | at most 0 at tt | 0 |  |  | logic | RTL and routed netlist in Icarus | met |
| Setup slack, worse of slow and fast (ns) | at least 0 at tt | 3.92 |  |  | flow | routed netlist | met |
| Hold slack, worse of slow and fast (ns) | at least 0 at tt | 0.185 |  |  | flow | routed netlist | met |
| Routing and DRC violations | at most 0 at tt | 0 |  |  | flow | routed layout | met |
| Section A2 alone, input-referred noise at 85 C (uVrms) | at most 150 | 70 | 74 | 67 | section_noise | section_a2 extracted, the rest schematic | met |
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
| tt | 27 | +3 | 16 | 15 | 1.945 | Schematic of bias, replica, comparator, extracted section_a2 |
| tt | 27 | -3 | 15 | 15 | 2.011 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | -40 | +3 | 9 | 9 | 1.989 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | -40 | -3 | 9 | 9 | 1.989 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | 85 | +3 | 24 | 24 | 2.007 | Schematic of bias, replica, comparator, extracted section_a2 |
| fast | 85 | -3 | 24 | 24 | 2.007 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | 85 | +3 | 8 | 7 | 1.959 | Schematic of bias, replica, comparator, extracted section_a2 |
| slow | 85 | -3 | 7 | 7 | 2.054 | Schematic of bias, replica, comparator, extracted section_a2 |
<!-- offset end -->

## What is not verified

- The model curve is the Verilog-A model's. The model is held to the transistors on image rejection at tt only.
- In the benches above the search logic is the flow's routed netlist on the kit's functional cell models, run in Icarus through d_cosim. Its timing comes from the flow's static timing at the slow and fast Liberty corners. The logic runs on transistors only in the system bench of `make system-gates` (`doc/system_gates.md`).
- Noise is an estimate from .noise, because ngspice has no periodic noise analysis.
- Only section A2 is drawn. Its extraction holds capacitance only, and the other blocks run on their schematics with estimated wire loads.
- The mismatch rows draw 20 samples at each corner. The temperature and offset runs of the trim record use no mismatch.
- The runs at the crossings of the supply, temperature and passive ranges are in `doc/crossings.md`.
- Linearity is run at tt only, on one code, with input levels up to the one that takes the input pins to vss. Outputs are verified with 1 pF to ground on each pin and no resistive load.
- The input impedance, the clock and the trim pin runs use no mismatch.
- Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.
