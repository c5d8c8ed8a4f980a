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
| trim_logic | `cells/trim_logic.spice` | The routed netlist of trim_sar in ngspice through d_cosim and Icarus, on the kit's functional cell models, buffered by sky130_fd_sc_hd cells |
| robiq | `cells/robiq.spice` | The macro, and trim_loop, the bias, replica, comparator and logic that the search deck runs alone |
| robiq_filter | `model/robiq_filter.va` | Verilog-A model of the filter, four first-order complex poles with fitted errors and gains |

The op-amp and the bank carry no estimated wire loads of their own, because they are drawn and LVS refuses ideal elements. The nets of `cells/section.spice` and `cells/replica.spice` carry the bank's plates instead (30 fF of top-plate wiring on each summing node, 200 fF of bottom plate on each output).

## Layout

Section A2 is drawn by `layout/section_a2.tcl`, a Magic script that uses the kit's device generators and wires on fixed tracks. It draws the op-amp once as a subcell with the procedures of `layout/opamp.tcl` and places it twice, the Q copy mirrored. The op-amp's input pair, second stage, cascodes and sinks are interleaved ABBA with dummies, inside a substrate guard ring. The four banks share one array of 14 by 18 units, interleaved by column so that every group of every bank has its centroid at the array's centre, with a ring of dummy units. Each resistor value is one array that interleaves I and Q, with a dummy at each end. vss shields run between all buses.

The cell measures 765 by 374 um. `make layout` builds build/layout/section_a2.mag and its GDS. `signoff/section_a2.toml` signs the section off on its own: Magic's and KLayout's DRC, LVS against `cells/section_a2.spice`, and the section's noise row on the extraction. Every bench of `signoff/robiq.toml` that simulates the filter runs the extracted section in place of its schematic.

The drawn banks couple each unit's plates by about 12 fF more than the MIM model, which adds 4.7 % to C_P, and the drawn op-amp adds phase lag. R_B and R_IF of the section are therefore fitted to its extraction at tt, so that its pole matches the schematic section's (2.80 MHz shift and 0.34 MHz damping at code 10000).

![Section A2](doc/section_a2_layout.png)

The picture is made by `make layout-picture` (`layout/picture.py`).

## Search logic

`flow/run.sh` takes `rtl/trim_sar.sv` through the stock OpenROAD flow at `$FLOW_HOME` on sky130_fd_sc_hd, with `flow/config.mk` and `flow/trim_sar.sdc`. Yosys reads the SystemVerilog with read_slang. The flow repairs and times the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a 5 % derate on cells and nets, and it ends with KLayout's DRC. The result is 140 standard cells and 50 tap cells on a core of about 74 by 74 um. `make flow` runs it in `build/flow/` in about 90 s, and `make all` runs it when the RTL or the flow's files change.

The routed netlist replaces the RTL in the macro. It is compiled with the kit's functional cell models (`primitives.v` and `sky130_fd_sc_hd.v`, with FUNCTIONAL defined and UNIT_DELAY empty), and `flow/trim_sar_gates.v` restores the RTL's port order, because d_cosim binds ports by their order. Every search in the sign-off (system, trim_ac, noise and model) runs this netlist. The logic bench runs on the RTL and on the netlist.

The same netlist as kit cells on transistors is too slow for CI. `make system-gates` runs the system bench with it at each corner and writes `doc/system_gates.md`, which gives the code, image rejection and run time of each corner.

## Model

`model/robiq_filter.va` holds each section as a first-order complex pole, written as the two real state equations of its I and Q integrators. Each section has a damping error, a shift error and a gain. OpenVAF compiles it to `build/model/robiq_filter.osdi`, and ngspice loads that file. The model bench fits the twelve values at its corner from AC runs of each section alone, on transistors at the code that the search finds, with section A2 extracted. It then runs the model and the transistor filter at that code and compares their image rejection. Only each section's gain is fitted, at +f and -f from 0.5 to 4 MHz, because a fit of the complex response takes the op-amps' phase lag for a lower shift. The model's group delay therefore leaves out that lag.

`make model-sweep` runs the model bench at each corner and the model from -6 to +6 MHz. It writes `doc/model_sweep.md` and `doc/model_sweep.png`.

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

Hold rst_n low while the supply comes up, then release it and raise test. Each bit takes 22 clock periods (4 of reset and preset, 16 of ramp, 2 to decide), so done rises 110 periods after the first clock edge with test high. Bit 4 of the code appears on sdo on the same edge, and bits 3 to 0 follow on the next four rising edges. Read each bit in the middle of its period, drive the code on trim0 to trim4, and lower test. The code holds at the temperature where it was found. The datasheet gives the timing.

## Results

The datasheet, `doc/datasheet.md`, holds the results at every corner. Its table is generated by `make datasheet` from the last sign-off run, and it names the bench and the netlist of each figure. Every bench that simulates the filter runs section A2 extracted from its layout (capacitance only) and the other blocks on their schematics. The block benches (loop, replica_loop, comparator) run on the schematic.

The trim record (`doc/trim.md`, from `make trim`) holds the code and fc before and after trim at each corner and at -40, 27 and 85 C, fc at -40 and 85 C with the code found at 27 C, and the search with a 3 mV offset source on the replica op-amp. The runs at the crossings of the specification's ranges are in `doc/crossings.md`, and every row there is met. The system bench with the logic on transistors is in `doc/system_gates.md`.

Rows that are not met yet are listed in `signoff/pending`, each with its figure and reason.

## Getting started

You need these tools on the PATH:

- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and the Icarus d_cosim library, and Icarus Verilog 13.
- The SKY130 kit under `$PDK_ROOT` (sky130A, with sky130_fd_pr and sky130_fd_sc_hd).
- Python 3.11 with the packages of `requirements.txt`, and matplotlib for `make plots`.
- Magic with the kit's sky130A set-up, and the klayout Python module in `$PYTHON_EXE` for `make layout-picture`.
- OpenVAF, which compiles the model.
- Yosys with read_slang, OpenROAD and KLayout, and the stock OpenROAD flow scripts at `$FLOW_HOME` with the sky130hd platform.

Run the whole macro at typical, from power-up through the search to the tones, which prints the code and the image rejection:

```
make system
```

Run the logic bench, the measurement tests and the whole sign-off, as CI does:

```
make check
```

`make check` runs `signoff run` on every configuration in `signoff/`: `signoff/robiq.toml` for the macro and `signoff/section_a2.toml` for the drawn section. `.ci/run` installs what CI needs and runs `make check`. In a clean clone with an empty HOME on 8 cores, `time .ci/run` measured 21 min 40 s of wall time, with the stock flow in the build and both configurations ending SIGNOFF PASS.

These make targets run what is too long for CI, and each writes a generated document:

| Target | What it runs | Writes | Time on this machine |
|---|---|---|---|
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges that the three corners leave out | `doc/crossings.md` | a few minutes |
| `make trim` | Test mode at each corner and at -40, 27 and 85 C, the held code and the replica offset runs | `doc/trim.md` | about 20 minutes on 2 cores |
| `make model-sweep` | The model bench at each corner, then the model from -6 to +6 MHz | `doc/model_sweep.md`, `doc/model_sweep.png` | about 6 minutes |
| `make system-gates` | The system bench at each corner with the logic as kit cells on transistors | `doc/system_gates.md` | about 100 minutes, three corners at once |
| `make plots` | trim_ac at tt, and the noise bench at tt and 85 C | `doc/response_tt.png`, `doc/noise_tt.png` | a few minutes |
| `make datasheet` | The results table of the last sign-off run, and the trim record's tables | `doc/datasheet.md` | seconds |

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
| logic | The Icarus bench of trim_sar around a model of the replica, on the RTL and on the routed netlist | failures |
| model | Search, each section alone in two quadrature AC runs at the code found, the fit, the model and the transistor filter at that code | irr_db, irr_error_db, transistor_irr_db, code, each section's fitted values |
| flow | The final reports of the stock flow | setup_slack_ns, hold_slack_ns (worse of slow and fast), violations |
| section_noise | Section A2 alone at code 10000 with the bias tree, loaded by A1's input resistors, .noise of channel I at 85 C divided by the gain of a quadrature AC run (`signoff/section_a2.toml`) | vn_uvrms |

The trimmed benches are command benches of the trim procedure (`robiq/trim.py`). Icarus runs once in an ngspice process, so the search, each AC run and the noise run are separate ngspice runs of one bench. The search deck (`benches/trim_loop.sp`) runs the macro's trim_loop alone, with the filter's bias pins loaded by the same kit PMOS diodes that the op-amps have, so it finds the macro's code without simulating the idle filter. The system bench keeps the whole macro. The package `robiq` reads ngspice raw files and forms the complex response. H(+f) comes from the run with Q at -90 degrees. The run with Q at +90 degrees holds the direct response to -f and the mirror that I/Q mismatch makes. The gain of either run is the rms of the complex output over the rms of the complex input, and image rejection is the ratio of the two gains at 2 MHz. The system bench takes the same two gains from the transient by complex demodulation of V_I + jV_Q.

## Documents

- `doc/design_review.rst` keeps the cases found in review of the plan, with the test or run that covers each.
- `doc/failures.md` keeps each design failure met, with its cause and fix.
- `doc/datasheet.md` is the user guide of the macro, with its results and curves.
- `doc/trim.md`, `doc/model_sweep.md`, `doc/system_gates.md` and `doc/crossings.md` hold the last runs of their make targets, and are generated by them.
