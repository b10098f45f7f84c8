Design review
=============

The plan of the first release was read by three reviewers, each looking for one kind of failure. A second reading of the plan added cases S1 to S3. Each finding is listed with the case that fails, the fix taken into the design, and the test or sign-off run that covers it. Where that test is not written yet, the step of the plan that adds it is named and the item stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With one top node shared by all 15 units, the amplifier offset moves (15 Cu + Cpar) Vos onto Cf in every cycle whatever the code. The ratio rows leave 0.9 to 1.1 near -1.6 mV or +1.9 mV of offset, which the kit's mismatch reaches, and code 0 drifts by about 7 uV a cycle.
     - high
     - Each unit has its own pair of top-plate switches, only the selected branches are clocked, unselected plates stay at VCM, and code 0 toggles no switch. Offset and switch residuals then scale with the code and become a gain error.
     - cdac netlist and layout (one switch pair for each unit, in LVS). The step bench at three corners and over 40 mismatch samples in signoff, at schematic level (reference manual, Integrator); the offset study at plus and minus 3 mV ran before the control partition and not since.
   * - R2
     - Cm of 10 pF and a 14 pF hold capacitor as single MIM devices break the kit's rule MIM.g (5625 um2 per device).
     - high
     - Every large capacitor is built from plates of at most 5600 um2 in parallel, and the sizing refuses a larger plate.
     - tests/test_sizing.py (5601 um2 refused, 5600 um2 accepted) and the kit's DRC on cdac in signoff.
   * - R3
     - Eight channels at 0 V joined to a 2.9 V bus pull the bus down by 1.24 V, SUM follows through Cf to about -0.84 V, and the reset and top-plate switches leak thousands of steps of charge from Cf.
     - high
     - The first write joins every channel under RST, and normal refresh joins only channels near the bus, with far joins limited so that the bus moves less than 0.25 V.
     - bias_dac refresh bench, row join_error. Pending until bias_dac exists.
   * - R4
     - With RST sampled by the clock, the noise bench's operating point leaves SUM without a DC path, and .noise linearises a saturated amplifier.
     - high
     - RST closes the reset switch and clears the code latches at once, and its release is synchronous.
     - The noise bench in signoff, with a goal that holds op_offset_mv under 10 mV (0.23 mV at most on the schematic).
   * - R5
     - A 200 kHz unity-gain bandwidth with 45 degrees of phase margin at 300 pF settles to 0.1 % in about 16 us, against a half period of 8 us.
     - medium
     - The output stage is sized from the closed-loop poles, with a second pole of at least 2 pi 280 kHz at 300 pF at ss_hot.
     - Settling benches at 100, 150 and 300 pF, of the amplifier in signoff and of the integrator at schematic level.
   * - R6
     - A class-A output stage draws a constant supply current, so the refresh charge cannot be seen in the supply.
     - medium
     - Class-AB output stage with at most 40 uA quiescent current.
     - Refresh bench against equations (2) and (3). Pending until bias_dac exists.
   * - R7
     - The demultiplexer's transmission gates reach a source-bulk voltage of 2.9 V, beyond a table that stops at 1.5 V.
     - medium
     - The gm/ID tables sweep VSB from 0 to 3.3 V, and a lookup outside the grid is an error.
     - Table test outside the grid. Comes with the gm/ID tables.
   * - R8
     - The installed OpenVAF compiles analog events without warning but never runs them as events.
     - medium
     - The Verilog-A model holds its charge with ddt() and switches with level-sensitive conductances.
     - Static-clock operating point and a 100-cycle comparison. Comes with the views.
   * - R9
     - bias_dac had no sign-off configuration, so its top-level route and refresh bench would never be checked.
     - medium
     - Locked limits for bias_dac and a sign-off run in CI once the cell exists.
     - signoff/bias_dac.toml. Pending until bias_dac exists.

Cases of the second reading
---------------------------

Each case below holds for the plan as written. None of the parts it concerns is built yet, so the rule is part of the design description in the reference manual and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - rule for the design
     - status
   * - S1
     - The clock edge that ends phase 2 also loads new values of B and UP. If the code latches switch the driven plates before the top-plate switches to SUM have opened, a downward stop (B from 15 to 0 with UP low) or an UP reversal pulls part of the last packet back, up to 15 steps. An upward ramp that stops is not affected, so upward step benches cannot show it.
     - B and UP are captured when the late phase 2 falls, after CLK rises, and reach the switch gating only after early phase 2 has opened and before phase 1 starts.
     - Bench stop (downward stop and UP reversal) with the project row stop_error in signoff/integrator.toml. The integrator's code latches, open while the early phase 1 is high, take a new code only once the packet on SUM is done.
   * - S2
     - The offset charge keeps its sign in both directions, so an up step is Cu (Vstep + Vos) / Cf and a down step Cu (Vstep - Vos) / Cf. With Vos of 1 mV they differ by 0.8 %, and unsorted refresh, which steps up and down between channels, drifts by about 5 steps for every 50 mV travelled up and back.
     - The step bench prints the ratio of down to up steps over the mismatch samples. An unsorted pass starts from RST and counts up and down steps with separately measured step sizes.
     - The step bench prints down_up_ratio at three corners and over 40 samples in signoff, with the project rows down_up_ratio_low and down_up_ratio_high (pending: up to 1.038 over the samples). bias_dac unsorted_drift stays pending until bias_dac exists.
   * - S3
     - A change of one target connects all eight channels under RST, so the seven unchanged electrodes are pulled to VCM and recover only when the ramp reaches their codes, up to 0.45 s later at code 1.
     - The all-channel write is used only at power-up. After a target change only the changed channels join, one per cycle, at their new codes.
     - Not built yet. Project row bias_dac target_change (a refresh bench case of one changed target), pending.

Findings of the review of cdac
------------------------------

cdac and ``luabias size`` were tried as a new user would, and the extracted cdac was simulated a second time.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - id
     - failing case
     - fix
     - covered by
   * - F1
     - The extracted cdac stepped up by more than it stepped down (down/up 0.884 at code 1), and its code 15 step was 6.5 % above 15 times code 1. The schematic matched within 0.3 %.
     - The top-plate wires cross the TS rails as they cross the TC rails, and two VCM shields in every channel keep them off the bottom-plate wires (reference manual, Layout of cdac).
     - Bench cdac_step on the extracted cdac at three corners, with the project rows cdac_step_down_up_low and _high and cdac_step_ratio15_up and _down, low and high, in signoff/integrator.toml.
   * - F2
     - With an idealised amplifier, OUT drifted at code 0 by up to 2.3 uV a cycle, and the code 1 step depended on the time step.
     - Every integrating bench uses the gear method and prints its code-0 drift per cycle.
     - The goals on cdac_step.drift_pct and step.drift_pct (under 1 %) in signoff. The integrator's step bench reads at most 0.32 % (ss_hot) on the schematic.
   * - F3
     - The layout check took a unit's branch from its cell name. A rewired unit with its old name passed, swapped names failed with no change of the circuit, and an outer p-tap ring around the array would have hidden a deleted switch-group ring.
     - The check traces each unit's plates to the switches of its branch, and each switch group needs a ring that encloses no other group and no unit.
     - tests/test_layout.py: a rewired unit with its old name fails, swapped names pass, an outer ring with one group ring removed fails.
   * - F4
     - ``luabias size`` printed a residual switch charge from an assumed 10 % split imbalance, which no run supported and which predicted a step near 91 uV at ff_cold.
     - The assumption and its column are gone. The table prints the switch charge against the unit's charge, and the step bench measures what is left of it.
     - tests/test_sizing.py (no residual in the sizes).
   * - U1
     - The package needs Python 3.11 for tomllib.
     - README and pyproject.toml state 3.11.
     - tests/test_spec.py (requires-python is at least 3.11).
   * - U2
     - supply.vdd was read and never used.
     - A spec whose supply.vdd differs from the VDD of the typical corner is refused.
     - tests/test_spec.py (3.2 V and 3.4 V refused, nothing written).
   * - U3
     - VREF above VDD failed with a switch width of 644638 um.
     - VCM and VREF above supply.vdd are refused by name before any sizing.
     - tests/test_spec.py (VREF at VDD passes, 10 mV above fails).
   * - U4
     - The spec's corners path was taken from the working folder.
     - It is taken from the spec's own folder, and a missing file names the key.
     - tests/test_spec.py (a spec in another folder, a missing corners file).
   * - U5
     - An unknown key in the spec was ignored.
     - An unknown key or section is refused with its name.
     - tests/test_spec.py (five misspellings refused, nothing written).
   * - U6
     - The sizing table had no units on Ron and no verdicts.
     - Every column has its unit, and every figure that the sizing limits is printed with its limit and a verdict.
     - tests/test_sizing.py (steps of 60.00 and 90.00 uV are ok, 59.99 and 90.01 uV fail).
   * - U7
     - The manual compared Cu with the plan.
     - The manual gives Cu's figure and its reason from the kit's mismatch model.
     - Reference manual, cdac.

Findings of the review of the control partition
-----------------------------------------------

The control was moved into its own cell, clockgen, so that the integrator's benches drive its phase inputs from sources. A review of the changed plan found P1 to P4, and a later reading of the manual P5. L1 to L3 were found while the partition was built.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - id
     - failing case
     - fix
     - covered by
   * - P1
     - A bias_dac netlist that joins clockgen's SEL1 to the integrator's SEL2 and back passes LVS and an assembled bench of codes 1 and 15, and code 2 then integrates four units.
     - clockgen has a capture bench with a walking 1 on B0 to B3 and UP, and the assembled bench runs codes 1, 2, 4, 8 and 15.
     - Bench clockgen_capture with the project row clockgen_capture (no capture error) in signoff/integrator.toml. The assembled bench comes with bias_dac and stands in signoff/pending until then.
   * - P2
     - On the first extracted cdac code 15 stepped 5.1 % more than the sum of its branches, and a coupling between branches 2 and 3 alone puts the greatest ratio at code 12, so a bench of single-branch codes under-reads ratio_max.
     - The step bench keeps every code from 1 to 15.
     - benches/step.sp, whose ratio_min and ratio_max run over all fifteen codes, in signoff at three corners and over 40 mismatch samples.
   * - P3
     - A clockgen with 1 ns edges on P1E and 5 ns on P2E meets its gap and lead rows, while the charge that a top-plate switch leaves on SUM follows its gate edge.
     - Every switch gate is driven by a gate and two inverters inside the integrator, and every phase input is redrawn by a chain of inverters before it, equally deep for the early and the late phases. clockgen has a row on its edge time.
     - tests/test_phase_edges.py: unequal edges both ways move the Cu step and the down/up ratio by less than 0.2 % against equal 2 ns edges, and the same test fails a copy whose TC and TS come straight from their NAND and NOR gates. The project row clockgen_edge (at most 5 ns) in signoff.
   * - P4
     - With clockgen at transistor level a sorted refresh of eight targets takes 74 minutes of one core and an unsorted one about 3.4 hours.
     - Only the short assembled bench runs clockgen at transistor level. The refresh bench drives the phases from sources and is split into runs of one channel.
     - Comes with bias_dac, pending.
   * - P5
     - The manual put the capture of B and UP on the rising edge of CLK, where a changed code may mix old and new bits: up to eight units wrong.
     - The manual states capture and hold.
     - Not tested.
   * - L1
     - With buffers on the top-plate drivers only, the top-plate path was two stages deeper than the driven-plate path, which ate into the 3 ns lead, and unequal input edges moved the down/up ratio by 0.46 %.
     - The driven-plate drivers end in the same buffers, and the input chains keep both paths equally deep.
     - tests/test_phase_edges.py.
   * - L2
     - A branch selected in the gap after phase 2 turned its switch to VCM and its driven-plate switch off at the same moment. Both plates floated, the charge of the two switches pulled the top plate to -0.42 V, and the switch to SUM conducted. Each newly selected branch added about 1.5 uV, which read ratio_min 0.973 and a down/up ratio of 0.970 at tt.
     - The code and direction reach the drivers through latches that are open while the early phase 1 is high, so a branch changes its state only once its top plate is held at VCM.
     - The step bench at three corners and over 40 samples in signoff: the cycle after the last code-0 cycle moves OUT by less than 0.01 uV, and the ratio rows hold.
   * - L3
     - With the phase sources straight on the integrator's pins, ngspice stopped about one run in ten with a time step too small at node P1E_I1, within 1 ns after an early phase had fallen, and the stopped run printed 0 for every figure.
     - The sources drive the pins through 200 Ohm into 20 fF of wiring, as clockgen_phases loads clockgen's outputs. One run in 49 still stops, at node P1E; the cause is not found.
     - signoff reports a stopped run as an error of its row, which stands in signoff/pending with the sample named.

Integrator layout
-----------------

These were found while the integrator was drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - id
     - failing case
     - fix
     - covered by
   * - X1
     - The gate lines dropped and ran 0.8 um apart in the order of cdac's pins, so TS0 had one near neighbour and TC0 two, and each rail ran from the driver's column to cdac's. TC0 carried 71.0 fF of wiring against 53.5 fF on TS0, the two top-plate switches of branch 0 opened on unequal edges, and the extracted step bench read a down/up ratio of 1.088 and ratio_max 1.040 at tt.
     - The gate lines drop and run 2 um apart, the TC and TS (and DR and DC) rails of a branch side by side between VDD and VSS, the shorter line of each pair runs on until both are equally long, and a trim set from the extraction evens the rest to 0.2 fF. The extracted bench then read 1.009 and 1.005 at tt.
     - The step bench on the extracted integrator at three corners and over 40 samples in signoff. tests/test_layout_integrator.py holds the drawn lengths of each pair equal but for the trim. No test extracts the layout again, so a change that unbalances the lines shows first in the step rows.
   * - X2
     - A stand-in for the gate-driver block, drawn as plain rows with a track for each net and a spine at the right (181 um high), read ratios down to 0.62 (code 14) on the extracted step bench at tt (``signoff sim signoff/integrator.toml step --corner tt`` on that drawing). The cause was not traced.
     - The drivers share luabias/layout/logic.py with clockgen, whose channels share tracks and whose nets climb near their pins (102.5 um by 123.4 um).
     - The step rows in signoff.
   * - X3
     - On the extracted clockgen the capture bench read 4 to 6 errors at the three corners (CI run of revision fd16e1e). Each flop took its 1 at the end of phase 2 and lost it when phase 2 began again, because its master and slave, clocked by CK and by CKN one inverter later, were both open for a moment.
     - The slaves are clocked from P2E through inverters of their own, so a slave closes about 16 ns before its master opens.
     - The capture bench on the extracted clockgen at three corners (no error, outside CI); the project row clockgen_capture in signoff.
   * - X4
     - The CI run of revision c8297b1 did not land, because it ran past CI's 120 minutes. The one of revision fd16e1e took 131 minutes, 43 step runs of 13 to 22 minutes and a faults stage of 30 minutes that reran the whole step bench under cf_halved.
     - The step bench runs on KLU (13 % less CPU, the same figures within 0.05 %). cf_halved is judged on step_cu_short, a bench of three and a half cycles that reads the code 1 step within 0.04 % of the step bench.
     - The clean-clone run of .ci/run (Run time in the integrator manual); tests/test_step_precision.py holds the short bench to the ideal integrator and to twice the step with Cf halved.

Findings of the review of the amplifier and demux8
--------------------------------------------------

The tool was tried as a new user would, the demux8 pedestal was simulated a second time with a deck of its own, and the layouts were given random faults.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - id
     - failing case
     - fix
     - covered by
   * - D1
     - The extracted pedestal read 31.4, 21.9 and 37.0 uV against 8.2, 6.0 and 9.9 uV on the schematic. The manual blamed 0.69 fF from S3 to BUS, but with an ideal bus the second deck reproduced 30.3 uV at tt, and returned the schematic's 10 uV once 0.043 fF from H3 to S3 and about 0.95 fF from H3 to each of G3 and G3N were removed.
     - Each switch has its BUS strip beside its gate stub, and each dummy a shield stub on its row's supply between its gate stub and its strip on H. H3 couples 0.26 fF to G3 and 0.29 fF to G3N, and the extracted pedestal reads 14.3, 7.9 and 17.5 uV, at most 7.5 uV above the schematic's (reference manual, Demultiplexer, Layout).
     - The pedestal rows on the extracted demux8 at three corners and over 40 samples in signoff/demux8.toml, and the hold coupling check in its fault hold_shield_removed. The bound of 15 uV over the schematic is not a row of its own, and the figures above come from one signoff run.
   * - D2
     - The manual gave the no-dummy pedestal only as its largest value, did not say what the bench's bus does to it, and left out the droop inside the 2 us read-out.
     - The manual gives the step at every level and corner without dummies (-143.5, 0.05 and +237.6 uV at tt), compares the bench's bus with a stiff one (bench pedestal_stiff), and gives the read-out droop at ss_hot (about 1.3 uV). The review's figure of about 30 % for the 2.9 V step with the bench's 1 kOhm and 150 pF was not reproduced: the stiff bus moves it by less than 0.1 uV.
     - tests/test_demux.py runs pedestal_stiff on the ideal demux8 against the injected charge. The no-dummy figures are from ``luabias sim`` on a netlist with tests/faults/dummies_removed.patch applied, which no test repeats.
   * - D3
     - The droop was given in uV/s only, so the move of a held level between refreshes had to be worked out by hand.
     - The droop bench prints droop_refresh_steps, the droop times the refresh interval of eight channels (128 us) over dac_step of the bench parameters. At ss_hot it reads 1.15 steps on the schematic and 1.28 extracted.
     - tests/test_demux.py holds droop_refresh_steps on the ideal demux8 to the hand calculation within 1 %, and tests/test_sizing.py the dac_step parameter.
   * - D4
     - A channel drawn with BUS beside H and no shield track between them stays clean in DRC, LVS and ``luabias check demux8``, and its extracted pedestal rises by less than 1 uV, so nothing caught it.
     - ``luabias coupling demux8 --hold`` reads the extracted netlist and fails when a hold node couples more than 2 fF to BUS or more than 0.5 fF to its own S, G or GN. The shielded layout reads at most 0.83 and 0.29 fF, the planted channel 56.2 fF to BUS.
     - The fault hold_shield_removed (tests/faults/hold_shield_removed.patch on a copy of the layout generator) in signoff/demux8.toml, and the hold cases of tests/test_coupling.py: each bound and just past it, the largest coupling named in both orders, a missing gate line, a garbled value.
   * - V1
     - ``luabias sim`` printed bare numbers, with neither units nor the corner's conditions nor the limits they are held to.
     - Every figure is printed with its unit (from the limits row that names it, else from the end of its name, else shown as unknown), each corner with its process, VDD and temperature, the deck's title, and beside a figure that a row names that row's limit as written. One line says that the verdict is signoff's. results.json holds the same.
     - tests/test_sim.py: test_limits_beside_figures (min and max rows), test_mismatch_table_keeps_units_and_limits, test_unit_from_name, test_row_limit_as_written, test_garbled_row.
   * - V2
     - A run of hours printed nothing until it ended.
     - ``luabias size`` and ``luabias sim`` print a line on standard error when each probe run, gm/ID sweep, corner and sample starts or ends, with its count (sample 12 of 40).
     - tests/test_sim.py: test_progress_of_each_corner_and_sample, test_progress_of_a_failed_corner, test_samples_reported_while_ngspice_runs; tests/test_sizing.py: test_probe_corners_one_at_a_time.
   * - V3
     - ``luabias sim pedestal`` without ``--limits`` ran at the integrator's corners and replaced the earlier results.json.
     - Without ``--limits`` the limits file under signoff/ that covers the cell of the bench's xdut instance is taken. A limits file that does not cover it is refused by name before anything is removed.
     - tests/test_sim.py: test_limits_of_the_benchs_cell, test_limits_file_of_another_cell_is_refused, test_cell_in_no_limits_file, test_cell_in_two_limits_files, test_bench_without_a_cell_needs_limits, each with results.json kept.
   * - V4
     - An unknown bench named only the missing file, ``--seed abc`` ended in argparse's usage text with exit code 2, and a spec without [amplifier] failed without naming the table.
     - An unknown bench lists the known ones, every whole-number option gets a one-line error and exit code 1, and a missing table is named.
     - tests/test_sim.py: test_refused_before_anything_is_written; tests/test_spec.py: test_missing_amplifier_table, test_amplifier_not_a_table.
   * - V5
     - The number of ngspice runs at once could not be set, and the README gave no run time.
     - ``luabias size`` and ``luabias sim`` take ``--jobs N`` (default: the cores). The README gives the run times of ``make`` and ``make test`` on 8 and 2 cores and says that the tests run ngspice.
     - tests/test_sim.py: test_jobs_default_to_the_cores and the refused values; tests/test_sizing.py: test_jobs_refused_before_sizing, test_demux_probe_jobs, test_gmid_sweeps_jobs. The run times are from one run each, not from a test.
   * - V6
     - The README used ``luabias`` without saying that it lives in .venv/bin, did not say which cells ``make`` checks, and gave no way to run one bench or find the pending list.
     - The README says so, and that bias and clockgen have no layout check of their own.
     - Not tested.
   * - V7
     - luabias/checks.py imported the demux8 and ota checks, which imported it back.
     - luabias/checks/ is a package with a module a cell and one of shared helpers, which imports none of them.
     - tests/test_checks.py: test_check_modules_import_in_any_order runs each module first in a fresh interpreter.
