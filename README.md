# robiq

robiq is a hard macro for the low-IF receiver of a 2.4 GHz sensor radio on SKY130. It is a fourth-order Butterworth active-RC complex bandpass filter, centred at 2 MHz with a 2 MHz bandwidth, and its main figure is the rejection of the image at -2 MHz. It runs from 1.62 to 1.98 V over -40 to 85 C. A replica of the filter's RC product is trimmed by successive approximation against a 16 MHz bench clock, and the code that the search finds is then forced on static trim pins.

## Design

The filter is the Butterworth lowpass with a 1 MHz corner, shifted by 2 MHz. Four first-order complex sections (A2, A1, B2, B1 in cascade order) each hold an I and a Q lossy integrator, cross-coupled through R_IF. Every integrator is a fully differential two-stage Miller op-amp with a 5-bit capacitor bank in feedback. A copy of the op-amp and two copies of the bank form the replica, which ramps from a preset of -V_ref2 with a charging current V_ref1/R_ref for 16 clock periods. A StrongARM comparator decides the sign of the ramp, and the search logic keeps or clears each bit of the code on that decision.

```
            inip/inin  inqp/inqn                       outip/outin  outqp/outqn
                 |         |                                ^           ^
                 v         v                                |           |
              +------+  +------+  +------+  +------+        |           |
              |  A2  |->|  A1  |->|  B2  |->|  B1  |--------+-----------+
              +------+  +------+  +------+  +------+
                 ^  I and Q integrators, cross-coupled through R_IF
                 |
   trim[4:0] ----+---------------- code, static in normal operation

   iref --> bias --> nine op-amp bias currents, vcm, V_ref1 and V_ref2 taps
                       |
                       v
   clk, rst_n, test -> trim_sar --> code[4:0] --> replica --> comparator
                         ^   |                                    |
                         |   +--> sdo, done                       |
                         +----------------- cmp -------------------+
```

| Block | File | Function |
|---|---|---|
| opamp | `cells/opamp.spice` | Two-stage Miller op-amp, pfet_01v8_lvt input pair, resistive-sense CMFB on the output PMOS loads with a fast and a slow path |
| cap_bank | `cells/cap_bank.spice` | 16 fixed units of 250 fF and binary units 1 to 16, switched by nfet_01v8_lvt on the virtual-ground side |
| replica | `cells/replica.spice` | Replica integrator with R_ref, two banks, the preset to -V_ref2 and output switches that open during preset |
| comparator | `cells/comparator.spice` | PMOS-input StrongARM with an SR latch |
| bias | `cells/bias.spice` | Mirror tree from iref and the res_high_po ladder for vcm = 0.4 vdd, V_ref1 = 0.25 vdd and V_ref2 = 0.52 vdd |
| section_a2 | `cells/section_a2.spice`, `layout/section_a2.tcl`, `layout/opamp.tcl` | Section A2, the first in the cascade, drawn in Magic |
| section | `cells/section.spice` | Sections A1, B2 and B1, with their resistor lengths as parameters |
| filter | `cells/filter.spice` | The four sections in cascade |
| trim_sar | `rtl/trim_sar.sv` | Search from 10000, then shift the code out on sdo, MSB first, with done |
| trim_logic | `cells/trim_logic.spice` | trim_sar in ngspice through d_cosim and Icarus, buffered by sky130_fd_sc_hd cells |
| robiq | `cells/robiq.spice` | The macro, and trim_loop, the bias, replica, comparator and logic that the search deck runs alone |

The trim logic runs in Icarus as a stand-in until it is taken through the standard-cell flow.

The op-amp and the bank carry no estimated wire loads of their own, because they are drawn and LVS refuses ideal elements. The nets of `cells/section.spice` and `cells/replica.spice` carry the bank's plates instead (30 fF of top-plate wiring on each summing node, 200 fF of bottom plate on each output).

## Layout

Section A2 is drawn by `layout/section_a2.tcl`, a Magic script that uses the kit's device generators and wires on fixed tracks. It draws the op-amp once as a subcell with the procedures of `layout/opamp.tcl` and places it twice, the Q copy mirrored. The op-amp's input pair, second stage, cascodes and sinks are interleaved ABBA with dummies, inside a substrate guard ring. The four banks share one array of 14 by 18 units, interleaved by column so that every group of every bank has its centroid at the array's centre, with a ring of dummy units. Each resistor value is one array that interleaves I and Q, with a dummy at each end. vss shields run between all buses.

The cell measures 765 by 374 um. `make layout` builds build/layout/section_a2.mag and its GDS. `signoff/section_a2.toml` signs the section off on its own: Magic's and KLayout's DRC, LVS against `cells/section_a2.spice`, and the section's noise row on the extraction. Every bench of `signoff/robiq.toml` that simulates the filter runs the extracted section in place of its schematic.

The drawn banks couple each unit's plates by about 12 fF more than the MIM model, which adds 4.7 % to C_P, and the drawn op-amp adds phase lag. R_B and R_IF of the section are therefore fitted to its extraction at tt, so that its pole matches the schematic section's (2.80 MHz shift and 0.34 MHz damping at code 10000).

![Section A2](doc/section_a2_layout.png)

The picture is made by `make layout-picture` (`layout/picture.py`).

## Ports

| Port | Direction | Function |
|---|---|---|
| inip, inin, inqp, inqn | input | I and Q differential inputs at vcm, 50 mV peak differential nominal |
| outip, outin, outqp, outqn | output | I and Q differential outputs |
| trim0 to trim4 | input | Static trim code for the filter |
| test | input | High runs the search |
| clk | input | 16 MHz bench clock |
| rst_n | input | Asynchronous reset of the logic, active low |
| sdo | output | The code found, MSB first, one bit per clock from the edge that raises done |
| done | output | High once the search has finished |
| iref | input | 10 uA reference current into the pin |
| vcm | output | Common-mode reference, 0.4 vdd |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trim sequence

Hold rst_n low while the supply comes up, then release it and raise test. Each bit takes 22 clock periods (4 of reset and preset, 16 of ramp, 2 to decide), so done rises 110 periods after the first clock edge with test high. Bit 4 of the code appears on sdo on the same edge, and bits 3 to 0 follow on the next four rising edges. Read each bit in the middle of its period, drive the code on trim0 to trim4, and lower test. The code holds at the temperature where it was found.

## Results

Each figure comes from a bench of `signoff/robiq.toml` with the code that the search found at that corner. Every bench that simulates the filter runs section A2 extracted from its layout (capacitance only) and the other blocks on their schematics, and the block benches (loop, replica_loop, comparator) run on the schematic. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low). The noise row runs at 85 C.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Code found by the search | | 15 | 9 | 24 | system, trim_ac |
| Image rejection from power-up (dB) | at least 38 | 48.5 | 48.7 | 48.6 | system |
| Supply current, normal operation (mA) | at most 8.5 at tt | 7.53 | 6.51 | 8.20 | system |
| Centre frequency after trim (MHz) | 1.9 to 2.1 | 2.011 | 1.989 | 2.007 | trim_ac |
| -3 dB bandwidth after trim (MHz) | 1.8 to 2.2 | 1.970 | 1.927 | 1.944 | trim_ac |
| Image rejection without mismatch (dB) | at least 45 at tt (stretch) | 48.5 | | | trim_ac |
| Image rejection, worst of 20 mismatch samples (dB) | at least 38 | 46.5 | 46.2 | 46.2 | trim_ac |
| Centre frequency, range of 20 mismatch samples (MHz) | 1.9 to 2.1 | 1.943 to 2.017 | 1.983 to 1.994 | 2.002 to 2.012 | trim_ac |
| Output offset of I, worst of 20 samples (mV) | at most 12 (6 stretch) | 2.24 | 2.25 | 2.26 | offset |
| Output offset of Q, worst of 20 samples (mV) | at most 12 (6 stretch) | 3.29 | 3.36 | 3.27 | offset |
| Input-referred noise, 1 to 3 MHz at 85 C (uVrms) | at most 150 | 121 | 128 | 115 | noise |
| Differential phase margin, worse of codes 0 and 31 (degrees) | at least 45 | 71.5 | 72.0 | 63.3 | loop |
| Common-mode phase margin, worse of codes 0 and 31 (degrees) | at least 45 | 106.4 | 105.3 | 108.6 | loop |
| Common-mode loop DC gain, worse of codes 0 and 31 (dB) | at least 30 | 43.5 | 43.8 | 40.8 | loop |
| Replica op-amp phase margin, worst of reset and ramp at codes 0 and 31 (degrees) | at least 45 | 58.2 | 58.7 | 48.7 | replica_loop |
| Output error 9 us after release from vdd (mV) | at most 50 | 0.23 | 0.05 | 0.29 | startup |
| Wrong comparator decisions on 1 mV and 10 mV steps | 0 | 0 | 0 | 0 | comparator |

The drawn section alone (`signoff/section_a2.toml`, extracted) reads 70, 74 and 67 uVrms of input-referred noise from 1 to 3 MHz at 85 C at tt, slow and fast, against a limit of 150 uVrms. It passes Magic's and KLayout's DRC with no error and matches its schematic in LVS.

Section A2 gives about 32 % of the filter's output noise power at every corner, and the other three sections about 21 to 24 % each. The logic bench (`tests/rtl/trim_sar_tb.sv`, Icarus) ends with no failure. The noise figures are estimates from .noise. The runs at the crossings of the specification's ranges are in `doc/crossings.md`, and every row there is met.

![Trimmed response at tt](doc/response_tt.png)

The plot is made by `make plots` (`robiq/plots.py`) from the trim_ac bench at tt, with section A2 extracted.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.

## Getting started

You need these tools on the PATH:

- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and the Icarus d_cosim library, and Icarus Verilog 13.
- The SKY130 kit under `$PDK_ROOT` (sky130A, with sky130_fd_pr and sky130_fd_sc_hd).
- Python 3.11 with the packages of `requirements.txt`, and matplotlib for `make plots`.
- Magic with the kit's sky130A set-up, and the klayout Python module in `$PYTHON_EXE` for `make layout-picture`.

Run the whole macro at typical, from power-up through the search to the tones, which prints the code and the image rejection:

```
make system
```

Run the logic bench, the measurement tests and the whole sign-off, as CI does:

```
make check
```

`make check` runs `signoff run` on every configuration in `signoff/`: `signoff/robiq.toml` for the macro and `signoff/section_a2.toml` for the drawn section. `.ci/run` installs what CI needs and runs `make check`. In a clean clone with an empty HOME on 8 cores, `time .ci/run` measured 23 min 42 s of wall time, of which the sign-off of the macro took about 22 minutes.

Run each block's shortest bench at the crossings of the specification's ranges that the three corners leave out. It takes a few minutes and writes `doc/crossings.md`:

```
make crossings
```

## Benches and measurement

| Bench | What it runs | Figures |
|---|---|---|
| system | The macro from a supply ramp: search, code read from sdo by the bench's tester, code forced, then quadrature tones at +2 and -2 MHz | irr_db, idd_ma, code |
| trim_ac | Search, then AC with Q at -90 and +90 degrees on the code found | fc_mhz, bw_mhz, irr_db, code |
| noise | Search, then .noise of channel I divided by the complex gain of a quadrature AC run | vn_uvrms, each section's share |
| offset | The filter at code 10000 with its inputs at vcm | offset_i_mv, offset_q_mv |
| loop | One op-amp in an A2 integrator at codes 0 and 31, loops broken by Tian's method | pm_diff_deg, pm_cm_deg, cm_loop_gain_db, saturation margins |
| replica_loop | The replica op-amp in reset and at the ramp's zero crossing, at codes 0 and 31, loops broken at its outputs | pm_deg, cm_loop_gain_db |
| startup | Inputs held at vdd during the supply ramp, then released to vcm | startup_error_mv |
| replica | One search step of the replica at code 10000 | preset_error_mv, cross_ns |
| comparator | Decisions on 1 mV and 10 mV steps | decisions_wrong, decide_ns |
| logic | The Icarus bench of trim_sar around a model of the replica | failures |
| section_noise | Section A2 alone at code 10000 with the bias tree, loaded by A1's input resistors, .noise of channel I at 85 C divided by the gain of a quadrature AC run (`signoff/section_a2.toml`) | vn_uvrms |

The trimmed benches are command benches of the trim procedure (`robiq/trim.py`). Icarus runs once in an ngspice process, so the search, each AC run and the noise run are separate ngspice runs of one bench. The search deck (`benches/trim_loop.sp`) runs the macro's trim_loop alone, with the filter's bias pins loaded by the same kit PMOS diodes that the op-amps have, so it finds the macro's code without simulating the idle filter. The system bench keeps the whole macro. The package `robiq` reads ngspice raw files and forms the complex response. H(+f) comes from the run with Q at -90 degrees. The run with Q at +90 degrees holds the direct response to -f and the mirror that I/Q mismatch makes. The gain of either run is the rms of the complex output over the rms of the complex input, and image rejection is the ratio of the two gains at 2 MHz. The system bench takes the same two gains from the transient by complex demodulation of V_I + jV_Q.

## Documents

- `doc/design_review.rst` keeps the cases found in review of the plan, with the test or run that covers each.
- `doc/failures.md` keeps each design failure met, with its cause and fix.
- `doc/crossings.md` holds the last crossing runs. It is generated by `make crossings`.
