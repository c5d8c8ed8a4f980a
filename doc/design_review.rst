Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases by hand and with small numpy models. A second
review of the plan added two more cases. The first landed circuit was then
rerun at the extreme bank codes and outside the three corners, and the plan
for the drawn section was reviewed against it. A review of the landed
drawn section, model and flow, rerun in a clean clone, added cases 17 to
23, and the reviews of the bandwidth mode's plan, the true bank unit and
the revised op-amp plan added cases 24 to 40. The table keeps every case that held,
its severity, the fix, and the test or run that covers it now. Where the run
is not built yet, the case stands in ``signoff/pending``.

A figure in the failing-case column comes from a one-off run or estimate made
at the time of the review, and is not kept up to date. A figure in the last
column that the last sign-off run or a record gives is quoted by
``make datasheet`` (``robiq/datasheet.py``), which names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With Q at +90 degrees the input is e^(-jwt), and (V_I + jV_Q) of the
       output holds only the mirror. Image rejection of a matched filter
       then reads near 300 dB, and a section with the wrong R_IF sign still
       looks perfect.
     - serious
     - The direct response to a -f input is conj((Y_I - jY_Q)/(X_I - jX_Q)).
       The gain of each run is the rms of the complex output over the rms
       of the complex input, so the image gain counts the direct response
       and the mirror together.
     - ``tests/test_response.py`` on analytic first-order complex poles
       (12.3 dB for a pole at +2 MHz with sigma 1 MHz, +11.4 dB and
       -11.4 dB for section B1 and its mirror, unity passband gain, 48.2 dB
       for the ideal cascade).
   * - 2
     - With the cascade in the order B1, B2, A1, A2 the later sections'
       noise is not suppressed, and the noise row fails at the slow corner
       at 85 C.
     - serious
     - Cascade order A2, A1, B2, B1, and a budget that sums every section
       and every op-amp.
     - The noise bench at every corner at 85 C prints each section's share
       of the output noise.
   * - 3
     - At slow with res and cap high, rounding and the replica's offsets
       push the search one code low. With V_ref1 = 0.1 vdd each millivolt
       of replica offset moves the ramp slope by 0.62 %.
     - serious
     - V_ref1 = 0.25 vdd and V_ref2 = 0.52 vdd from one ladder, so a
       millivolt moves the slope by 0.25 %.
     - trim_ac prints fc_mhz and the code in every mismatch sample of the
       image rejection row. ``make trim`` runs the search with a 3 mV source
       in series with the replica op-amp's input, in both polarities, at
       each corner and at slow and 85 C (``doc/trim.md``).
   * - 4
     - The standard pfet_01v8 input pair has no headroom at ss, 1.62 V and
       -40 C with the inputs at vcm.
     - serious
     - pfet_01v8_lvt input pairs in the op-amp and the comparator, with the
       n-well on the common source.
     - The loop bench prints vds minus vdsat of each input and tail device.
   * - 5
     - The replica preset puts each output at vcm -/+ 0.42 V at slow, past
       the swing budget, and an NMOS switch to the upper tap has 0.55 V of
       drive.
     - minor
     - Swing budget of +/-0.45 V per side. The upper preset switch is a
       transmission gate.
     - The replica bench prints the ramp's start against -V_ref2
       (preset_error_mv) and the ramp's zero crossing.
   * - 6
     - A code found at 27 C moves fc by about 3 % at -40 C or 85 C, because
       res_high_po drifts and the MIM does not (estimate of the review).
     - minor
     - Each corner is judged with the code found there. The datasheet
       states the drift.
     - ``make trim`` records fc at -40 C and 85 C with the code found at
       27 C in each corner (``doc/trim.md``), and the datasheet quotes it.
       fc moves by |drift|.
   * - 7
     - The replica op-amp drives the ladder taps during preset, so its
       offset times its gain moves the preset level by up to 0.45 V.
     - serious
     - Transmission gates disconnect the op-amp outputs from the banks
       during preset. The op-amp sits in unity feedback meanwhile, and the
       banks' output plates charge from the taps alone.
     - The centre_frequency_mismatch row holds fc after trim in every
       sample of the trim_ac mismatch run, |fc_mismatch|. A one-off run of
       the replica bench at tt with 20 samples, on the schematic, put the
       ramp's start within 4.7 to 10.6 mV of -V_ref2, with a sigma of
       1.2 mV. Its mean is part of the R_ref setting at tt.
   * - 8
     - At 1.62 V with the inputs near vdd at power-up, every op-amp output
       goes to vdd and the resistor network then holds the virtual grounds
       too high for the input pairs. A CMFB on the first-stage loads can't
       pull the outputs back.
     - serious
     - The CMFB controls the output-stage PMOS loads, so it can turn them
       off and let the outputs fall.
     - The startup bench holds the inputs at vdd through the supply ramp and
       releases them at every corner (row startup_recovery). In a one-off
       run at slow on the schematic, the output of section A2 sat 0.92 V
       above vcm while the inputs were held. 9 us after release every
       output is within |startup_worst| of vcm.
   * - 9
     - The loop bench held code 10000. With every bank bit on (code 31, the
       largest C_P and feedback factor) the differential phase margin was
       44.9 degrees at fast and 36.9 degrees at ff, 1.62 V, -40 C with res
       and cap high.
     - serious
     - The Miller capacitor grew from 2.4 pF to 3.5 pF with 0.7 kohm in
       series, and the loop bench runs codes 0 and 31 and prints the worse
       margin.
     - The loop bench at every corner (row differential_phase_margin) and
       at the crossings (``doc/crossings.md``, ``make crossings``).
   * - 10
     - The common-mode loop had 8 to 12 dB of DC gain and crossed unity
       near 2 MHz. The output common mode sat 23 mV low at ff, 1.62 V and
       the replica's outputs 38 mV below vcm through reset and ramp.
     - serious
     - A slow high-gain path beside the fast diode-loaded path of the CMFB.
     - The project row common_mode_loop_gain (at least 30 dB, every
       corner) on the loop bench, and the crossings.
   * - 11
     - The replica op-amp runs in unity feedback through its reset switches
       and in the ramp with only its banks and R_ref, feedback factors that
       the loop bench never sees. A ring showed where the output switches
       close.
     - minor
     - 0.6 pF across each first-stage sense resistor, and 5 kohm with 2 pF
       of damping on each replica output.
     - The replica_loop bench and its project row replica_phase_margin (at
       least 45 degrees, every corner), and the crossings.
   * - 12
     - CI time. Each trimmed run spent most of its search on the idle
       filter's eight op-amps and 192 units, and the whole CI took about
       43 minutes on 8 cores.
     - serious
     - The search deck carries the trim loop alone (bias, replica,
       comparator and logic, with the filter's bias pins loaded by kit
       PMOS diodes). The system bench keeps the whole macro. The planted
       R_IF fault aims at the noise row.
     - ``time .ci/run`` in a clean clone with an empty HOME on 8 cores,
       measured 11 min 44 s, with section A2's and the op-amp's merged
       extractions in every bench that uses them and the stock flow in the
       build.
   * - 13
     - A command bench receives only the cells of its own list, so with
       section_a2 missing from trim_ac's list the image rejection row would
       run the schematic A2.
     - serious
     - section_a2 is in the cell list of trim_ac and noise, and
       ``cells/filter.spice`` does not include it, so a run without it fails.
     - The deck of a trim_ac run, read for the extracted section.
   * - 14
     - LVS of the drawn section compares res_high_po of w = 1.41 against
       the fixed-width device that Magic extracts, which netgen treats as
       another kind.
     - serious
     - Every res_high_po in the project takes its fixed-width name.
     - The lvs check of ``signoff/section_a2.toml``.
   * - 15
     - The planted R_IF fault aimed at a trim_ac row mirrors the response,
       the -3 dB search never ends, and signoff counts the crash as no catch.
     - serious
     - The fault aims at the noise row, which fails cleanly.
     - The faults check of ``signoff/robiq.toml``.
   * - 16
     - The routed logic as kit cells on transistors in every search costs
       about 110 s of ngspice per simulated microsecond, about 19 minutes a
       trim_ac run, and the system bench with it runs past signoff's time
       limit.
     - serious
     - Every search in CI runs the routed netlist in d_cosim on the kit's
       functional cell models. The logic on transistors runs in the system
       bench of a recorded make target, with the bench clock stopped once
       the code is read.
     - ``make system-gates`` at each corner (``doc/system_gates.md``).
   * - 17
     - A fresh machine. ``.ci/run`` in a clean clone with an empty HOME
       stopped in pytest, because the model sweep's test imported
       matplotlib, which ``requirements.txt`` did not list.
     - serious
     - Every package that the project imports is in ``requirements.txt``,
       and the sweep checks its runs before it loads pyplot.
     - ``.ci/run`` in a clean clone with an empty HOME and a fresh Python
       environment first on PATH.
   * - 18
     - The drawn op-amp's zero resistor is two 0.9 um segments with about
       255 ohm of contacts each, 924 ohm against the schematic's 669 ohm,
       and the other drawn resistors are 1.6 to 3.4 % high. LVS sums
       lengths and passes. With the resistors split as drawn, the loop
       bench read 33.7 degrees at slow.
     - serious
     - The op-amp has no poly zero any more (case 29), and every resistor
       of every drawn cell is written in its schematic as the segments
       drawn. The op-amp is a drawn cell of its own with sense pins beside
       its outputs, and the loop, replica_loop and opamp_ac benches run its
       extraction.
     - ``signoff/opamp.toml``, and loop and replica_loop in
       ``signoff/robiq.toml`` and ``doc/crossings.md``.
   * - 19
     - Magic's sky130A extraction adds about 11.7 fF between the plates of
       each bank unit drawn by the kit's generator, 4.7 % of C_P, which the
       kit's MIM model already holds. A2's R_B and R_IF were fitted to it,
       so on silicon A2 would sit 4.7 % high.
     - serious
     - Each unit lands its top plate on a 2 by 2 array of via3 cuts, and
       each bank now reads under 0.3 % of false capacitance. Section A2's
       resistors are written as their drawn segments and refitted to the
       op-amps' lag alone by ``make section-fit``. The op-amp's own MIM
       capacitors have the same landing.
     - ``make plates`` on the extractions, and trim_ac with section A2
       extracted.
   * - 20
     - The loop and opamp_ac benches copy the A2 integrator by hand with
       R_B l = 224.88 and R_IF l = 28.36, which section A2 no longer has.
     - minor
     - The benches include section A2's resistor segments from
       ``cells/section_a2.spice`` and A1's R_A from ``cells/filter.spice``,
       through ``build/benches/section_resistors.spice``, which
       ``make all`` writes.
     - The loop and opamp_ac benches.
   * - 21
     - The planted model fault (R_IF 353 for 35.3) dropped the model's image
       rejection only to 37.06 dB against the 38 dB row.
     - minor
     - Project rows hold the model's centre frequency and bandwidth to the
       specification's ranges, and the fault aims at the bandwidth, which
       it takes to 0.78 MHz.
     - The faults check of ``signoff/robiq.toml``.
   * - 22
     - A clone at a path with capital letters. ngspice lowercases d_cosim's
       sim_args, so every search failed to open the logic's image.
     - minor
     - The image is named relative to the run folder. Every deck copies it
       there before its first analysis, and the trim procedure copies it
       beside each of its decks.
     - ``.ci/run`` in a clean clone under a path with capitals.
   * - 23
     - The datasheet omitted passband gain, input impedance, trim-pin load,
       area, linearity and clock tolerance, and its figures left out the
       worse ones of the crossings. The README had no results table.
     - minor
     - Electrical characteristics with min, typ and max over the corners and
       the crossings, each naming its run, and the README's main results,
       all generated by ``make datasheet`` from one sign-off run.
     - ``tests/test_datasheet.py``, and ``make linearity``
       (``doc/linearity.md``).

   * - 24
     - The top level drawn and listed in the sign-off would run the routed
       logic on transistors in every system and startup run, about 100
       minutes a corner.
     - serious
     - Benches simulate the drawn leaf cells with the logic in d_cosim.
       The top level is not drawn yet, so it has no configuration of its
       own.
     - CI's wall time, measured after each drawn block (README).
   * - 25
     - The narrow mode's noise with the op-amps' lag and fitted resistors
       lay above its first budget of 95 uVrms, and no split of the gain
       moves B1's share.
     - serious
     - The row narrow_noise holds the specification's 150 uVrms from 1.5
       to 2.5 MHz, and the stretch row narrow_noise_density the
       specification's density over that band (106 uVrms).
     - The noise bench in the narrow mode at 85 C at every corner.
   * - 26
     - The op-amps' lag takes an absolute amount of damping, a larger share
       of the narrow one. With only the fixed branches fitted the wide
       bandwidth would move by about 3 %.
     - minor
     - Both branches of every section are fitted in both modes, A1, B2 and
       B1 on their schematics (``make mode-fit``) and A2 on its extraction
       (``make section-fit``). ``make section-check`` fails when either of
       A2's extracted poles leaves its fit.
     - trim_ac in both modes, and ``make section-check`` in ``make test``.
   * - 27
     - The switches' worst on-resistance is at ss, 1.62 V, 85 C, where the
       slow noise row runs, not at slow.
     - minor
     - The budget is the move of each section's damping and shift from the
       tt fit, 0.2 % or less, at slow, fast and every crossing, ss, 1.62 V,
       85 C included. W = 20 switches meet it. Ten times wider switches
       would move A2's wide damping by a few percent through their
       capacitance on the summing node.
     - ``make switches`` (``doc/switches.md``), and trim_ac in both modes
       at the crossings (``doc/crossings.md``).
   * - 28
     - The first op-amp with its resistors written as drawn: loop at code
       31 read 33.7 degrees at slow and 23.5 degrees at ff, 1.62 V, -40 C
       with res and cap high, and the replica's ramp 21.5 degrees with
       2.7 dB of gain margin there.
     - serious
     - The op-amp is redesigned without a poly zero and drawn as a cell of
       its own, whose extraction the loop, replica_loop and opamp_ac
       benches run. Both benches print the least gain margin of every loop
       that they break, and project rows hold it at 10 dB or more.
     - loop and replica_loop on the drawn op-amp at the three corners
       (``signoff/robiq.toml``, ``signoff/opamp.toml``) and at every
       crossing (``doc/crossings.md``).
   * - 29
     - No zero resistor gave 55 degrees at every corner, because its
       contacts move with res and carry no temperature coefficient while
       1/gm of the second stage follows neither. The replica's
       common-mode loop in reset kept 49 to 50 degrees at code 31 at
       ff, 1.62 V, -40 C with res and cap high.
     - serious
     - The zero is an nfet_01v8_lvt in triode whose gate is biased by a
       diode copy of the second stage at its current density. The
       first-stage common-mode capacitors are 1.25 pF, and the replica's
       reset switches are wider.
     - As 28.
   * - 30
     - The first op-amp's unity-gain frequency spread from 44 to 114 MHz,
       and at ff, 1.62 V, 85 C with res low and cap high trim_ac read
       1.786 MHz of bandwidth, below the specification.
     - serious
     - The loss was split into its causes (``doc/failures.md``). The
       redesigned op-amp holds its gain there, its MIM capacitors extract
       true, and the kit's mixed res and cap corners run in
       ``make crossings``.
     - trim_ac at the crossings (``doc/crossings.md``).
   * - 31
     - The linearity record's compression point counted only falls of
       gain. The gain rose by 0.884 dB at 1.4 V peak differential, yet the
       datasheet said that it fell by less than 1 dB.
     - serious
     - The record takes the change of gain either way from the smallest
       level's, gives the largest input within 0.1 dB and the level of a
       1 dB change, and says whether the gain expands or compresses there.
     - ``tests/test_linearity.py`` (a cubic that expands, and a gain that
       dips before it rises), and the compression runs of ``make
       linearity`` (``doc/linearity.md``).
   * - 32
     - The datasheet gave the stability rows as met without saying that
       they came from the schematic op-amp.
     - minor
     - The op-amp is drawn, and the loop, replica_loop and opamp_ac
       benches run its extraction. Every row of the datasheet and the
       README names the netlist that its run simulated, read from the
       run's own cells, and the datasheet lists which op-amps run on
       their schematic.
     - ``tests/test_datasheet.py``, and the netlist column of the
       datasheet's results.
   * - 33
     - Removing the factor of 2 from the input-impedance measurement left
       every test passing, and a datasheet test read the committed trim
       record.
     - minor
     - A deck of resistive pins with a known differential impedance runs
       the measurement's own AC control, and a test applies a deliberate
       bug without the factor to a copy of the package and checks that
       the known answer then fails. The datasheet tests read their trim
       record from ``tests/cases``.
     - ``tests/test_linearity.py`` with ``tests/cases/zin_resistive.cir``
       and ``tests/cases/zin_missing_half.patch``.
   * - 34
     - The plate check ran in no CI target, so a return to the generator's
       full landing would have passed CI. The op-amp's own MIM capacitors
       kept the full landing.
     - minor
     - Every MIM capacitor lands on a 2 by 2 via3 array. ``make test``
       runs ``make plates`` with its 1 % limit and ``make section-check``,
       which fails when section A2's extracted pole lies more than 0.5 %
       off its fit.
     - CI (``make check`` runs ``make test``), and
       ``tests/test_section_fit.py`` for the check's limit.
   * - 35
     - A receiver designer missed the largest input within 0.1 dB, a
       resistive output load, the vcm pin's drive, the iref pin's
       compliance, the logic pins' thresholds and out-of-band linearity.
     - minor
     - The datasheet gives each of them with its run.
     - ``make linearity`` (``doc/linearity.md``) and ``make pins``
       (``doc/pins.md``), quoted by ``make datasheet``.
   * - 36
     - The budget of 200 MHz at slow sat where the op-amp is fastest. The
       first op-amp read 44 to 114 MHz over the corners and crossings.
     - serious
     - The budget is the lowest unity-gain frequency over every corner and
       crossing (60 MHz or more) and the ratio of the highest to the
       lowest (2 or less).
     - The loop bench's unity-gain frequencies at codes 0 and 31 at the
       crossings (``doc/crossings.md``). The lowest is still under 60 MHz,
       see ``signoff/pending`` (opamp_gbw).
   * - 37
     - The pair's cascode sat in triode at ff, 1.62 V, 85 C, and opamp_ac
       read 46.8 dB of loaded gain there, which no row judged.
     - serious
     - A low-threshold second stage and loads, wider sinks on less
       degeneration, a longer pair and a higher cascode gate. The project
       row opamp_loaded_gain holds the least loaded gain over the
       +-0.45 V swing at 60 dB or more.
     - opamp_ac at the three corners and at the crossings.
   * - 38
     - 200 MHz without a zero resistor would need about 2 mA an op-amp,
       far past the supply row.
     - serious
     - Replaced by the spread budget of 36.
     - The supply-current row (system bench at tt).
   * - 39
     - The lag explained only part of the bandwidth loss at slow and at
       the mixed crossing.
     - serious
     - The loss was split by trim_ac at a forced code with one cause
       changed at a time (``doc/failures.md``).
     - trim_ac at the crossings.
   * - 40
     - The narrow mode has the same fractional bandwidth error as the wide
       one, not twice it, although its damping errors are larger.
     - minor
     - The narrow rows are budgeted on their own and run at the same
       crossings.
     - trim_ac's narrow figures at the corners and at the crossings
       (``doc/crossings.md``).
   * - 41
     - From a supply ramp the replica's common mode cycled at slow, and
       at tt, 1.62 V, -40 C the search read code 24.
     - serious
     - The slow common-mode path's current limited to a fraction of the
       second stage's.
     - power_up and power_up_search at every corner and crossing.

.. figures begin

.. Generated by make datasheet (robiq/datasheet.py). Do not edit them by hand.

.. |drift| replace:: -3.1 to +2.7 % (held_code against test_mode at 27 C, ``doc/trim.md``)
.. |fc_mismatch| replace:: 1.938 to 2.014 MHz over 20 samples at each corner (trim_ac, section_a2 extracted, the rest schematic, sign-off run ``build/signoff/robiq``)
.. |startup_worst| replace:: 6.11 mV, the worst of startup at the three corners (opamp, section_a2 extracted, the rest schematic) and at the 9 crossings of ``doc/crossings.md`` (Schematic of bias, replica, comparator, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_2 and 1 more, extracted opamp, section_a2), sign-off run ``build/signoff/robiq``

.. figures end
