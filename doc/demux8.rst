Demultiplexer
=============

The cell ``demux8`` connects the DAC's bus to one of eight 14 pF hold capacitors at a time. Each channel is a transmission gate of sg13_hv devices from BUS to its hold node H, with half-size dummy gates on the hold side that take back the channel charge released when the gate opens. ``luabias size`` sizes the channel and writes the netlist from templates/demux8.spice.j2.

Design
------

A channel closes while its select input S is high. Two local inverters make the complementary gate signals G (for the NMOS switch) and GN (for the PMOS switch). The dummy NMOS sits on H with its source and drain joined and its gate on GN, and the dummy PMOS likewise with its gate on G, so each dummy turns on as its switch turns off. Each dummy has half the width of its switch and the same length. The hold capacitor is two cap_cmim plates in parallel from H to VSS.

.. list-table:: Ports of demux8
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply, 3.3 V (3.0 V at ss_hot) and ground
   * - BUS
     - the DAC output, 0.4 V to 2.9 V
   * - S0 to S7
     - select inputs, high closes the channel
   * - H0 to H7
     - hold nodes, each with its own 14 pF

Sizing
------

The switch must settle 14 pF to within 10 uV of a 2.5 V change in one clock period of 16 us, which takes ln(2.5 V / 10 uV) = 12.4 time constants. ``luabias size`` sweeps the on-resistance of the NMOS and PMOS switch in parallel from 0.4 V to 2.9 V in 50 mV steps with ngspice operating points, with the bodies on VSS and VDD so that the source-bulk voltage reaches 2.9 V, and takes the largest. The sizing requires a margin of 8 over the 12.4 time constants, because the bus must settle in the same period. The gate drivers are held to edges under 5 ns at ss_hot. The pedestal is predicted from the gate charges that ngspice measures on 1 us gate ramps, as half of each switch's charge less each dummy's whole charge, over the hold capacitance.

.. list-table:: demux8 sizing (``luabias size spec/bias_dac.toml``)
   :header-rows: 1

   * - device
     - W / L, um
   * - switch NMOS, PMOS
     - 0.8 / 0.6, 1.6 / 0.5
   * - dummy NMOS, PMOS
     - 0.4 / 0.6, 0.8 / 0.5
   * - driver NMOS, PMOS
     - 0.6 / 0.6, 1.2 / 0.5
   * - hold plates
     - two of 68.26 um square (4659 um2 each, at most 5600)

.. list-table:: demux8 at the corners (``luabias size spec/bias_dac.toml``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - hold capacitance, pF
     - 14.00
     - 15.40
     - 12.60
   * - largest Ron, kOhm (at V)
     - 6.25 (2.25)
     - 10.36 (1.90)
     - 4.54 (2.30)
   * - settling margin (at least 8)
     - 14.71
     - 8.07
     - 22.50
   * - gate edge, ns (under 5)
     - 0.14
     - 0.22
     - 0.11
   * - predicted pedestal at 0.4 / 1.65 / 2.9 V, uV
     - -7.96 / -4.76 / -6.82
     - -4.60 / -2.43 / -5.92
     - -9.65 / -6.29 / -8.25

Benches
-------

.. list-table:: demux8 benches
   :header-rows: 1

   * - bench
     - figures
     - method
   * - pedestal
     - pedestal_uv, and the step at each level
     - BUS driven through 1 kOhm with 150 pF at 0.4, 1.65 and 2.9 V; channel 3 opens at 16 us and H3 is read 0.1 us before and 2 us after, against the bus level
   * - droop
     - droop_uv_per_s, droop_refresh_steps
     - the slope of a held node over a hold period with the bus 1 V above and 1 V below it, and the larger slope times the refresh interval of eight channels (8 clock periods, 128 us) in DAC steps (dac_step of the bench parameters, 75.0 uV)
   * - pedestal_stiff
     - as pedestal
     - the pedestal bench with BUS held by the level source itself, to compare with the bench's bus

tests/test_demux.py runs both benches on an ideal demux8 (tests/cases/ideal_demux8) with a known injected charge, where the pedestal bench reads -1105.9 uV against -1106.7 uV calculated, and holds the predicted pedestal against the tt figures of the bench with a 25 % target.

Figures at schematic level
--------------------------

.. list-table:: Pedestal (``luabias sim pedestal --limits signoff/demux8.limits.toml --corners tt,ss_hot,ff_cold``)
   :header-rows: 1

   * - corner
     - 0.4 V, uV
     - 1.65 V, uV
     - 2.9 V, uV
     - pedestal_uv (at most 100)
   * - tt
     - -8.20
     - -4.85
     - -6.92
     - 8.20
   * - ss_hot
     - -3.65
     - -1.79
     - -5.96
     - 5.96
   * - ff_cold
     - -9.92
     - -6.44
     - -8.38
     - 9.92

Over 40 mismatch samples at tt (``luabias sim pedestal --limits signoff/demux8.limits.toml --corners tt --mc 40 --seed 1``) the pedestal has a mean of 9.19 uV, a sigma of 1.83 uV and a largest value of 12.73 uV. The predicted pedestal is within 3 % of the bench at tt, but 26 % and 36 % off at ss_hot at 0.4 V and 1.65 V, where the pedestal is only 2 to 4 uV.

Without the dummies the switch charge is no longer cancelled, and the step changes sign across the output range, because the NMOS charge dominates at the low end and the PMOS charge at the high end. The charge model predicts 237.7 uV at tt at 2.9 V.

.. list-table:: Pedestal without dummies (``luabias sim pedestal --limits signoff/demux8.limits.toml --corners tt,ss_hot,ff_cold`` on the netlist written with tests/faults/dummies_removed.patch applied)
   :header-rows: 1

   * - corner
     - 0.4 V, uV
     - 1.65 V, uV
     - 2.9 V, uV
   * - tt
     - -143.5
     - 0.05
     - +237.6
   * - ss_hot
     - -105.3
     - +26.1
     - +220.4
   * - ff_cold
     - -169.0
     - +3.5
     - +281.8

The bench's 1 kOhm and 150 pF on BUS hardly move these figures. With BUS held by the level source (bench pedestal_stiff) the steps agree within 0.1 uV with and without the dummies, at every level and corner. The 150 pF holds BUS during the gate edge as well as the source does.

The droop (``luabias sim droop --limits signoff/demux8.limits.toml --corners tt,ss_hot,ff_cold``) is 420, 671383 and 617 uV/s at tt, ss_hot and ff_cold, or 0.0007, 1.15 and 0.0011 DAC steps over a refresh interval of 128 us. At ss_hot the held node rises by 0.67 V/s whether the bus is above or below it, so the leak is not through the switch. About 10 pA (15.4 pF times 0.67 V/s) flows into the hold node, probably from the drain junctions of the PMOS switch and dummy to their n-well at VDD. The droop row is a stretch row without a limit, but at 125 °C a held level moves by more than one step between two refreshes of eight channels. The pedestal bench reads H3 2 us after the switch opens, so at ss_hot its figure holds about 1.3 uV of droop (1.5 uV on the extracted netlist).

Layout
------

``luabias layout demux8`` draws the cell from its netlist with the kit's PCells. The eight channels sit side by side in one row, each in a cell about 146 um wide. A channel holds a row of NMOS devices inside its own p-tap ring on VSS, a row of PMOS devices inside its own n-tap ring on VDD, and its two hold plates beside each other above them. Each transistor row holds the inverter, the buffer and the switch with its dummy next to it. The channel's nets run to a Metal4 spine at its right, and VDD, VSS and BUS join the channels on Metal3 rails below them. Every port is labelled on Metal4 in the top cell. In the routing channel of each row, the hold net and BUS each lie between supply tracks, one of them a shield track with no pins. The first layout ran them side by side over about 140 um, which coupled S3 to BUS by 56 fF and G to H by 57 fF and raised the extracted pedestal to 117.5 uV at ff_cold.

A device's gate stub runs down on Metal2 beside its first source or drain strip. H3 coupled about 0.95 fF to each of G3 and G3N, most of it where gate stubs ran beside strips on H. Each switch therefore has its BUS strip next to its gate stub. The dummies, whose strips are both on H, have their gate stub 1.2 um outside the active area instead of 0.6 um, and a shield stub on the row's supply (VSS for the NMOS, VDD for the PMOS) runs between the gate stub and the strip down to the supply's track. Of the remaining coupling most lies inside the devices.

.. list-table:: Coupling of H3 after extraction (``signoff extract signoff/demux8.toml demux8``, ``luabias coupling demux8 --hold``)
   :header-rows: 1

   * - layout
     - BUS, fF
     - S3, fF
     - G3, fF
     - G3N, fF
     - pedestal at tt, ss_hot, ff_cold, uV
   * - gate stubs beside H (revision cec5f9f)
     - 0.79
     - 0.043
     - 0.96
     - 0.94
     - 31.4, 21.9, 37.0
   * - switches with BUS beside the gate stub
     - 0.82
     - 0.043
     - 0.65
     - 0.67
     - 18.4, 11.4, 22.4
   * - and dummies with a shield stub
     - 0.83
     - 0.043
     - 0.26
     - 0.29
     - 14.3, 7.9, 17.5

The pedestal figures are those of ``signoff sim signoff/demux8.toml pedestal --corner tt,ss_hot,ff_cold --samples 0`` on each drawing. Every channel extracts the same couplings to within 1 aF.

``luabias check demux8`` traces the wiring from the port labels. Every channel must have an NMOS and a PMOS dummy with source and drain on its hold node, gated by the other switch's gate net and half the switch's width to within 5 nm, and each row of devices must sit in a closed ring of the right tap type that encloses no other row. tests/test_check_demux8.py holds dummies 10 nm too wide and too narrow, a dummy on the switch's own gate, a missing dummy, and a deleted ring with an outer ring around the whole cell, each of which fails.

Sign-off
--------

``signoff run signoff/demux8.toml`` runs DRC, LVS and extraction on demux8, the pedestal bench on the extracted netlist at the three corners and over 40 mismatch samples at tt, the droop bench, and two planted faults. dummies_removed takes the dummies out of the template and draws the layout again, and the pedestal row fails. hold_shield_removed draws channel 3 without its shield track, so that BUS runs beside H3. That copy stays clean in DRC, LVS and ``luabias check demux8``, and its pedestal rises by less than 1 uV, so it is caught by the hold coupling check. ``luabias coupling demux8 --hold`` reads the extracted netlist and fails when a hold node couples more than 2 fF to BUS or more than 0.5 fF to its own S, G or GN. The bound on the gate lines is tighter, because an edge on them after the switch opens lands on the hold capacitor whole, while BUS is held by its 150 pF. The shielded layout extracts 0.83 fF and at most 0.29 fF, the planted copy 56.2 fF from H3 to BUS, and the layout of revision cec5f9f 0.96 fF to G3. tests/test_coupling.py holds each bound with a case just past it.

.. list-table:: demux8 after extraction (``signoff run signoff/demux8.toml``)
   :header-rows: 1

   * - figure
     - limit
     - value
   * - area
     -
     - 0.1226 mm2 (1191.8 um x 102.9 um)
   * - DRC, LVS
     - clean
     - clean, 80 devices and 19 ports matched
   * - extracted wiring capacitance
     -
     - 4001 fF
   * - pedestal at tt, ss_hot, ff_cold
     - at most 100 uV
     - 14.3, 7.9 and 17.5 uV
   * - pedestal over 40 samples at tt
     - at most 100 uV
     - 9.5 to 19.7 uV
   * - droop at tt, ss_hot, ff_cold
     - stretch, no limit
     - 700, 7.50e5 and 391 uV/s
   * - droop over a refresh interval at tt, ss_hot, ff_cold
     -
     - 0.0012, 1.28 and 0.0007 steps
   * - pedestal with the dummies removed
     - must fail
     - 155.9 to 195.4 uV
   * - hold coupling with the shield track removed
     - must fail
     - 56.2 fF from H3 to BUS

These figures are from ``signoff run signoff/demux8.toml`` (SIGNOFF PASS) on the drawing with the shield stubs. The extracted pedestal lies 6.1, 1.9 and 7.5 uV above the schematic's at tt, ss_hot and ff_cold. The extracted steps at 0.4, 1.65 and 2.9 V are -14.3, -7.4 and -7.9 uV at tt, -7.9, -3.3 and -7.1 uV at ss_hot and -17.5, -9.5 and -9.3 uV at ff_cold.

The droop at ss_hot rose from 6.42e5 to 7.50e5 uV/s with the redrawn strips, though no diffusion changed. Magic gives the whole source and drain area of the hold net (1.57 um2) to one device, which was the NMOS dummy before and is the PMOS dummy now, so more of it is modelled as p+ junction in the n-well. This is the likely cause and was not traced further.

The transistor rows start at the left of their channel, so their tracks run about 140 um to the spine; rows placed next to the spine would shorten them.
