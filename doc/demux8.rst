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
     - droop_uv_per_s
     - the slope of a held node over a hold period with the bus 1 V above and 1 V below it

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

Over 40 mismatch samples at tt (``luabias sim pedestal --limits signoff/demux8.limits.toml --corners tt --mc 40 --seed 1``) the pedestal has a mean of 9.19 uV, a sigma of 1.83 uV and a largest value of 12.73 uV. Without the dummies in any channel it reads 237.6, 220.4 and 281.8 uV at tt, ss_hot and ff_cold, and the charge model predicts 237.7 uV at tt for that case.

The predicted pedestal is within 3 % of the bench at tt, but 26 % and 36 % off at ss_hot at 0.4 V and 1.65 V, where the pedestal is only 2 to 4 uV.

The droop (``luabias sim droop --limits signoff/demux8.limits.toml --corners tt,ss_hot,ff_cold``) is 420, 671383 and 617 uV/s at tt, ss_hot and ff_cold. At ss_hot the held node rises by 0.67 V/s whether the bus is above or below it, so the leak is not through the switch. About 10 pA flows into the hold node, probably from the junctions of the PMOS diffusions to their n-well at VDD, which is about 86 uV over a refresh interval of 128 us. The droop row is a stretch row without a limit, but the figure matters for the refresh at 125 °C.

Layout
------

``luabias layout demux8`` draws the cell from its netlist with the kit's PCells. The eight channels sit side by side in one row, each in a cell about 146 um wide. A channel holds a row of NMOS devices inside its own p-tap ring on VSS, a row of PMOS devices inside its own n-tap ring on VDD, and its two hold plates beside each other above them. Each transistor row holds the inverter, the buffer and the switch with its dummy next to it. The channel's nets run to a Metal4 spine at its right, and VDD, VSS and BUS join the channels on Metal3 rails below them. Every port is labelled on Metal4 in the top cell. In the routing channel of each row, the hold net and BUS each lie between supply tracks, one of them a shield track with no pins. The first layout ran them side by side over about 140 um, which coupled S3 to BUS by 56 fF and G to H by 57 fF and raised the extracted pedestal to 117.5 uV at ff_cold. The reordered tracks couple S3 to BUS by 0.69 fF.

``luabias check demux8`` traces the wiring from the port labels. Every channel must have an NMOS and a PMOS dummy with source and drain on its hold node, gated by the other switch's gate net and half the switch's width to within 5 nm, and each row of devices must sit in a closed ring of the right tap type that encloses no other row. tests/test_check_demux8.py holds dummies 10 nm too wide and too narrow, a dummy on the switch's own gate, a missing dummy, and a deleted ring with an outer ring around the whole cell, each of which fails.

Sign-off
--------

``signoff run signoff/demux8.toml`` runs DRC, LVS and extraction on demux8, the pedestal bench on the extracted netlist at the three corners and over 40 mismatch samples at tt, the droop bench, and the planted fault dummies_removed, which takes the dummies out of the template and draws the layout again.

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
     - 3990 fF
   * - pedestal at tt, ss_hot, ff_cold
     - at most 100 uV
     - 31.4, 21.9 and 37.0 uV
   * - pedestal over 40 samples at tt
     - at most 100 uV
     - 27.9 to 35.8 uV
   * - droop at tt, ss_hot
     - stretch, no limit
     - 689.5 and 6.42e5 uV/s
   * - pedestal with the dummies removed
     - must fail
     - 150.4 to 196.1 uV

The layout adds about 23 uV to the schematic's pedestal at tt, mostly through the remaining 0.69 fF from S3 to BUS. The transistor rows start at the left of their channel, so their tracks run about 140 um to the spine; rows placed next to the spine would shorten them.
