Amplifier and bias
==================

The integrator's amplifier (cell ``ota``) is a two-stage Miller amplifier with a PMOS input pair and a class-AB output stage, biased by a constant-gm reference (cell ``bias``). Both cells are drawn from sg13_hv devices, cap_cmim and rppd only, and their netlists are written by ``luabias size`` from templates/ota.spice.j2 and templates/bias.spice.j2.

Design
------

The input pair sits at VCM = 0.40 V, so it is PMOS, in its own n-well tied to the common source node TAIL. A PMOS tail of 2 uA feeds it. INN drives the diode side of the NMOS mirror load and is the inverting input, so SUM connects to INN and VCM to INP. The mirror is a stack of five long devices, because the kit's NMOS threshold mismatch (7 mV um for one device) would otherwise dominate the offset.

The first stage drives the gate X of the output NMOS directly. The gate Y of the output PMOS follows X through a floating class-AB control (Monticelli): an NMOS and a PMOS in parallel between Y and X, fed by a PMOS source into Y and an NMOS sink out of X. Their gates NC and PC come from replica stacks, each an output device finger in series with a floating-device replica, so that the translinear loops set the quiescent current of the output devices to 40 times the 0.5 uA replica current. When OUT must move fast, one output device turns on hard while the other nearly turns off, so the stage sinks and sources hundreds of microamperes from a quiescent current near 25 uA. The sink out of X and the source into Y carry equal currents, and any difference between them appears at the input as an offset of that difference over gm1, which is why both are long bias units.

Cm is two equal cap_cmim plates in parallel, from X to the node RZ, with the rppd Rz from RZ to OUT. Rz is 1/gm of the output stage plus the resistance that puts the zero at ten times the crossover frequency.

The bias core is a constant-gm cell. An NMOS diode (two bias units) and a four times wider NMOS with the rppd resistor in its source share the gate NB, and a 1:1 PMOS mirror closes the loop at PB. Every bias current of the amplifier is a whole number of 0.5 uA units of one geometry (an NMOS unit of three 8 um devices in series, a PMOS unit of two), copied from NB and PB. The start-up branch holds ST high through a chain of six long PMOS devices until the sense unit on NB draws current, and while ST is high an NMOS pulls PB low. In normal operation ST sits near 60 mV and the start-up device is off. The chain draws about 0.4 uA.

.. list-table:: Ports of ota
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply, 3.3 V and ground
   * - INP
     - non-inverting input, at VCM in the integrator
   * - INN
     - inverting input, the summing node SUM
   * - OUT
     - output, drives Cf and the bus
   * - PB, NB
     - bias lines from ``bias``

.. list-table:: Ports of bias
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply
   * - PB
     - gate line of the PMOS bias units, about VDD - 0.87 V
   * - NB
     - gate line of the NMOS bias units, about 0.79 V

Every device whose gate swings the whole supply (the output devices and the start-up devices) is drawn at least 0.6 um long (NMOS) or 0.5 um long (PMOS), the lengths for which sg13_hv keeps its 3.3 V gate rating. ``luabias size`` refuses shorter ones.

gm/ID tables
------------

``luabias size`` sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at W = 10 um, at the process and temperature of each corner of signoff/integrator.limits.toml. The grid is in the design inputs (``[gmid]``): L from 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um in 12 steps, VGS and VDS from 0 to 3.3 V in steps of 50 mV and 100 mV, and VSB from 0 to 3.3 V in steps of 300 mV. The tables hold ids, gm, gds, gmb, cgg and cgd (with the overlap capacitances), vth, and the drain noise densities sid (thermal) and sfl (flicker at 1 Hz). PMOS tables are stored in magnitudes.

The six tables take about 15 s on 8 cores and are cached under build/gmid, keyed by the kit, the grid, the corner and the content of the kit's model files. A garbled cache file is an error that names the file. A lookup outside the grid in any variable is an error, never an extrapolation. Between grid points the tables are interpolated with cubic polynomials on the four nearest points, on a log scale for the currents, conductances and noise densities and for L. Against a direct ngspice operating point the lookup is within 0.6 % in moderate inversion and within 3.6 % in weak inversion (tests/test_gmid.py).

Sizing
------

Each device is sized for a gm/ID at a length, and its width follows from the table's current density. A stack of n devices of length L with a common gate is taken as one device of length L that carries n times the current, which holds for long channels. The choices are in the design inputs (``[amplifier]``).

.. list-table:: Sizing choices
   :header-rows: 1

   * - device
     - choice
     - reason
   * - input pair
     - gm/ID 13, 1 uA a side, two devices a side, the shortest L on the grid whose area gives 0.5 mV
     - gm1 sets the crossover with Cm, the area sets the pair's offset
   * - mirror load
     - gm/ID 8, the stack of least area for 0.5 mV of offset
     - its mismatch reaches the input scaled by gm3/gm1
   * - output NMOS and PMOS
     - gm/ID 20 and 15 at 20 uA, L = 0.6 and 0.5 um, 40 fingers
     - second pole above 2 pi 280 kHz at 300 pF at ss_hot
   * - floating devices
     - gm/ID 20 at 0.25 uA each, L = 1 um
     - pole at Y far above the crossover
   * - bias units
     - 0.5 uA at gm/ID 8, L = 8 um, three (NMOS) or two (PMOS) in series
     - matching of the sink out of X against the source into Y
   * - Cm
     - gm1 beta / (2 pi 215 kHz), two plates
     - crossover near 200 kHz in the integrator's feedback

The feedback factor beta is Cf / (Cf + 15 Cu + the input pair's gate capacitance), 0.980 at tt. The sizes below are printed by ``luabias size spec/bias_dac.toml``.

.. list-table:: Devices at tt (``luabias size spec/bias_dac.toml``)
   :header-rows: 1

   * - device
     - W um
     - L um
     - fingers
     - in series
     - ID uA
     - gm/ID
   * - input pair, one of two a side
     - 15.80
     - 6.00
     - 2
     - 1
     - 0.50
     - 13.0
   * - mirror load
     - 8.71
     - 4.00
     - 1
     - 5
     - 1.00
     - 8.0
   * - output NMOS
     - 54.80
     - 0.60
     - 40
     - 1
     - 20.0
     - 20.0
   * - output PMOS
     - 72.00
     - 0.50
     - 40
     - 1
     - 20.0
     - 15.0
   * - floating NMOS
     - 1.18
     - 1.00
     - 1
     - 1
     - 0.25
     - 20.0
   * - floating PMOS
     - 5.12
     - 1.00
     - 1
     - 1
     - 0.25
     - 20.0
   * - NMOS bias unit
     - 5.37
     - 8.00
     - 1
     - 3
     - 0.50
     - 8.0
   * - PMOS bias unit
     - 11.68
     - 8.00
     - 2
     - 2
     - 0.50
     - 8.0

Cm is two plates of 56.01 um square (9.43 pF in all), Rz is 9.28 kOhm in one rppd segment of 18 um, and the core resistor is 104.6 kOhm in eleven segments of 18.45 um.

Figures at the corners
----------------------

Every bench is a deck in benches/ that instantiates ``bias`` and ``ota`` by name. The loop and settling benches close the loop as in the integrator (Cf = 32.6 pF from OUT to INN, 0.3 pF from INN to VCM) and hold OUT at mid-scale, 1.65 V, through a dc path that carries no current at the operating point. Figures below are from ``luabias sim BENCH --corners tt,ss_hot,ff_cold`` on the netlists that ``make`` writes.

.. list-table:: Amplifier figures at schematic level
   :header-rows: 1

   * - figure (bench)
     - target
     - tt
     - ss_hot
     - ff_cold
   * - crossover at 100 / 150 / 300 pF, kHz (ota_loop)
     - near 200
     - 207 / 206 / 199
     - 158 / 156 / 150
     - 278 / 277 / 270
   * - phase margin at 150 pF, degrees (ota_loop)
     - at least 60
     - 80.2
     - 79.7
     - 80.6
   * - phase margin at 300 pF, degrees (ota_loop)
     - at least 45
     - 71.6
     - 70.4
     - 72.7
   * - phase margin at 100 pF, degrees (ota_loop)
     -
     - 83.4
     - 83.2
     - 83.5
   * - settling of 1 mV to 0.1 % at 100 / 150 / 300 pF, us (ota_settle)
     - at most 8
     - 4.61 / 4.22 / 3.85
     - 6.02 / 5.44 / 5.20
     - 3.42 / 3.18 / 2.68
   * - open-loop gain at 1.65 V, dB (ota_gain)
     - at least 80
     - 98.1
     - 95.3
     - 99.6
   * - least open-loop gain from 0.4 to 2.9 V, dB (ota_gain)
     - at least 60
     - 94.4
     - 74.8
     - 95.4
   * - offset at the operating point, mV (ota_offset)
     -
     - -0.17
     - -0.25
     - -0.17
   * - input noise from 1 Hz to 31 kHz, uVrms (ota_noise)
     -
     - 14.6
     - 18.8
     - 11.5
   * - supply current at mid-scale, uA (ota_supply)
     -
     - 31.6
     - 32.2
     - 34.2
   * - supply current, largest at 0.4, 1.65 and 2.9 V, uA (ota_supply)
     - at most 80
     - 37.0
     - 33.7
     - 43.4
   * - output quiescent current, uA (ota_quiescent)
     - at most 40
     - 25.8
     - 26.0
     - 28.2
   * - output current at 1.65 V, source / sink, uA (ota_drive)
     - at least 400 each
     - 11379 / 1459
     - 6239 / 666
     - 15527 / 2667
   * - bias start-up from a 10 us VDD ramp, us to 90 % of NB (ota_startup)
     -
     - 4.32
     - 4.96
     - 4.01

The quiescent current bench reads the output NMOS's current by its instance name, so it runs on the schematic only. The drive bench forces OUT to 1.65 V and overdrives the input by 50 mV each way. The start-up bench also prints the difference between NB at the end of the ramp and NB at the operating point (below 0.1 uV at every corner) and the supply current against its operating-point value (1.00).

Every target of the amplifier is met at every corner at schematic level. The same rows after extraction are under Sign-off below.

Layout
------

``luabias layout ota`` and ``luabias layout bias`` draw both cells from their netlists. Every device is a PCell of the kit's SG13_dev library (nmosHV, pmosHV, rppd, cmim), drawn by KLayout into build/layout and placed with gdstk. A stack in the netlist becomes one PCell for each of its devices, and the layout refuses a netlist with other ports or with an instance that no row places.

The devices stand in rows. In every row the gate fingers of a device are joined by a poly bar above it and contacted at the left, and every source and drain strip is brought down on Metal2 into the routing channel below the row, where each net has one Metal3 track. Nets that appear in more than one channel, and the ports, run on Metal4 trunks at the right edge, where the ports are labelled. An NMOS row carries a p-tap strip to VSS along its top edge and a PMOS row an n-tap strip to VDD inside its n-well.

.. list-table:: Rows of ota, from the bottom
   :header-rows: 1

   * - row
     - devices
   * - output_n
     - output NMOS (40 fingers), its replica finger, the floating NMOS and its replica
   * - load
     - the two mirror stacks interdigitated (A B B A ...) between two dummies, the sink into X and its replica
   * - pair
     - dummy, MIN1A (INN), MIN2A (INP), MIN2B (INP), MIN1B (INN), dummy, inside a closed n-tap ring in the pair's own n-well, tied to TAIL
   * - tail, replica_p
     - the tail stack, the source into Y, the replica source, the floating PMOS and its replica
   * - output_p
     - output PMOS (40 fingers) and its replica finger
   * - compensation
     - Rz and the two Cm plates

The dummies have gate, source, drain and bulk on one net (TAIL in the pair, VSS in the load), so LVS drops them. In bias the four times wider core device gets a row for each device of its stack, and the core resistor is eleven straight rppd segments joined by Metal1 at alternate ends.

``luabias check ota`` traces the wiring from the labels of INN and INP down to the gates that they reach, so a device that is rewired keeps or loses its place by its wiring and not by its cell name. It checks that the INN and INP gate areas have the same centroid within 1 nm, and that a closed n-tap ring with Cont and a closed Metal1 loop encloses all of them and no gate other than the dummies of the pair's row. A ring around the whole amplifier would also enclose the NMOS devices, so it cannot stand in for a deleted pair ring. On the built layout both centroids sit at (49.245, 45.400) um.

.. list-table:: Layout (``signoff run signoff/integrator.toml``)
   :header-rows: 1

   * - cell
     - area
     - netlist instances
   * - ota
     - 25333 um2
     - 37, and 4 dummies in the layout only
   * - bias
     - 11817 um2
     - 31

Sign-off
--------

signoff/integrator.toml lists ota and bias beside cdac and runs every amplifier bench except ota_quiescent (which reads device currents by name) on the extracted netlists, at the three corners, and ota_offset over 40 mismatch samples at tt. The project's own rows for the amplifier sit beside the locked rows of the integrator. Both cells are clean in DRC and LVS, and the planted fault pair_ring_deleted, which removes the pair's ring from the built GDS, is caught by ``luabias check ota``.

.. list-table:: Amplifier rows after extraction (``signoff run signoff/integrator.toml``), with the schematic figure of the same corner
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - open-loop gain at 1.65 V, dB
     - at least 80
     - 98.09 (98.09)
     - 95.29 (95.29)
     - 99.57 (99.57)
   * - least gain from 0.4 to 2.9 V, dB
     - at least 60
     - 94.45 (94.44)
     - 74.84 (74.83)
     - 95.45 (95.45)
   * - phase margin at 150 pF, degrees
     - at least 60
     - 79.4 (80.2)
     - 79.0 (79.7)
     - 79.7 (80.6)
   * - phase margin at 300 pF, degrees
     - at least 45
     - 70.5 (71.6)
     - 69.5 (70.4)
     - 71.5 (72.7)
   * - settling at 100 pF, us
     - at most 8
     - 4.56 (4.61)
     - 5.96 (6.02)
     - 3.37 (3.42)
   * - settling at 150 pF, us
     - at most 8
     - 4.15 (4.22)
     - 5.35 (5.44)
     - 3.12 (3.18)
   * - settling at 300 pF, us
     - at most 8
     - 3.83 (3.85)
     - 5.16 (5.20)
     - 2.70 (2.68)
   * - supply current, largest of three levels, uA
     - at most 80
     - 36.9 (37.0)
     - 33.6 (33.7)
     - 43.2 (43.4)
   * - sourced current at 1.65 V, uA
     - at least 400
     - 11379 (11379)
     - 6239 (6239)
     - 15527 (15527)
   * - sunk current at 1.65 V, uA
     - at least 400
     - 1459 (1459)
     - 666 (666)
     - 2667 (2667)
   * - NB after the VDD ramp against the operating point, mV
     - at most 10
     - 1.5e-5
     - 2.9e-5
     - 4.1e-5

The offset row gives a sigma of 0.555 mV over signoff's 40 samples at tt (limit 1 mV). No figure moves by more than 1.5 % between the schematic and the extracted netlist. The extraction is capacitance only (signoff's default, without wire resistance), and its largest effect is the 0.7 to 1.2 degrees that the wiring capacitance at X and OUT takes from the phase margin.

Mismatch
--------

The mismatch figures are from ``luabias sim BENCH --corners tt --mc 40 --seed 1 --build build/mc40``: 40 samples of the kit's mismatch models, one ngspice process for all of them.

.. list-table:: Amplifier figures over 40 mismatch samples at tt
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - offset, mV
     - -0.27
     - 0.55
     - -1.67
     - 0.92
   * - phase margin at 150 pF, degrees
     - 80.2
     - 1.8
     - 77.2
     - 83.7
   * - phase margin at 300 pF, degrees
     - 71.6
     - 3.0
     - 66.9
     - 77.5
   * - crossover at 150 pF, kHz
     - 205.6
     - 2.1
     - 200.7
     - 210.2
   * - settling at 100 / 150 / 300 pF, us (greatest)
     -
     -
     -
     - 4.90 / 4.69 / 5.08
   * - output quiescent current, uA
     - 25.8
     - 2.8
     - 21.2
     - 32.1
   * - supply current, largest of three levels, uA
     - 37.1
     - 3.9
     - 30.8
     - 46.2
   * - open-loop gain at 1.65 V, dB
     - 98.2
     - 0.9
     - 96.1
     - 100.0
   * - least open-loop gain from 0.4 to 2.9 V, dB
     - 94.5
     - 0.7
     - 92.9
     - 95.8
   * - input noise, uVrms
     - 14.63
     - 0.03
     - 14.56
     - 14.68
   * - sink current at 1.65 V, uA
     - 1460
     - 11
     - 1436
     - 1482

The offset sigma of 0.55 mV meets the 1 mV budget of the integrator. ``luabias size`` predicts 0.70 mV from the kit's coefficients (4.5 mV um for one sg13_hv_pmos, 7 mV um for one sg13_hv_nmos), of which 0.46 mV from the pair, 0.46 mV from the mirror load and 0.26 mV from the floating sink and source. A second run of 40 samples with seed 2 gave 0.67 mV, so the 40-sample sigma itself spreads by about 0.1 mV. The quiescent current moves with mismatch by 2.8 uA (sigma), because the translinear loops compare single fingers with their replicas.

Predictions against simulation
------------------------------

.. list-table:: ``luabias size`` against the benches at tt
   :header-rows: 1

   * - figure
     - predicted
     - simulated
   * - crossover at 100 / 150 / 300 pF, kHz
     - 212 / 208 / 191
     - 207 / 206 / 199
   * - phase margin at 100 / 150 / 300 pF, degrees
     - 82.8 / 77.8 / 65.7
     - 83.4 / 80.2 / 71.6
   * - offset sigma, mV
     - 0.70
     - 0.55 (seed 1), 0.67 (seed 2)
   * - open-loop gain, dB
     - 86
     - 98.1
   * - output quiescent current, uA
     - 20.0
     - 25.8
   * - supply current at mid-scale, uA
     - 25.9
     - 31.6

The loop prediction takes the second pole from the output transconductance and the gate capacitance of both output devices, the zero of Cm and Rz, the pole of Rz with that gate capacitance, and the pole at Y. tests/test_amplifier.py holds the predicted crossover within 10 % and the phase margin within 8 degrees of the ac bench at tt. The gain prediction is conservative. It takes a stack's output conductance as that of one device divided by the stack count, which ignores the cascoding inside the stack. The quiescent current comes out 29 % above the design value of 20 uA. The replica's output finger and floating device sit at other drain voltages than the output stage, but the cause of the difference has not been traced, and the 40 uA limit keeps a margin of 12 uA at ff_cold.

Benches and their checks
------------------------

tests/test_benches.py runs every bench except ota_quiescent on ideal macromodels whose figures follow from a hand calculation: a two-pole amplifier for the loop bench, a gain that falls towards the top or towards the bottom of the range for the gain bench, one-pole amplifiers for the settling bench, offsets of +1 mV and -1 mV, a 100 kOhm input resistor for the noise bench, supply currents that rise or fall with the output level, unequal source and sink limits, and a bias that starts through an RC or never starts. Three faults were found this way and mended in the benches:

- The settling bench averaged the final value of OUT with the 7 digits that ``meas`` keeps, which is 1 uV at 1.65 V and as large as the whole 0.1 % band. It now measures the change of OUT from its start.
- The noise bench integrated a decade sweep that stops at its last point below 31 kHz (28.2 kHz), 4.65 % low. It now integrates two sweeps that end exactly on 10 kHz and 31 kHz.
- The start-up bench lost its figure when the bias never started, because the crossing it measures does not exist. It now reports the whole run (100 us) and the error of NB.

The settling and loop benches keep SUM's dc path in an inductor, which carries no current at the operating point. A 1e10 Ohm resistor there made the operating point ill-conditioned under mismatch, and the first Newton steps drove the rppd model's nodes far enough for its model to print warnings, which void a run. The settling bench uses reltol = 1e-6, vntol = 1e-10 and abstol = 1e-13. With abstol = 1e-15 one mismatch sample lost its time step at the input edge, and reltol = 1e-5 gives the same settling times within 0.05 us.

Batch simulation
----------------

``luabias sim`` runs one worker and one run folder per corner, each ngspice run on one thread. With ``--mc N`` it loads the models of a corner once and draws every sample in that process: ``setseed`` fixes the random state, and ``mc_source`` before each sample parses the circuit again and draws new values from the kit's agauss mismatch (MOS, cap_cmim and rppd), while the OSDI models stay loaded. ``reset`` and ``alterparam`` would draw new mismatch in the middle of a sample, so a bench run with mismatch may not use them. The same seed gives the same samples. A run whose ngspice fails, prints an error or a warning, or whose measure fails, stops with the corner and sample and writes no results.

benchmarks/mc_load.py compares the two ways of running mismatch samples, side by side in one run on an otherwise idle machine with 8 cores.

.. list-table:: 40 mismatch samples of ota_offset at tt, seed 11 (``.venv/bin/python benchmarks/mc_load.py ota_offset``)
   :header-rows: 1

   * - method
     - time
   * - one ngspice process, ``mc_source`` for each sample
     - 12.8 s
   * - one ngspice process per sample
     - 17.1 s
   * - ratio
     - 1.34

The gain is small for this bench. Its analysis is one operating point, and ``mc_source`` parses the circuit again for every sample, so the parameters of every kit subcircuit instance (68 in ota and bias) are evaluated anew. Only the start of ngspice and the loading of the OSDI libraries are saved. A bench with a long analysis gains even less in proportion. On the small test deck of two devices, a capacitor and a resistor the ratio is 8.75 (0.37 s against 3.23 s, ``.venv/bin/python benchmarks/mc_load.py sim_pair --benches tests/cases/sim_benches --netlists tests/cases/sim_netlist --build /tmp/bm``).
