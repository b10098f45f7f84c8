luabias reference manual
========================

luabias sizes, draws and signs off an integrator-based switched-capacitor bias DAC in IHP SG13G2. The DAC ramps in steps under 100 uV and refreshes 14 pF hold capacitors through an 8-channel sample-and-hold demultiplexer, for a lab that biases many gate electrodes of a quantum device from one DAC. The circuit follows "Cryo-CMOS Integrator-Based DAC for Scalable Biasing of Semiconductor Qubits" (Enthoven et al., sections II and III). Every device is a 3.3 V sg13_hv MOS, a cap_cmim or an rppd resistor, and every figure is simulated inside the kit's model range of -40 to 125 °C, so no cryogenic figure is claimed.

.. toctree::
   :maxdepth: 1

   amplifier
   integrator
   design_review

Integrator
----------

The integrator is a single-ended, non-inverting switched-capacitor integrator with bottom-plate sampling. In phase 1 the driven plates of the selected branches are connected to VREF and their top plates to VCM. In phase 2 the driven plates return to VCM and the top plates are connected to the summing node SUM. Each cycle moves Cin (VREF - VCM) onto the feedback capacitor Cf, so OUT moves by one step of Cin (VREF - VCM) / Cf. The code B[3:0] selects Cin from 1 to 15 unit capacitors Cu, and with UP low the driven-plate phases are swapped and OUT steps down.

The code B and the direction UP are captured on the rising edge of CLK, but reach the switch gating only after the early phase 2 has opened the top-plate switches to SUM and before phase 1 starts. A downward stop or a reversal of UP therefore never pulls back a packet that is still connected to SUM.

The amplifier offset Vos adds to the step in both directions with the same sign, so an up step is Cu (Vstep + Vos) / Cf and a down step Cu (Vstep - Vos) / Cf. The step bench prints their ratio over the mismatch samples, and a refresh that steps up and down counts each direction with its own measured step size, starting every unsorted pass from reset.

Input capacitor array (cdac)
----------------------------

cdac holds the 15 active unit capacitors of the binary array (1, 2, 4 and 8 units for B0 to B3), a ring of 20 dummy units, one pair of top-plate switches for each unit and a pair of driven-plate switches for each branch. Every switch is an sg13_hv_nmos with a gate length of 0.6 um, the shortest that the kit rates for a gate that swings the full 3.3 V supply.

.. list-table:: Ports of cdac
   :header-rows: 1

   * - port
     - function
   * - VREF
     - step reference (VCM + Vstep), driven plates in the charging phase
   * - VCM
     - common-mode level, top plates in phase 1, driven plates at rest, both plates of every dummy
   * - SUM
     - the integrator's summing node, top plates in phase 2
   * - VSS
     - substrate and switch bodies
   * - DR0 to DR3
     - high connects the driven plates of branch 0 to 3 to VREF
   * - DC0 to DC3
     - high connects the driven plates of branch 0 to 3 to VCM
   * - TC0 to TC3
     - high connects the top plates of branch 0 to 3 to VCM
   * - TS0 to TS3
     - high connects the top plates of branch 0 to 3 to SUM

Each unit has its own top node T1 to T15 and its own pair of top-plate switches (T to VCM, T to SUM), drawn equal so that their channel charge and clock feedthrough cancel to first order. A branch that is not selected keeps both its plates at VCM, so the charge that the amplifier offset and the switches leave on SUM scales with the code and becomes a common gain error of the step rather than an error of the ratio between codes.

Each MIM device has its Metal5 bottom plate, which carries the larger parasitic to the substrate, on the driven side. T and SUM see only top plates.

The 15 active units sit in a 3 x 5 block inside the dummy ring (5 x 7 in all), with the unit of B0 at the centre and B1, B2 and B3 in point-symmetric pairs around it, so every branch has its centroid at the array centre. The switches are placed in groups, each inside a closed p-tap guard ring tied to VSS.

Refresh
-------

The DAC refreshes the hold capacitors in order of voltage. At power-up every channel joins while RST holds OUT at VCM, and each is released when the ramp reaches its code. After a change of targets, only the changed channels join, one in each cycle at its new code, so the unchanged electrodes keep their voltages.

Sizing
------

``luabias size spec/bias_dac.toml`` reads the design inputs, takes the corners from signoff/integrator.limits.toml and measures every capacitor and switch figure with ngspice at each corner. Any cap_cmim plate larger than 5600 um2 is refused, below the kit's limit of 5625 um2 for one MIM device, so Cf and every large capacitor is built from several plates in parallel.

The unit capacitor is sized from its mismatch. The kit's MIM mismatch model gives a sigma of 1 % um divided by the square root of the plate area, so Cu is a 2.5 um square (6.25 um2), the smallest on the 0.01 um grid that meets the 0.4 % sigma target of the design inputs. Cf is then chosen for a Cu step of 75 uV at the typical corner, and the step at the other corners follows from the capacitances that ngspice reads there. The switches settle in far less than their window, so they stay at the smallest rated size (W = L = 0.6 um), and every driven-plate switch is repeated once for each unit of its branch so that all branches settle alike.

.. list-table:: Sizing at the corners (``luabias size spec/bias_dac.toml``)
   :header-rows: 1

   * - corner
     - Cu (fF)
     - Cf (pF)
     - Cu step (uV)
     - top-plate switch Ron (kOhm)
     - switch charge (fC)
     - one unit's charge (fC)
   * - tt
     - 9.78
     - 32.58
     - 75.00
     - 3.82
     - 4.33
     - 2.44
   * - ss_hot
     - 10.72
     - 35.85
     - 74.73
     - 6.44
     - 3.61
     - 2.68
   * - ff_cold
     - 8.84
     - 29.32
     - 75.33
     - 2.64
     - 4.57
     - 2.21

Cf is five plates of 65.86 um square (4338 um2 each). The Cu step in this table is the capacitor ratio alone. The switch charge (channel charge plus overlap charge at the corner's supply) of one top-plate switch is larger than the unit's own charge Cu Vstep, so the two equal top-plate switches must cancel well. How well they cancel is not estimated here. The integrator's step bench measures what is left of it, 1.9 uV a cycle at code 1 and tt (76.91 uV against the 75.00 uV ratio; reference manual, Integrator).

Layout of cdac
--------------

``luabias layout cdac`` draws the kit's cmim and nmosHV PCells into a device library through KLayout and places and routes them with gdstk. The 35 units sit on a pitch of 6.76 um. Each top plate leaves on its own Metal4 wire in the gap to the right of its column and runs up to its switch pair in the row above the array, inside its own p-tap guard ring. The bottom plates leave on Metal5 on the left of each column and run down to one rail per branch, which feeds the driven-plate switches in the row below the array, inside a second guard ring. Top-plate and bottom-plate wires never share a gap. The dummies have both plates joined and tied to VCM.

.. list-table:: cdac layout (``signoff run signoff/integrator.toml``)
   :header-rows: 1

   * - figure
     - value
   * - area
     - 2653 um2 (48.5 um x 54.8 um)
   * - devices matched in LVS
     - 95 (35 cap_cmim, 60 sg13_hv_nmos)
   * - extracted wiring capacitance
     - 290 fF

Neighbouring top-plate wires in one gap couple by up to 4.7 fF (T11 to T6 and T10 to T3). Both nodes sit at VCM or at SUM, which are a few millivolts apart, so this coupling adds to the parasitic capacitance of T rather than moving charge. The largest coupling from a driven plate to another branch's top plate is 0.23 fF (D3 to T5), about 2 % of a unit, and it acts only while both branches are selected. Each top-plate wire also couples to the driven plate of its own branch, by 0.41 fF for the unit of B0 and by 0.47 fF to 0.87 fF for the units of B3. That coupling adds to Cin, and in the extracted netlist it raises branch 3's capacitance against eight times branch 0's by 2.2 % (branch 2 by 0.9 %). The ratio rows allow 10 %, and the step bench will measure the ratios after extraction.

Layout checks
-------------

``luabias check cdac`` reads the built GDS and traces each unit's plates through the wiring, from poly and contacts up to TopMetal1. An active unit belongs to the branch whose DR and DC switches its driven plate reaches, and its top plate must reach the TC and TS switches of the same branch. A dummy has both plates on VCM. The cell names play no part. The check then fails when a branch's centroid is off the array centre, when the dummy ring is incomplete, or when a switch group has no closed guard ring of the right tap type of its own, that is one that encloses no other switch group and no unit capacitor. ``luabias layout cdac`` runs the same checks after drawing.

Sign-off
--------

``signoff run signoff/integrator.toml`` runs the kit's DRC, Magic extraction with Netgen LVS, and parasitic extraction on every cell built so far, and plants the project's layout faults in a copy of the build. Only a last line of ``SIGNOFF PASS`` means signed off. What is not met or not built yet stands in signoff/pending, a row each.
