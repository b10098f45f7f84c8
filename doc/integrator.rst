Integrator
==========

The cell ``integrator`` assembles the input capacitor array ``cdac``, the amplifier ``ota`` with its bias ``bias``, the feedback capacitor Cf, the reset switch and the control cell ``clockgen``. ``luabias size`` writes its netlist from templates/integrator.spice.j2, and every bench of the plan is a deck in benches/. The integrator is simulated at schematic level. Its layout is not drawn yet.

Design
------

SUM is the inverting input of the amplifier, and VCM its non-inverting input. Cf is five cap_cmim plates of 65.86 um square between SUM and OUT, with their top plates on SUM. The reset switch is an sg13_hv_nmos (W = 1 um, L = 0.6 um) from OUT to SUM, whose gate RSW comes from the control.

.. list-table:: Ports of integrator
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply, 3.3 V (3.0 V at ss_hot) and ground
   * - VREF, VCM
     - step reference (VCM + 0.25 V) and the common-mode and reset level (0.40 V)
   * - CLK
     - 62.5 kHz, one step per cycle
   * - RST
     - high closes the reset switch and clears the code at once; its release is taken at the next capture
   * - UP
     - high steps up, low steps down
   * - B0 to B3
     - input capacitor code
   * - OUT
     - DAC output

SUM, the top nodes T1 to T15 inside cdac, the bias lines PB and NB and the control's state (SEL0 to SEL3, RESET_Q) are internal nets that the benches name.

Control
-------

``clockgen`` is drawn from sg13_hv devices at 3.3 V. A chain of twelve slow inverters (long channels) delays CLK. Phase 1 is the NOR of the complements of CLK and of the delayed copy, so it starts only once the delayed copy has risen and ends as soon as CLK falls. Phase 2 is the same with CLK and the delayed copy themselves. Each phase is buffered into its early version (PH1E, PH2E) and then, through four more slow inverters, into its late version (PH1L, PH2L). The early version therefore opens its switches before the late one, and because the clock delay is longer than the late phases' extra delay, neither phase starts before the other's late version has ended.

B0 to B3 and UP are captured by master-slave flops on the falling edge of PH2L, that is after the top-plate switches to SUM have opened and before phase 1 starts, so a new code or direction never changes a packet that is still on SUM. RST clears the flops through NOR gates in both latches and sets RSW at once. A fifth flop, loaded with VDD, takes RSW low at the first capture after RST has fallen. Each branch has four gate drivers.

.. list-table:: Switch gating of branch b (sel is the captured B_b, up the captured UP)
   :header-rows: 1

   * - gate
     - switch
     - selected
     - not selected
   * - TC_b
     - T to VCM
     - early phase 1
     - on
   * - TS_b
     - T to SUM
     - early phase 2
     - off
   * - DR_b
     - driven plate to VREF
     - late phase 1 (up), late phase 2 (down)
     - off
   * - DC_b
     - driven plate to VCM
     - late phase 2 (up), late phase 1 (down)
     - on

An unselected branch holds both its plates at VCM, so code 0 toggles no switch at all.

Benches
-------

Every bench instantiates ``integrator`` by name and drives it with ideal sources, 150 pF on OUT. The transient benches start from ``.ic`` on OUT and SUM and set the control's code flops to 0 and its reset flop to the released state, because with RST low and CLK static the flops could rest in either state. They carry ``.nodeset`` values for PB and NB, without which the first Newton steps drive the rppd model far enough to print warnings.

In reset the operating point does not converge from a flat start. Newton reaches NaN in the control's inverters and the transient operating point then stops with a time step too small, with ngspice naming the control's node CLKN. The noise and ramp benches, which start in reset, therefore set a shunt of 1 pS from every node to ground (``rshunt=1e12``), and both then converge. The likely cause is the stack nodes of the control that float between two off devices, as with the control's own benches. In the ramp bench the shunt draws about 0.3 uV a cycle from SUM and the selected top plate (0.4 V over 1e12 Ohm), which tilts the ramp without bending it. ramp_step_uv reads 0.4 % high for it, and the deviation is taken from the fitted line. The other transient benches start with RST low and the control's flops held by ``.ic``, and converge without a shunt. The step and ramp benches set gmin to 1e-15, because one mismatch sample of step stopped at the operating point with every node at nan at the default gmin (see Run time). The range bench sets its options again after every ``reset``, because ngspice's ``reset`` parses the circuit again and returns every option to its default.

.. list-table:: Integrator benches
   :header-rows: 1

   * - bench
     - figures
     - method
   * - step
     - step_cu_uv, ratio_min, ratio_max, ratio_15, down_up_ratio, drift_uv, drift_pct
     - from mid-scale, three cycles at code 0, one cycle at each code from 1 to 15, two cycles at code 1 down; OUT is sampled 0.2 us before the end of phase 1, against 1.65 V because ``meas`` keeps 7 digits; reltol = 1e-4, vntol = 1e-9, chgtol = 1e-17, gear
   * - noise
     - noise_uvrms, op_offset_mv
     - RST high, CLK static; .noise at OUT over two sweeps that end exactly on 10 kHz and 31 kHz
   * - supply
     - idd_running_ua, idd_reset_ua, idd_ua
     - mean VDD current over 4 cycles at code 15 from mid-scale, then over 4 cycles in reset
   * - range
     - range_low_v, range_high_v, range_v
     - .ic sets the level, 3 packets at code 8 give the local step, bisection to 10 mV at each end against 5 % of the mid-scale step
   * - ramp
     - deviation_steps
     - 100 cycles at code 1 from reset, largest deviation from the least-squares line
   * - settle
     - settle_100p_us, settle_150p_us, settle_300p_us
     - a code 15 packet from mid-scale; the time from the start of phase 2 until OUT stays within 0.1 % of the whole cycle's packet around its value at the end of the phase

tests/test_step_precision.py runs the step bench on an integrator built from ideal elements (tests/cases/ideal_integrator, ideal switches, a VCVS of gain 1e5): it reads 74.99 uV against Cu (VREF - VCM) / Cf = 75.00 uV, ratios within 1e-5 of 1 and no drift. An earlier version of the bench sampled OUT itself and read 74.00 uV and ratios of 1.0135, because ``meas`` keeps 7 digits. With reltol = 1e-3 the ideal integrator still reads 74.99 uV; the 17 % error of the feasibility deck needs transistor switches, so that test stays in as an expected failure.

Figures at schematic level
--------------------------

.. list-table:: Step bench (``luabias sim step --corners tt,ss_hot,ff_cold --build build/runs/step_corners``)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - step_cu_uv
     - at most 100
     - 76.90
     - 76.29
     - 77.44
   * - ratio_min
     - at least 0.9
     - 0.975
     - 0.977
     - 0.973
   * - ratio_max
     - at most 1.1
     - 1.000
     - 1.000
     - 1.000
   * - ratio_15
     -
     - 0.979
     - 0.982
     - 0.978
   * - down_up_ratio
     - 0.97 to 1.03 (the project's rows)
     - 0.940
     - 0.947
     - 0.935
   * - drift at code 0, uV a cycle
     - under 1 % of the Cu step
     - 0.009 (0.01 %)
     - 0.90 (1.18 %)
     - 0.017 (0.02 %)

The largest ratio is code 1's own, and every other code steps 2 to 3 % short of k times code 1. The up step is larger than the capacitor ratio (75.00 uV at tt) and the down step smaller, so about 2.3 uV a cycle at code 1 does not change sign with the direction. That is the residual charge of the top-plate switches and the offset, as described in the design review, and it leaves the locked ratio rows with 7 % margin but fails the project's down/up rows. At ss_hot OUT drifts by 0.90 uV a cycle at code 0, 1.18 % of the step, above the 1 % that the review's finding F2 asks of the bench. The bench takes this drift as the mean of the first three cycles after the start from .ic. In the cut deck of ``benchmarks/step_options.py --corner ss_hot`` the second cycle alone drifts by 0.23 uV, 0.30 % of the step, so the drift falls after the first cycle. That points to the start from .ic rather than leakage at 125 °C, which has not been shown by a longer run.

.. list-table:: Step bench over mismatch at tt (``luabias sim step --corners tt --mc 1 --seed K --build build/runs/step_mc_K`` for K = 1 to 40; least, greatest, mean and sigma of the 39 results.json files)
   :header-rows: 1

   * - figure
     - limit
     - least
     - greatest
     - mean
     - sigma
   * - step_cu_uv
     - at most 100
     - 75.88
     - 78.16
     - 76.83
     - 0.47
   * - ratio_min
     - at least 0.9
     - 0.964
     - 0.988
     - 0.976
     - 0.005
   * - ratio_max
     - at most 1.1
     - 1.000
     - 1.008
     - 1.001
     - 0.002
   * - down_up_ratio
     - 0.97 to 1.03 (the project's rows)
     - 0.922
     - 0.966
     - 0.943
     - 0.010
   * - drift_pct
     - under 1
     - 0.02
     - 0.88
     - 0.20
     - 0.16

Of the 40 samples, 39 gave figures. Seed 26 stopped at the operating point after gmin and transient stepping, even with gmin = 1e-15, and printed no figures; it is a listed miss. Both ratio rows hold in every other sample with at least 6 % margin, and the down/up ratio misses the project's 0.97 in every sample.

The down step is shorter than the up step because a charge of the same sign reaches SUM in both directions whenever branch 0 switches. ``benchmarks/down_up_trace.py`` runs the step deck cut to five cycles (one at code 0, two at code 1 up, two at code 1 down) on copies of the integrator, each with one change.

.. list-table:: Up and down steps at code 1, cut step deck at tt (``python benchmarks/down_up_trace.py --corner tt --variants bench,ideal_amplifier,fast_ts0_edges``, and ``--variants fast_tc0_edges,fast_ts0_tc0_edges``)
   :header-rows: 1

   * - variant
     - up, uV
     - down, uV
     - down_up_ratio
     - same-sign part, uV a cycle
   * - as built
     - 76.89
     - 72.27
     - 0.940
     - 2.31
   * - amplifier replaced by a gain of 1e5
     - 77.00
     - 72.13
     - 0.937
     - 2.43
   * - TS0 gate edges about 30 times faster
     - 50.42
     - 102.62
     - 2.035
     - -26.10
   * - TC0 gate edges about 30 times faster
     - 101.98
     - 47.46
     - 0.465
     - 27.26
   * - both
     - 75.55
     - 77.59
     - 1.027
     - -1.02

The ideal amplifier leaves the same-sign part where it is, so the amplifier is not its cause. Sharpening the edges of TS0 alone moves the same-sign part down by 28 uV a cycle, and sharpening those of TC0 alone moves it up by 25 uV, so the charge that each top-plate switch leaves on SUM depends strongly on its gate edge. With both sharpened the two nearly cancel. The edges are sharpened by a tanh source between the control and the switch, which exists only in the study. The control drives TC from NAND gates and TS from NOR gates, so the two edges differ and leave 2.3 uV a cycle. Matching the edges of the two drivers is the mend that these runs point to. It changes the control, so every integrator figure in this chapter will have to be simulated again.

.. list-table:: Offset study at tt, with an ideal 3 mV source in series with the amplifier's non-inverting input (``luabias sim step --corners tt --netlists build/study/offset_plus3mv --build build/study/offset_plus3mv``, and minus3mv)
   :header-rows: 1

   * - figure
     - +3 mV
     - -3 mV
   * - step_cu_uv
     - 77.88
     - 75.95
   * - ratio_min
     - 0.975
     - 0.975
   * - ratio_max
     - 1.000
     - 1.000
   * - down_up_ratio
     - 0.915
     - 0.964
   * - drift_pct
     - 0.45
     - 0.24

With per-unit top-plate switches an offset of 3 mV either way moves the Cu step by 1 % to 1.3 % and leaves the ratios where they are, well inside 0.9 to 1.1. The study netlists are written by ``luabias size`` into build/study. The offset source is the only ideal element, and it exists only there.

.. list-table:: Noise bench (``luabias sim noise --corners tt,ss_hot,ff_cold``)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - noise_uvrms
     - at most 200
     - 14.65
     - 18.87
     - 11.56
   * - op_offset_mv
     - goal under 10
     - 0.15
     - 0.22
     - 0.15

.. list-table:: Supply bench (``luabias sim supply --corners tt``, and likewise at ss_hot and ff_cold)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - VDD current at code 15 from mid-scale, uA
     -
     - 31.97
     - 32.47
     - 34.54
   * - VDD current in reset, uA
     -
     - 28.50
     - 30.01
     - 29.36
   * - idd_ua, the larger
     - at most 100
     - 31.97
     - 32.47
     - 34.54

``signoff sim signoff/integrator.toml noise --schematic`` reads the same noise figures as ``luabias sim`` to the last printed digit, and signoff/integrator.toml runs the noise and supply benches on the schematic.

.. list-table:: Settling bench (``luabias sim settle --corners tt``, and likewise at ss_hot and ff_cold)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - settle_100p_us
     - within phase 2, 8 us
     - 3.88
     - 3.30
     - 3.17
   * - settle_150p_us
     - within phase 2, 8 us
     - 3.57
     - 3.11
     - 2.95
   * - settle_300p_us
     - within phase 2, 8 us
     - 3.37
     - 2.63
     - 2.49
   * - packet at 150 pF, uV
     -
     - 1126.97
     - 1120.69
     - 1131.19

When phase 1 opens, the top-plate switches to SUM turn off and leave part of their channel charge on SUM. In a run with OUT written out (deck not kept), OUT rose by about 1.5 mV during phase 1 at code 15 and fell back when phase 2 closed the switches again, before it settled at the packet. The first version of the bench took its band from the change of OUT within phase 2 alone, which came out -0.38 mV at tt where the packet is +1.13 mV, so its times were not valid. The band is now 0.1 % of the whole cycle's packet, about 1.1 uV, around OUT at the end of phase 2. Every time is below half of the 8 us phase, and as for the amplifier alone the time shrinks slightly with the load.

.. list-table:: Range bench (``luabias sim range --corners tt --build build/runs/range_tt``, and likewise at ss_hot and ff_cold)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot (3.0 V)
     - ff_cold
   * - range_low_v
     -
     - 0.019
     - 0.026
     - 0.013
   * - range_high_v
     -
     - 3.287
     - 2.991
     - 3.294
   * - range_v
     - at least 2.5 on 3.3 V
     - 3.268
     - 2.965
     - 3.281
   * - local step at mid-scale, uV
     -
     - 599.7
     - 596.0
     - 602.3

The bench's test of a level is the local step at code 8 within 5 % of the mid-scale one, and OUT carries no DC load, so the output stage keeps enough gain for that test to within about 20 mV of either supply. The row asks for 3.3 V; ss_hot was run on its own 3.0 V supply and still passes. Each run took about 3 hours of one loaded core (10411 s at tt), and the ff_cold run took 7347 s.

The ramp bench (``luabias sim ramp --build build/runs/ramp``, all three corners in one call) gave ramp_step_uv = 78.66 and deviation_steps = 0.0022 at tt, read from its run log, because the call wrote no results.json. At ff_cold it stopped at 497 us with a time step too small, with ngspice naming the control's node CLKN. At ss_hot the run was killed by the kernel for lack of memory at about 5 GB, because the deck keeps every node of 1625 us. The ramp row is a stretch row, and ss_hot and ff_cold have no figure.

.. list-table:: Control alone (``luabias sim clockgen_phases --corners tt,ss_hot,ff_cold``)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - least gap between the phases, ns
     - at least 5
     - 21.7
     - 34.5
     - 16.1
   * - least lead of an early phase's fall, ns
     - at least 3
     - 11.5
     - 17.8
     - 8.7
   * - output transitions during cycles at code 0
     - 0
     - 0
     - 0
     - 0
   * - all outputs idle with RST high at the operating point
     - 1
     - 1
     - 1
     - 1

The control's benches need ``method=gear maxord=1``, a shunt of 1e10 Ohm on every node and an operating point reached by a supply ramp (``optran``). With the kit's sg13_hv models at 3.0 to 3.3 V a chain of inverters with 1 ns edges otherwise stops with a time step too small. The flops load when the late phase 2 falls, 10 ns (ff_cold) to 20 ns (ss_hot) after CLK rises, so B and UP must hold still from the rising edge of CLK to about 50 ns after it.

.. list-table:: Predictions of ``luabias size`` (luabias/predict.py) against the benches at tt
   :header-rows: 1

   * - figure
     - predicted
     - simulated
   * - step_cu_uv
     - 74.99
     - 76.90 (+2.5 %)
   * - noise_uvrms
     - 14.04
     - 14.65 (-4.2 %)

The step prediction is the capacitor ratio with the typical loop gain. It leaves out the residual charge of the switches, which is most of the difference. tests/test_predict.py holds both predictions within 25 % against the ideal integrator's step and the amplifier's noise bench, and prints a miss rather than failing.

Run time
--------

The step bench takes about 14 minutes of one core at tt on the schematic (841 s on an otherwise quiet machine), against a budget of 90 s on the extracted netlist. ``benchmarks/step_options.py`` runs the step deck cut to three and a half cycles (two at code 0, one at code 1) with ngspice's ``rusage`` under several sets of options. Its run times were taken on a machine loaded with about 20 other ngspice runs, so only the time points compare. The last variant ran in a second call with ``--variants short_delay_chains``.

.. list-table:: Step deck cut to three and a half cycles at tt (``python benchmarks/step_options.py``)
   :header-rows: 1

   * - variant
     - accepted time points
     - code 1 step, uV
     - code 0 drift, uV a cycle
   * - the bench's options (reltol = 1e-4, vntol = 1e-9, chgtol = 1e-17, gear, steps of at most 50 ns)
     - 10885
     - 76.882
     - 0.0049
   * - the same with steps of at most 200 ns
     - 10034
     - 76.857
     - 0.0009
   * - chgtol at its default of 1e-14
     - 4057
     - 76.587
     - -0.0029
   * - chgtol at its default and trtol = 70
     - 2192
     - 95.137
     - 0.4237
   * - the bench's options, with the control's slow inverters at the rated lengths (which breaks the phase gap)
     - 7617
     - 76.786
     - -0.0064
   * - the bench's options with gmin = 1e-15, as the bench now runs (``--variants bench,gmin_1e-15``)
     - 10886
     - 76.863
     - 0.0051

The step bench used to run with ngspice's default gmin of 1e-12. One mismatch sample (seed 1, its third draw) stopped at the operating point with every node at nan after gmin and source stepping, and the same deck with gmin = 1e-15 converged, as it did with rshunt = 1e12. The bench now sets gmin = 1e-15, which reads the step 0.02 uV lower at tt and leaves it at 76.172 uV, with a drift of 0.229 uV a cycle, at ss_hot (the same variants with ``--corner ss_hot``). Every step figure in this chapter was taken with it.

A looser truncation error (trtol = 70) resolves the switch edges too coarsely and reads the step 24 % high, which is probably the error that the plan's feasibility table found at reltol = 1e-3. chgtol at its default takes 2.7 times fewer points and reads the step 0.4 % lower. In three runs of the whole 20-cycle bench with chgtol at its default, whose decks were not kept, two stopped with a time step too small, with ngspice naming the control's node CLKN, one with steps of at most 200 ns and one with rshunt = 1e12 added as well, so the bench keeps its options. A profile of a two-cycle run with ngspice's ``rusage`` (deck not kept) gave 26162 Newton iterations for 5936 accepted points, with 87 of 105 s spent loading the devices. Most points fall within about 55 ns of each clock edge, where the control's nodes and the switches move one after another. At that cost per iteration, 20 cycles would fit in 90 s only with about 250 points a cycle, fewer than the 320 that the 50 ns step limit alone gives, so the budget cannot be met with the control at transistor level. The control's twenty slow inverters account for 30 % of the points, so a shorter delay line would not close the gap either.

The step, range, ramp and settle benches are therefore kept in signoff/integrator_long.toml, which includes signoff/integrator.toml and adds them. CI runs signoff/integrator.toml alone, because the 40 samples of step would take about 10 hours of one core. The rows of these benches stay in signoff/pending with the figures of ``luabias sim`` in this chapter. ``signoff sim signoff/integrator_long.toml step --schematic --corner tt --samples 0`` reads the same step figures as ``luabias sim`` at tt to the last printed digit (76.9031 uV, ratio_min 0.97515, down_up_ratio 0.93994). The noise and supply benches run in signoff/integrator.toml on the schematic.
