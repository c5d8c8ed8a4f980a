# Design failures

Each entry gives what failed, its cause and the fix. The runs named are the benches of `signoff/robiq.toml` on the schematic netlist.

## Op-amp

| Failure | Cause | Fix |
|---|---|---|
| The input pair left saturation at tt (vds minus vdsat of -261 mV). | A standard pfet_01v8 cascode under the LVT pair needs about 1.18 V of source-gate voltage. | LVT cascodes in the pair's n-well. |
| Loaded gain was only 49 dB (28 dB of loop gain). | The pair at L = 0.5 had gds/Id of 0.34 /V. | Pair at L = 1, a cascoded first stage and 500 kohm common-mode resistors. |
| The pair cascode left saturation at fast. | Its gate at 0.24 vdd left vds of 0.20 V against a vdsat of 0.23 V. | Gate at 0.26 vdd and cascode W = 96. |
| Common-mode phase margin fell to 45 degrees at tt. | The 2 x 250 kohm sense into the load gates made a pole. | 100 fF across each sense resistor, giving 117 degrees. |
| Offset sigma was 1.47 mV over 100 samples. | The kit gives pfet_01v8_lvt 10.9 mV um of threshold mismatch, too much for a 96 um^2 pair. | A 384 um^2 pair and loads at L = 2, giving 0.89 mV. |
| Differential phase margin fell to about 30 degrees. | The larger pair's gate capacitance loads the outputs through C_P. | About 1.2 pF of Miller capacitance with 1.31 kohm in series. |
| The first start-up bench never formed the dead state. | R_IF ended at vcm, which clamped the summing nodes. | The start-up case uses both channels with their real cross-coupling. |

## Comparator and logic

| Failure | Cause | Fix |
|---|---|---|
| One side won every decision, even at 10 mV. | The latch nodes drove a NOR latch directly, whose state loaded them unequally. | Equal inverters on both nodes, both low in reset, feed a NAND latch. |
| Offset sigma was 3.5 mV. | A wide tail put the pair in strong inversion with a gain of about 2, so the latch PMOS mismatch reached the input. | A narrow tail and longer latch devices, which gave 3.0 mV. |
| The search counted two clock edges for one. | An input bridge with separate low and high thresholds passes an unknown level, and Verilog counts 0 to x and x to 1 as two rising edges. | One threshold at half the supply. |

## Filter and trim

| Failure | Cause | Fix |
|---|---|---|
| Every trimmed bench lost its run after the search. | Icarus runs once in an ngspice process, so the AC analysis after the search's transient restarted the logic and voided the run. | The trim procedure (`robiq/trim.py`) runs the search, each AC run and the noise run in separate ngspice processes of one command bench. |
| The system bench lost its run. | The tester was a second d_cosim instance, and Icarus runs once in a process. | The tester strobes sdo into XSPICE registers at fixed times, and the bench stops if done rose late. |
| The code read from the search was a voltage, not a code. | `>` in an ngspice `let` line redirects output to a file. | `gt` in place of `>`. |
| At tt, fc read 2.08 MHz after trim. | The replica was set from its own ramp, before the filter's op-amps lowered every shift by 2.8 %. | R_ref set from both runs at tt, so the threshold sits half a unit above the filter's own centre. |
| Section A2's sigma read 0.77 of its target. | The op-amps' phase lag takes damping away, most in A2 with its 2.9 MHz shift. | R_B and R_IF of each section fitted to a transistor AC run at tt. |
