Integrator
==========

The DAC is the pair ``clockgen`` and ``integrator``. ``clockgen`` makes the non-overlapping phases and captures the code, the direction and the reset. ``integrator`` holds the input capacitor array ``cdac``, the amplifier ``ota`` with its bias ``bias``, the feedback capacitor Cf, the reset switch and the gate driver of every switch. ``luabias size`` writes both netlists from templates/clockgen.spice.j2 and templates/integrator.spice.j2, and build/netlist/params.spice with the bench parameters. Both cells are laid out and signed off on their extracted netlists.

The control holds most of the transistors and nearly all of the simulation time, while the step depends on it only through the timing of its phases. The integrator's benches therefore drive its phase inputs from sources with the least gap and lead that clockgen's own rows guarantee, and the drivers inside the integrator draw every edge that a switch sees.

Design
------

SUM is the inverting input of the amplifier, and VCM its non-inverting input. Cf is five cap_cmim plates of 65.86 um square between SUM and OUT, with their top plates on SUM. The reset switch is an sg13_hv_nmos (W = 1 um, L = 0.6 um) from OUT to SUM.

.. list-table:: Ports of integrator
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply, 3.3 V (3.0 V at ss_hot) and ground
   * - VREF, VCM
     - step reference (VCM + 0.25 V) and the common-mode and reset level (0.40 V)
   * - P1, P2
     - late phases, for the driven-plate switches
   * - P1E, P2E
     - early phases, for the top-plate switches; each falls before its late phase
   * - SEL0 to SEL3
     - captured code, selecting branches of 1, 2, 4 and 8 units
   * - UPQ
     - captured direction, high steps up
   * - RSW
     - high closes the reset switch and clears the code latches
   * - OUT
     - DAC output

.. list-table:: Ports of clockgen
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply and ground
   * - CLK
     - 62.5 kHz, one step per cycle; phase 1 follows CLK high, phase 2 CLK low
   * - RST
     - high clears SEL0 to SEL3 and UPQ and sets RSW at once; the release is taken at the next capture. RST must not change from the rising edge of CLK until the capture; changing it on the falling edge of CLK meets this
   * - UP, B0 to B3
     - direction and code, captured when the late phase 2 falls, about 10 to 20 ns after CLK rises. They must not change from the rising edge of CLK until the capture; changing them on the falling edge of CLK meets this
   * - P1, P2, P1E, P2E, SEL0 to SEL3, UPQ, RSW
     - the integrator's inputs of the same names

SUM, the top nodes T1 to T15 and the driven plates D0 to D3 inside cdac, and the bias lines PB and NB are internal nets that the benches name.

Control
-------

``clockgen`` is drawn from sg13_hv devices at 3.3 V. A chain of twelve slow inverters (long channels) delays CLK. Phase 1 is the NOR of the complements of CLK and of the delayed copy, so it starts only once the delayed copy has risen and ends as soon as CLK falls. Phase 2 is the same with CLK and the delayed copy themselves. Each phase is buffered into its early version (P1E, P2E) and then, through four more slow inverters, into its late version (P1, P2). B0 to B3 and UP are captured by master-slave flops on the falling edge of P2, and RST clears them through NOR gates in both latches. The masters are clocked from P2 and the slaves from P2E, so when phase 2 begins a slave closes about 16 ns before its master opens. A fifth flop, loaded with VDD, takes RSW low at the first capture after RST has fallen.

Gate drivers
------------

Every switch gate is driven by a two-input gate and two inverters inside the integrator, and the last inverter has one finger for each unit of its branch, so that every switch sees an edge drawn by its own driver into a load that scales with it. The TC and TS drivers of a branch are drawn alike, because the charge that a top-plate switch leaves on SUM follows its gate edge, and equal edges make the charges of the two switches cancel to first order. Each phase input passes a chain of inverters before the gates (three for P1E and P2E, two for P1 and P2, with the AOI gates that steer the driven plates), so that the switch edges do not follow the input edges, and the early and the late phases pass equally many stages on their way to the switches, which keeps the lead that clockgen gives.

SEL0 to SEL3 and UPQ reach the gates through latches that are open while the early phase 1 is high and that RSW clears. clockgen changes the code in the gap after phase 2, and without the latches a newly selected branch opened its switch to VCM and its driven-plate switch at the same moment. Both plates then floated, the charge of the two switches pulled the top plate to -0.42 V, and the switch to SUM conducted for the 5 ns until phase 1 began. That added about 1.5 uV to every cycle that selected a new branch and read a down/up ratio of 0.970 at tt. With the latches a branch changes its state only while its top plate is held at VCM.

.. list-table:: Switch gating of branch b (sel is the latched SEL_b, up the latched UPQ)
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

An unselected branch holds both its plates at VCM, so code 0 toggles no switch.

Layout
------

``luabias layout integrator`` draws build/gds/integrator.gds, 414.2 um wide and 303.3 um high, and runs ``luabias check integrator`` on it. ``luabias layout clockgen`` draws build/gds/clockgen.gds, 102.5 um by 120.5 um. Both take their devices from the kit's PCells through KLayout, and the integrator places cdac, ota and bias whole, each from its own GDS, so the three cells are drawn and checked once.

The plan view, with x to the right and y up, has three parts. The gate drivers sit at the lower left, and cdac sits directly above them with its right edge level with theirs. The reset switch follows in its own p-tap ring at the top of the cell's left half, and the amplifier and then its bias stand on the baseline to the right. Cf is one row of five plates across the top, with 3 um between their Metal5 bottom plates. The top plates are joined on TopMetal1 along the upper edge of the row and the bottom plates on Metal5 along the lower edge, so the two joins never overlap. Below the whole cell runs one Metal3 rail for each net that links the parts (the 16 switch gates, RSW_G, VDD, VSS, VCM, VREF, PB and NB). Every pin drops to its rail on a Metal4 column of its own. No wire of the top cell passes over the drivers, whose own Metal4 columns cover the whole block.

The drivers are drawn by luabias/layout/logic.py, which clockgen shares. NMOS and PMOS rows alternate, each inside its own closed guard ring (p-tap on VSS, n-tap in NWell on VDD), and the NMOS and PMOS of a gate stand in facing rows in netlist order. Each row has a Metal3 channel below it, in which nets that do not overlap share a track, and a net that spans rows climbs on its own Metal4 column near its pins. A port's column stays free over the whole block, so the top cell can reach its label from above or below. The integrator's 238 driver devices fill ten rows (102.5 um by 123.4 um), and clockgen's 226 devices are drawn the same way.

SUM is kept short and high. cdac's SUM pin leaves its right edge on Metal2 for 1.2 um and rises on a 1.64 um wide TopMetal1 riser of 14 um into the top plate of the second plate. The reset switch's SUM terminal rises the same way into the third plate, and the amplifier's INN trunk climbs on Metal4 above the amplifier and rises on TopMetal1 into the fifth plate. Beyond these three risers SUM runs only on the plates' own TopMetal1, over their top plates. The first riser crosses the four TS escapes of cdac on Metal2 just above its foot, the only place where SUM passes over a gate line. OUT reaches the bottom plates on Metal5 risers from the amplifier's OUT trunk and from the reset switch, and its port label sits on the amplifier's riser. The top cell labels every port, SUM on TopMetal1 and T1 to T15 on Metal4 over cdac's own labels.

The charge that a top-plate switch leaves on SUM as it opens depends on its gate edge, and the TC and TS drivers of a branch are drawn alike so that their charges cancel. The wiring must load them alike too. In the first drawing the gate lines dropped and ran 0.8 um apart in the order of cdac's pins, TS0 at the edge of the group with one near neighbour and TC0 inside it with two, and each rail ran from the driver's column to cdac's column. TC0 then carried 71.0 fF of wiring against 53.5 fF on TS0, and the extracted step bench at tt read a down/up ratio of 1.088 (``signoff run signoff/integrator.toml`` on that drawing, stopped once the step bench had run its corners) (e = 3.3 uV a cycle against 0.46 uV on the schematic) and ratio_max 1.040. The gate drops and gate rails are now 2 um apart, the rails of a branch's TC and TS (and DR and DC) lie side by side between VDD and VSS, so each line has one neighbour on either side at the same pitch, and the shorter line of each pair runs on along its rail until both are equally long. The escapes beside cdac (0.5 um apart) and the drivers' columns, which cross their own rows, still loaded TC0 and TC1 3 and 9 fF above TS0 and TS1, so the rails of some lines run on further by the lengths in TRIM (luabias/layout/integrator.py), which were set from ``signoff extract`` of this layout. The lines of every pair then differ by at most 0.2 fF (TC0 46.6 fF and TS0 46.5 fF, TC1 58.9 fF and TS1 58.8 fF, TC2 71.6 fF and TS2 71.8 fF, TC3 66.6 fF and TS3 66.7 fF). The trim lengths hold for this floorplan and this drivers block only, and must be set again from an extraction whenever either changes.

VCM cannot drop at cdac's left edge, where the drivers lie below, so it crosses the top switch row on Metal5 from cdac's VCM spine and drops beside the gate columns.

.. list-table:: Area of the parts (bounding boxes in build/gds/integrator.gds)
   :header-rows: 1

   * - part
     - size (um)
     - area (um2)
   * - Cf, five plates
     - 67.06 x 67.05 each
     - 22482
   * - ota
     - 157.04 x 161.32
     - 25334
   * - gate drivers
     - 102.48 x 123.44
     - 12650
   * - bias
     - 85.38 x 138.41
     - 11817
   * - cdac
     - 54.45 x 64.64
     - 3520
   * - reset switch, with its ring
     - 5.58 x 5.28
     - 29
   * - integrator
     - 414.19 x 303.28
     - 125617

The parts hold 75832 um2. The cell is 0.126 mm2 against the plan's 0.065 mm2, and misses the stretch row's 0.12 mm2 by 5 %. The amplifier and its bias alone take 37151 um2, which is more than the plan allowed for them, because both are drawn one device row at a time with a routing channel under each row. The rest is the space that the Cf row leaves above the bias, which stands 67 um beyond the row's right end, the space between cdac and the amplifier that the gate drops take (39 um), and the rails (414 um by 40 um). A first floorplan placed the drivers below the rails and took 132050 um2. With the drivers under cdac and the gate lines 0.8 um apart it took 111289 um2, and the 2 um pitch of the gate lines added the rest.

Layout check
~~~~~~~~~~~~

``luabias check integrator`` traces SUM from its top-cell label through every metal and via, Vmim into the MIM layer included. It fails unless SUM reaches exactly the five MIM top plates of Cf, no Metal5 that lies under a MIM shape (the bottom plate of Cf or of a cdac unit), the diffusions of the 15 TS switches in cdac and of the reset switch, and the 4 INN gates of the amplifier's input pair, with each count taken from the netlists. A diffusion contact with no gate beside it, a cdac switch beside SUM whose gate is not a TS line, and a label of another net on SUM also fail. The check then cuts the amplifier out of the assembled cell, with everything that the assembly drew inside its box, and runs the amplifier's own centroid and guard-ring checks on it. tests/faults/flip_cf.py turns an end plate of Cf over in a copy of the build (its Metal5 on SUM and its TopMetal1 on OUT), and signoff's fault cf_plate_flipped must see the check fail with "has its Metal5 bottom plate on SUM".

Coupling to SUM
~~~~~~~~~~~~~~~

``luabias coupling integrator`` reads the netlist that ``signoff extract signoff/integrator.toml integrator`` writes (build/extracted/integrator.spice) and lists, for SUM and OUT, the capacitance to ground and the largest capacitances to switching nets, that is every net driven by a gate or a phase input. For SUM it also gives the move of OUT that a 3.3 V edge on that net would cause through Cf (32.58 pF at tt). It writes build/coupling/integrator.txt. Only nine switching nets reach SUM at all:

.. list-table:: Wiring capacitance from SUM (``luabias coupling integrator --nets SUM --top 30``, and ``luabias coupling cdac --nets SUM`` on the cdac alone)
   :header-rows: 1

   * - net
     - cdac alone (fF)
     - integrator (fF)
     - OUT for a 3.3 V edge (uV)
   * - TS3
     - 0.662
     - 0.873
     - 88.4
   * - TS2
     - 0.305
     - 0.328
     - 33.3
   * - TS1
     - 0.150
     - 0.177
     - 17.9
   * - TS0
     - 0.075
     - 0.171
     - 17.3
   * - RSW_G
     -
     - 0.125
     - 12.6
   * - TC3
     - 0.024
     - 0.045
     - 4.6
   * - TC2, TC1, TC0
     - 0.013 together
     - 0.017 together
     - 1.7 together

SUM has 47.4 fF to ground and 118.1 fF to quiet nets, nearly all of it to OUT beside the plates. OUT couples to one switching net, RSW_G, with 0.041 fF. The TS couplings grow with the branch, about 80 aF for each switch, so most of them sit at the switches inside cdac. The assembly adds 0.21 fF to TS3 and 0.10 fF to TS0, where the TS escapes pass beneath the SUM riser.

Each TS line rises and falls within phase 2 of every cycle that selects its branch, while the amplifier holds SUM, so the charge that the coupling puts on Cf at one edge leaves it at the other, and the step bench samples OUT in phase 1, with every TS line low. These couplings therefore move no packet. RSW_G moves only at reset. No SEL, UPQ, DR, DC or phase line reaches SUM in the extraction, so a change of code or direction adds no charge through the wiring either. What the ratio and down/up rows see of the layout is the charge that the top-plate switches leave as they open, which follows their gate edges and is why the gate lines are matched (above). tests/test_coupling.py holds one extracted coupling against a hand calculation: the TC0 and TC1 rails of cdac run side by side for 35.35 um at 0.21 um, and Magic's sidewall coefficient for Metal2 in the kit's extraction style (40.981 aF/um over the spacing plus -0.033 um) gives 8.185 fF against 8.096 fF extracted.

Benches
-------

Every integrator bench instantiates ``integrator`` by name, feeds it from ideal sources and loads OUT with the bus load. It includes build/netlist/params.spice, which ``luabias size`` writes from the design inputs (VCM, VREF, clock period and bus load), and benches/phases.inc, which drives P1, P2, P1E and P2E from pulse sources, each through 200 Ohm (well under the 3.5 to 4.6 kOhm of clockgen's output inverters at tt) into 20 fF of wiring, the load that clockgen_phases puts on its outputs. With the sources straight on the pins, five runs of the sign-off stopped with a time step too small at node P1E_I1, the first inverter of the P1E input chain (step samples 4, 10 and 26 and the supply and settle runs at ff_cold). With the resistors alone, step sample 26 and a range probe at ff_cold stopped at node P1E. With both, all six of those runs finish, but step sample 12 stopped at node P1E in the CI run of revision fdadb09. Every stop came within 1 ns after P1E or P2E had fallen to 0 V, and any small change of the deck (1 kOhm, no resistor, 1 ns edges, the 20 fF) let the stopped run finish, so the cause is numerical and is not found. Cycle i starts at 1 us plus i clock periods, when the early phase 2 of the cycle before begins to fall. The gap between the late phase that ends and the early phase that starts is 5 ns at 10 % of the supply, and the lead of each early phase over its late phase is 3 ns at half supply, the least that clockgen's rows allow and measured as clockgen_phases measures them. Every edge takes 2 ns. SEL0 to SEL3 and UPQ change 1 ns after the late phase 2 has reached 0 V, inside the gap, as clockgen changes them. The transient benches set their length with a ``.tran`` line from the parameters and start from ``.ic`` on OUT and SUM.

.. list-table:: Integrator benches
   :header-rows: 1

   * - bench
     - figures
     - method
   * - step
     - step_cu_uv, ratio_min, ratio_max, ratio_15, down_up_ratio, drift_uv, drift_pct
     - from mid-scale, two cycles at code 0, one cycle at each code from 1 to 15, one cycle at code 1 down; OUT is sampled 0.2 us before the end of phase 1, against 1.65 V because ``meas`` keeps 7 digits
   * - stop
     - stop_error_steps, reversal_error_steps, error_steps
     - OUT movement beyond the called-for packets after a downward stop (code 15 down, then code 0) and after a reversal at code 1, in code 1 steps of the same run
   * - noise
     - noise_uvrms, op_offset_mv
     - RSW high, phases static; .noise at OUT over two sweeps that end exactly on 10 kHz and 31 kHz
   * - supply
     - idd_running_ua, idd_reset_ua, idd_ua
     - mean VDD current over cycles at code 15 from mid-scale, then in reset
   * - range
     - range_low_v, range_high_v, range_v
     - .ic sets the level, one packet at code 8 in the third cycle gives the local step, bisection to 10 mV at each end against 5 % of the mid-scale step
   * - settle
     - settle_100p_us, settle_150p_us, settle_300p_us
     - a code 15 packet from mid-scale; the time from the start of phase 2 until OUT stays within 0.1 % of the whole cycle's packet
   * - ramp
     - ramp_step_uv, deviation_steps
     - 100 cycles at code 1 from reset, largest deviation from the least-squares line

The step bench runs with reltol = 1e-4, vntol = 1e-6, chgtol = 1e-17, trtol = 40, gear and steps of at most 500 ns. gmin is 1e-15, because one mismatch sample of an earlier bench stopped at the operating point with every node at nan at the default. How these options were chosen, against tighter ones, is under Run time. tests/test_step_precision.py runs the same bench on an integrator built from ideal elements (tests/cases/ideal_integrator, ideal switches and a VCVS of gain 1e5), which must read Cu (VREF - VCM) / Cf within 0.5 %.

Unequal phase edges
~~~~~~~~~~~~~~~~~~~

tests/test_phase_edges.py runs a short deck (tests/cases/phase_edges: one cycle at code 0, two at code 1 up, two at code 1 down, with the step bench's options) with equal 2 ns edges on P1E and P2E, and with 1 ns on one and 5 ns on the other, both ways. The Cu step and the down/up ratio must move by less than 0.2 %. The same test must fail on a copy of the integrator whose TC and TS come straight from their NAND and NOR gates.

.. list-table:: Moves against equal 2 ns edges at tt (``pytest tests/test_phase_edges.py -s``)
   :header-rows: 1

   * - drivers
     - P1E 1 ns, P2E 5 ns
     - P1E 5 ns, P2E 1 ns
   * - buffered, input chains and code latches (the design)
     - step -0.119 %, down/up +0.133 %
     - step -0.083 %, down/up +0.089 %
   * - TC and TS straight from their gates
     - step within 0.2 %, down/up +0.553 %
     - step +0.563 %, down/up -0.861 %
   * - buffers on TC and TS only, no input chains (an earlier draft)
     - step +0.269 %, down/up -0.574 %
     - step -0.262 %, down/up +0.535 %

In the earlier draft the top-plate path was two stages deeper than the driven-plate path, which took that much of the 3 ns lead, and the input inverters passed the input slope on. The design's largest move was 0.178 % before the phase sources got their 200 Ohm and 20 fF and the bench its present options (trtol = 40, vntol = 1e-6), 0.039 % with the resistors alone, and is 0.133 % with both; the changes were not run apart otherwise. So the moves carry about 0.1 % of numerical noise, half the test's limit. The table's rows for the design and for TC and TS straight from their gates are from the run at the revision that added the 20 fF; the earlier draft's row is from before these changes.

Figures after extraction
------------------------

signoff extracts clockgen and integrator whole (cdac, ota and bias inside the integrator), and every integrator and clockgen row is measured on those netlists. The CI run of revision fd16e1e (``signoff run signoff/integrator.toml``, build/ci/integrator.txt) read:

.. list-table:: Integrator rows, schematic (CI run of revision fdadb09) and extracted (CI run of revision fd16e1e)
   :header-rows: 1

   * - figure
     - limit
     - schematic tt / ss_hot / ff_cold
     - extracted tt / ss_hot / ff_cold
     - extracted, 40 samples at tt
   * - step_cu_uv
     - at most 100
     - 73.75 / 73.66 / 74.02
     - 77.57 / 77.02 / 78.22
     - 76.40 to 78.97
   * - ratio_min
     - at least 0.9
     - 0.999 / 0.999 / 0.990
     - 0.992 / 0.995 / 0.990
     - at least 0.978
   * - ratio_max
     - at most 1.1
     - 1.007 / 1.007 / 1.006
     - 1.005 / 1.004 / 1.005
     - at most 1.021
   * - down_up_ratio
     - 0.97 to 1.03 (the project's rows)
     - 1.013 / 1.008 / 1.012
     - 1.009 / 1.008 / 1.008
     - 0.982 to 1.051
   * - range_v
     - at least 2.5
     - 3.274 / 3.261 / 3.287
     - 3.274 / 3.261 / 3.281
     -
   * - noise_uvrms
     - at most 200
     - 14.65 / 18.87 / 11.56
     - 14.64 / 18.87 / 11.56
     -
   * - idd_ua
     - at most 100
     - 31.87 / 32.38 / 34.43
     - 32.27 / 32.74 / 34.84
     -
   * - stop error_steps
     - at most 0.5
     - 0.0003 / 0.0046 / 0.0057
     - at most 0.0020
     -
   * - settle_100p_us
     - at most 8
     - 3.54 / 4.23 / 3.00
     - 4.12 at ss_hot, at least 2.99
     -

Every integrator row is met after extraction but the down/up ratio over mismatch, whose highest three samples read 1.031, 1.034 and 1.051 (mean 1.009, 1.4 % a sigma). That row stands in signoff/pending. The step grows by 5.2 % at tt. Inside cdac each top-plate wire couples 0.41 to 0.50 fF to its unit's driven-plate wire, 4.7 % of Cu, which moves with the driven plate and adds to the unit's charge (``signoff extract signoff/integrator.toml integrator``, summed over the capacitors between each T net and the D nets). The same holds for every unit, so the ratios stay put. The SUM to OUT wiring (33.5 fF) adds 0.1 % to Cf. The down/up ratio reads 1.009 against 1.013 at tt, a move whose cause was not traced. The offset at SUM spreads by 0.63 mV a sigma over the samples. The area stretch row is missed at 125617 um2 (Layout above). No step run stopped with a time step too small in that CI run.

clockgen's capture bench read 4, 6 and 4 errors at tt, ss_hot and ff_cold in that run, every one a captured 1 lost in mid-cycle. SEL0 fell at 9.064 us, 4 ns after P2 rose, so a B that had fallen after the capture ran through both latches. When phase 2 begins, CK falls one inverter ahead of CKN, and until CKN rises the PMOS halves of the master's and the slave's clocked inverters conduct together. The schematic passes the same bench, so the wiring of CK and CKN, each of which drives six flops, is the likely difference; the delay from CK to CKN was not measured. The slaves are now clocked from P2E through their own pair of inverters (CKE, CKEN), which leads P2 by about 16 ns at both edges, so the slave closes before the master opens. At the capture the slave opens some 18 ns before the master closes, while B must still be steady, so the flop takes the same value. With that change (``signoff sim signoff/integrator.toml clockgen_capture clockgen_idle`` and ``clockgen_phases``, on the extracted clockgen, outside CI) the capture bench reads no error at the three corners, the idle bench holds, and the phases read:

.. list-table:: clockgen_phases on the extracted clockgen, with the slaves on P2E
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - 40 samples at tt
   * - gap_ns
     - at least 5
     - 22.19
     - 35.24
     - 16.52
     - 22.04 to 22.29
   * - lead_ns
     - at least 3
     - 12.16
     - 19.46
     - 8.89
     - 12.08 to 12.22
   * - edge_ns
     - at most 5
     - 1.95
     - 3.12
     - 1.45
     - 1.90 to 2.01

The slowest edge doubled against the CI run before the change (1.03 ns at most over its samples at tt). P2E now also drives the CKE inverter, but the cause of the slower edge was not traced.

At ff_cold the extracted integrator ran three times as slowly as at tt for the same time points (560 s against 153 s for three and a half cycles of the step bench, side by side with eight other runs). Its matrix took 32365 fill-in entries against 2933 at tt, probably because at the default pivot tolerance of 1e-13 the solver refused small diagonal entries of the cold matrix; that was not checked. With pivtol = 1e-18 it took 2373 fill-ins and 167 s and read the same step within 0.003 %, so the integrator's transient benches set it. The step bench also sets itl4 = 100 against the stops at node P1E, which is not shown to end them. A step run on the extracted integrator took 12 to 13 minutes beside seven others in that CI run, against the plan's 300 s of one core. The integrator's sign-off took 5854 s for its rows and the whole CI run 7889 s (131 minutes), against the plan's 60 minutes.

That run was over CI's limit of 120 minutes, so two changes shorten it. First, the step bench runs on KLU in place of Sparse 1.3. Alone on the machine, the first two and a half cycles of the step bench at tt took 50.9 s on KLU against 58.6 s on Sparse, for the same 2931 time points (ngspice's ``rusage``). Loading the matrix, which is mostly the evaluation of the PSP transistors, takes 80 % of a run, so no solver can give much more. The whole bench at tt on Sparse took 711 s alone, with 26719 accepted and 8355 rejected time points, nearly all within 30 ns of the two groups of phase edges in each cycle. Second, the cf_halved fault is judged on the project row step_cu_short (at most 100 uV), whose bench benches/step_short.sp runs one cycle at code 0 and two at code 1, three and a half cycles in place of eighteen and a half. It reads the code 1 step within 0.04 % of the step bench at every corner, and the fault's run took 292 s in place of 1776 s (``signoff run signoff/integrator.toml --only faults``, 153.8 to 156.1 uV under the fault).

.. list-table:: Code 1 step in uV on the extracted integrator (``signoff sim signoff/integrator.toml step step_short --corner tt,ss_hot,ff_cold --samples 0``, both on KLU)
   :header-rows: 1

   * - corner
     - step bench
     - short bench, first step
     - short bench, second step
     - step bench, down/up ratio
   * - tt
     - 77.616
     - 77.591
     - 77.587
     - 1.0085
   * - ss_hot
     - 77.034
     - 77.024
     - 77.034
     - 1.0075
   * - ff_cold
     - 78.227
     - 78.229
     - 78.214
     - 1.0082

Looser tolerances were tried on a cut deck of the step bench on the extracted integrator at tt (two cycles at code 0, two at code 1 up and two down, six and a half cycles), with the down/up ratio as the most sensitive figure. Tighter runs read 1.00872 (trtol = 7), 1.00869 (reltol = 1e-5) and 1.00819 (chgtol = 1e-18), and the bench's options on KLU read 1.00869. Sparse read 1.00919 with the same options, so about 0.05 % of the ratio is numerical noise. A looser chgtol or reltol took many points away but moved the ratio by 0.14 % and more, so the options stay as they were.

.. list-table:: Cut deck at tt, extracted integrator, options of the step bench unless named (side by side with four to six other runs)
   :header-rows: 1

   * - variant
     - accepted points
     - rejected points
     - up step, uV
     - down/up ratio
   * - Sparse (the former bench)
     - 8079
     - 2494
     - 77.579
     - 1.00919
   * - KLU (the bench)
     - 8057
     - 2474
     - 77.612
     - 1.00869
   * - KLU, trtol = 7
     - 14753
     - 4168
     - 77.585
     - 1.00872
   * - KLU, reltol = 1e-5
     - 17539
     - 4620
     - 77.581
     - 1.00869
   * - KLU, chgtol = 1e-18
     - 9439
     - 2691
     - 77.634
     - 1.00819
   * - Sparse, chgtol = 1e-16
     - 6367
     - 2244
     - 77.510
     - 1.01057
   * - Sparse, chgtol = 1e-15
     - 3898
     - 1414
     - 77.399
     - 1.01177
   * - Sparse, chgtol = 1e-14
     - 2167
     - 666
     - 78.790
     - 0.96367
   * - Sparse, reltol = 1e-3
     - 2917
     - 913
     - 78.335
     - 0.99052

.ci/run on a clean clone of revision ba2f2de, with an empty HOME and nothing else running on 8 cores, passed in 6144 s (102 minutes). The integrator's sign-off took 5553 s for its rows and 284 s for its planted faults, and ended SIGNOFF OPEN with down_up_ratio_high alone failing (0.981 to 1.050 over the 40 samples, three above 1.03). A step run took 737 to 1106 s beside seven others. The step bench's figures moved with KLU by up to 0.06 % (step_cu 77.62, 77.03 and 78.23 uV), the other integrator rows read as in the CI run of revision fd16e1e, and clockgen's rows as in the runs after the flop change (capture 0 errors, gap 22.04 to 22.29 ns, lead 12.08 to 12.22 ns and edge 1.90 to 2.01 ns over the 40 samples). On a machine of 2 cores the run would take about four times as long and would not finish within CI's limit; that was not run.

Figures at schematic level
--------------------------

.. list-table:: Step bench (``signoff run signoff/integrator.toml``, CI run of revision fdadb09)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - 39 samples at tt
   * - step_cu_uv
     - at most 100
     - 73.75
     - 73.66
     - 74.02
     - 72.60 to 75.08
   * - ratio_min
     - at least 0.9
     - 0.999
     - 0.999
     - 0.990
     - at least 0.986
   * - ratio_max
     - at most 1.1
     - 1.007
     - 1.007
     - 1.006
     - at most 1.020
   * - down_up_ratio
     - 0.97 to 1.03 (the project's rows)
     - 1.013
     - 1.008
     - 1.012
     - 0.976 to 1.040
   * - drift_pct
     - goal under 1
     - 0.133
     - 0.514
     - 0.001
     - at most 1.20
   * - sum_offset_mv
     -
     - -0.169
     - -0.249
     - -0.168
     - sigma 0.88

The step is 1.7 % below the capacitor ratio (75.00 uV at tt). The ratio rows hold with a margin of 8 %. Sample 12 of the 40 stopped at 161.001 us with a time step too small at node P1E, just after the early phase 2 had fallen, and the figures it printed (0) are not figures; the column holds the other 39. Three samples read a down/up ratio above the project's 1.03 (1.032, 1.036 and 1.040). These rows stand in signoff/pending with their figures.

Down/up ratio over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every cycle runs the same sequence of top-plate switches whatever the direction: TC opens at the end of the early phase 1, TS closes and opens in the early phase 2, and TC closes again. Only the driven plate moves the other way. So the charge that the top-plate switches and the amplifier's offset leave on Cf is the same in both directions. It adds e to one step and takes it from the other, and the down/up ratio is (q + e) / (q - e) for a packet q. A ratio of 1.03 is e = 1.1 uV at a 74 uV step.

``python3 benchmarks/down_up_offset.py --spec build/signoff/integrator/spec`` fits e = (down - up) / 2 to sum_offset_mv, the offset that the step bench reads at SUM in the same run. On the CI run of revision fdadb09 it read:

.. list-table:: e against the offset at SUM over 39 samples at tt
   :header-rows: 1

   * - figure
     - value
   * - slope
     - -0.296 +- 0.067 uV for each mV, against the hand figure Cu / Cf = 9.775 fF / 32.58 pF = 0.300 uV/mV
   * - intercept
     - +0.456 uV
   * - residual sigma
     - 0.366 uV
   * - offset sigma
     - 0.88 mV, so 0.26 uV of e

An offset Vos at SUM adds Cu Vos to every packet, which is the hand figure. The intercept is the nominal imbalance of the two top-plate switches' charge, and the residual is their mismatch, because their channel charges cancel only as far as the two devices match. ``luabias sim switch_mismatch --corners tt --mc 1`` draws 40 of the 0.6/0.6 um switches and reads a spread of 0.94 % in their on-current at 50 mV across (the kit's mismatch parameters give about 1.2 %). The channel charge of 2.78 fC then varies by about 26 aC, and if half of each switch's charge reaches SUM, e varies by 0.5 x 1.41 x 26 aC / 32.58 pF = 0.56 uV. The measured 0.37 uV means that about a third of each charge reaches SUM.

The ratio therefore centres on 1 + 2 x 0.456 / 74 = 1.012 and spreads by 2 x 0.45 / 74 = 1.2 % a sigma, and over 40 samples its highest lies about 2 sigma above the centre. Holding 1.03 over 40 samples needs the nominal imbalance near zero and the switch mismatch about halved. A larger switch does not do that, because the mismatch of its charge grows as the square root of its area, and a smaller one settles more slowly. No change of the switches or their drive was tried in this issue.

.. list-table:: Output range (``signoff run signoff/integrator.toml``, CI run of revision fdadb09, at VDD 3.3 V at every corner, as the row asks)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - range_low_v
     -
     - 0.019
     - 0.026
     - 0.006
   * - range_high_v
     -
     - 3.294
     - 3.287
     - 3.294
   * - range_v
     - at least 2.5
     - 3.274
     - 3.261
     - 3.287
   * - local step at mid-scale, uV
     -
     - 578.1
     - 610.7
     - 596.3

The bench's test of a level is the local step of one code 8 packet within 5 % of the mid-scale one. OUT carries no DC load, so the output stage keeps enough gain for that test to within about 20 mV of either supply.

.. list-table:: clockgen (``luabias sim clockgen_phases``, ``clockgen_capture`` and ``clockgen_idle``, one corner a call; 40 samples with ``--mc 40 --seed 11``)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - 40 samples at tt
   * - gap_ns
     - at least 5
     - 22.56
     - 35.89
     - 16.75
     - at least 22.41
   * - lead_ns
     - at least 3
     - 9.90
     - 15.76
     - 7.31
     - at least 9.86
   * - edge_ns
     - at most 5
     - 0.88
     - 1.36
     - 0.66
     - at most 0.904
   * - capture_errors
     - 0
     - 0
     - 0
     - 0
     -
   * - code0_toggles
     - 0
     - 0
     - 0
     - 0
     -
   * - rst_idle
     - 1
     - 1
     - 1
     - 1
     -

clockgen_phases loads each output with capacitors for the integrator's input gates at ff_cold and 20 fF of wiring, because an instance of the integrator took 2 to 3.5 times as long. Against that instance they read the gap and the edges up to 0.7 ns worse and the lead up to 0.5 ns better. The capture bench needs chgtol = 1e-18, because with the default of the other benches ngspice stopped some runs with every node at nan while the master latches were open; that setting was found by trial and is not understood.

.. list-table:: Noise and supply (``signoff run signoff/integrator.toml``, CI run of revision fdadb09)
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
   * - idd_running_ua, code 15 from mid-scale
     -
     - 31.87
     - 32.38
     - 34.43
   * - idd_reset_ua
     -
     - 28.29
     - 29.83
     - 29.15
   * - idd_ua, the larger
     - at most 100
     - 31.87
     - 32.38
     - 34.43

The settle and stop benches run in the same sign-off, with the project rows settle_100p, settle_150p and settle_300p (at most 8 us, half the period) and stop_error (at most 0.5 steps). On the CI run of revision fdadb09 the stop bench read error_steps of 0.0003 at tt, 0.0046 at ss_hot and 0.0057 at ff_cold, with every packet of the downward stop and the reversal where it belongs. The settle bench read 3.54, 3.26 and 3.07 us at tt, 4.23, 3.87 and 3.92 us at ss_hot and 3.00, 2.79 and 2.31 us at ff_cold (100, 150 and 300 pF). The supply and settle runs at ff_cold, which stopped before the 200 Ohm and 20 fF went in, now finish. The rows stand in signoff/pending because the integrator has no layout yet.

The offset study (build/study, an ideal source of plus and minus 3 mV in series with the amplifier's input) is written by ``luabias size`` as before and was not run again after the partition.

.. list-table:: Predictions of ``luabias size`` (luabias/predict.py) against the benches at tt (simulated on the CI run of revision fdadb09)
   :header-rows: 1

   * - figure
     - predicted
     - simulated
   * - step_cu_uv
     - 74.99
     - 73.75 (-1.7 %)
   * - noise_uvrms
     - 14.04
     - 14.65 (-4.2 %)

The step prediction is the capacitor ratio with the typical loop gain and leaves out the residual charge of the switches. tests/test_predict.py holds both predictions within 25 % against the ideal integrator's step and the amplifier's noise bench.

Run time
--------

``benchmarks/step_runtime.py`` runs the step bench at tt with ngspice's ``rusage``, partitioned and with the control inside as it stood before the partition (revision b37b026, its 20-cycle bench and options, rendered from the present sizes). Run at revision 4a39a5f on a machine loaded by a CI run and two other transients, it printed:

.. list-table:: Step bench at tt (``python3 benchmarks/step_runtime.py``, revision 4a39a5f, loaded machine)
   :header-rows: 1

   * - bench
     - CPU seconds
     - accepted time points
     - step_cu_uv
     - down_up_ratio
     - ratio_min
     - ratio_max
   * - partitioned (the design)
     - 330.2
     - 22445
     - 73.716
     - 1.0142
     - 0.99906
     - 1.0058
   * - control inside
     - 2071.2
     - 69553
     - 76.903
     - 0.93994
     - 0.97515
     - 1

The partitioned bench takes a third of the time points. Its CPU time on an idle machine was not measured. The cut deck of six and a half cycles took 112 s for 8142 time points in an earlier measurement at trtol = 20, 13.7 ms a point, which gives about 300 s for the bench, above the target of 200 s. Before this revision the bench took 31818 time points (about 350 s of one core). Three changes brought it to 22445:

* trtol = 40 and vntol = 1e-6 in place of 20 and 1e-9: 24 % fewer time points. On the whole bench at tt (20 cycles, as it then was) it read the step, the ratios and the down/up ratio within 0.15 % of the tighter options (73.715 against 73.719 uV, ratio_max 1.0059 against 1.0044, down/up 1.0143 against 1.0135).
* two cycles at code 0 in place of three and one cycle stepping down in place of two: 18.5 cycles in place of 20.5.

Attempts that were measured and not taken, on the cut deck at tt against trtol = 20 and vntol = 1e-9 (73.719 uV, code 2 and 3 ratios 1.0036 and 1.0022):

* trap at trtol = 40: half the time points, and the cut deck read the step within 0.01 % and the code 2 and 3 ratios within 0.16 %. The whole bench at tt read ratio_max 1.0135 in place of 1.0044, and over samples 4, 6, 10 and 26 the down/up ratio moved up to 0.9 %. With the 200 Ohm source resistors it read the Cu step 0.46 % low and the code 11 step 1.2 % high.
* gear at trtol = 60 and 80: 14 % and 25 % fewer points than trtol = 40, with the step and the code 2 and 3 ratios up to 0.3 % off, more than the 0.2 % of the unequal-edge test.
* source edges of 1 ns and 0.5 ns in place of 2 ns: the same number of time points. The points gather in the 15 ns after each phase edge, where the input chains, the gates and the two driver stages switch one after the other.

``.ci/run`` on a clean clone of revision fdadb09, with an empty HOME and nothing else running on 8 cores, took 3715 s (62 minutes), above the target of 60. ``make`` took about 4 minutes. The integrator's sign-off took 2815 s for its spec check and 680 s for its planted faults, and ``make test`` (752 s) and demux8's sign-off ran beside it. The sign-off's runs took 22357 s of wall time in all, 18747 s of them the 43 step runs (436 s each beside seven others), 1705 s the range and the rest under 500 s a bench. Each run takes about 1.8 times as long beside seven others as alone, so the sign-off holds about 12400 s of one core, and 2 cores would take about 2.5 to 3 hours for the whole of ``.ci/run``; that was not run.

A driver of one gate and one inverter (201 transistors) took 85 s for the cut deck but read a down/up ratio of 1.054 and moved 0.43 % with unequal edges, so it was dropped.

The range bench runs 17 transients. At tt, side by side with three to eight other transients, one packet a level took 529 s at the former options and 415 s at trtol = 40 and vntol = 1e-6 (the bench as it stands); the former bench, three packets a level, took 1168 s in the sign-off. All three read range_v 3.274 V. With the control inside it took about 10400 s. The ramp bench of 100 cycles took 1120 s at tt and 1460 s at ff_cold (``luabias sim ramp``, one corner a call, before the 200 Ohm source resistors), and read ramp_step_uv 73.90 and deviation_steps 0.029 at tt and 73.77 and 0.0077 at ff_cold, against the stretch row's 5 steps. At ss_hot, with the resistors (``luabias sim ramp --corners ss_hot`` at revision 4a39a5f, beside a CI run), it took 1912 s and read 73.82 uV and 0.00075 steps. It runs in ``signoff run signoff/integrator_long.toml``, which includes signoff/integrator.toml, to hold the CI run within its time; the three corners took 4490 s of one core in the runs above, at least 10 minutes more on 8 cores. signoff/pending has no row for it: the locked list takes only rows that narrow its own, and no item of integrator.toml fails for the ramp, whose stretch row prints 'not measured' there.
