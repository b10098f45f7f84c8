luabias reference manual
========================

luabias sizes, draws and signs off an integrator-based switched-capacitor bias DAC in IHP SG13G2. The DAC ramps in steps under 100 uV and refreshes 14 pF hold capacitors through an 8-channel sample-and-hold demultiplexer, for a lab that biases many gate electrodes of a quantum device from one DAC. The circuit follows "Cryo-CMOS Integrator-Based DAC for Scalable Biasing of Semiconductor Qubits" (Enthoven et al., sections II and III). Every device is a 3.3 V sg13_hv MOS, a cap_cmim or an rppd resistor, and every figure is simulated inside the kit's model range of -40 to 125 °C, so no cryogenic figure is claimed.

.. toctree::
   :maxdepth: 1

   amplifier
   integrator
   demux8
   refresh
   design_review

Integrator
----------

The integrator is a single-ended, non-inverting switched-capacitor integrator with bottom-plate sampling. In phase 1 the driven plates of the selected branches are connected to VREF and their top plates to VCM. In phase 2 the driven plates return to VCM and the top plates are connected to the summing node SUM. Each cycle moves Cin (VREF - VCM) onto the feedback capacitor Cf, so OUT moves by one step of Cin (VREF - VCM) / Cf. The code B[3:0] selects Cin from 1 to 15 unit capacitors Cu, and with UP low the driven-plate phases are swapped and OUT steps down.

The code B and the direction UP are captured when the late phase 2 falls, about 10 to 20 ns after CLK rises, and reach the switch gating only after the early phase 2 has opened the top-plate switches to SUM and before phase 1 starts. A downward stop or a reversal of UP therefore never pulls back a packet that is still connected to SUM. B0 to B3, UP and RST must not change from the rising edge of CLK until that capture; changing them on the falling edge of CLK meets this.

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

Cf is five plates of 65.86 um square (4338 um2 each). The Cu step in this table is the capacitor ratio alone. The switch charge (channel charge plus overlap charge at the corner's supply) of one top-plate switch is larger than the unit's own charge Cu Vstep, so the two equal top-plate switches must cancel well. How well they cancel is not estimated here. The integrator's step bench measures what is left of it, -1.3 uV a cycle at code 1 and tt (73.72 uV against the 75.00 uV ratio; reference manual, Integrator).

Layout of cdac
--------------

``luabias layout cdac`` draws the kit's cmim and nmosHV PCells into a device library through KLayout and places and routes them with gdstk. The 35 units sit on a pitch of 7.76 um. Each top plate leaves on its own Metal4 wire in the channel to the right of its column and runs up to its switch pair in the row above the array, inside its own p-tap guard ring. The bottom plates leave on Metal5 on the left of each column and run down to one rail per branch, which feeds the driven-plate switches in the row below the array, inside a second guard ring. Every channel holds two Metal4 shields tied to VCM, one along the plate edge and one between the top-plate and bottom-plate wires. The dummies have both plates joined and tied to VCM.

The TS gate rails mirror the TC rails about the drains of the switch pairs, and each top-plate wire runs on past its drain by as far as it came up from the array. Every top-plate wire therefore crosses the TS rails as it crosses the TC rails. A difference between the two couplings adds the same charge to every packet in both directions, because the gate swings between the phases whatever the direction, so the extracted cell stepped up by more than it stepped down. The first layout ran the top-plate wires across the four TC rails below the pairs and never near the TS rails above them, with 2.52 fF from the top nodes to the TC lines against 0.37 fF to the TS lines. The top-plate wires also ran beside the bottom-plate wires of the same channel, with 5.2 fF of uneven coupling to the driven plates, which raised the code 15 step by 6.5 %. The shields and the mirrored rails cost one micron of pitch (2653 um2 before, 3520 um2 now).

.. list-table:: cdac layout (``signoff run signoff/integrator.toml``, and ``signoff extract signoff/integrator.toml cdac`` for the couplings)
   :header-rows: 1

   * - figure
     - first layout
     - now
   * - area
     - 2653 um2 (48.5 um x 54.8 um)
     - 3520 um2 (54.5 um x 64.6 um)
   * - devices matched in LVS
     - 95 (35 cap_cmim, 60 sg13_hv_nmos)
     - 95
   * - extracted wiring capacitance
     - 290 fF
     - 377 fF
   * - top nodes to TC lines, to TS lines (sum over the units)
     - 2.52 fF, 0.37 fF
     - 2.48 fF, 2.41 fF
   * - top node T1 to TC0, to TS0
     - 0.108 fF, 0.024 fF
     - 0.108 fF, 0.107 fF
   * - largest coupling of a top node to another branch's driven plate
     - 0.23 fF (D3 to T5)
     - 0.05 fF (D3 to T4)

Each top-plate wire still couples to the driven plate of its own branch, by 0.41 fF for the unit of B0 and by 0.41 fF to 0.47 fF for the units of B3. That coupling adds to Cin. Neighbouring top-plate wires couple by up to 5.5 fF (T5 to T8). Both nodes sit at VCM or at SUM, which are a few millivolts apart, so this coupling adds to the parasitic capacitance of T rather than moving charge.

The bench ``cdac_step`` runs the extracted cdac at the three corners with bench elements around it: an ideal Cf of 32.58 pF, an amplifier idealised as a VCVS of gain 1e3 and ideal gate drives with 1 ns edges. It prints the up and down steps at codes 1 and 15 over three cycles each and the code-0 drift, and its project rows in signoff/integrator.toml hold the down/up ratio at code 1 within 0.99 to 1.01 and the code 15 steps within 0.98 to 1.02 of 15 times code 1, with a goal on the drift of under 1 % of the code 1 step.

.. list-table:: cdac_step on the extracted cdac (``signoff sim signoff/integrator.toml cdac_step``)
   :header-rows: 1

   * - figure
     - limit
     - first layout, tt / ss_hot / ff_cold
     - now, tt / ss_hot / ff_cold
   * - code 1 up, uV
     -
     - 82.81 / 90.39 / 75.23
     - 78.06 / 85.34 / 70.94
   * - down_up_ratio
     - 0.99 to 1.01
     - 0.8845 / 0.8843 / 0.8850
     - 0.9987 / 0.9959 / 0.9988
   * - ratio15_up
     - 0.98 to 1.02
     - 1.0651 / 1.0598 / 1.0677
     - 1.0075 / 1.0051 / 1.0070
   * - ratio15_down
     - 0.98 to 1.02
     - 0.9992 / 0.9976 / 1.0019
     - 1.0026 / 1.0023 / 1.0020
   * - drift_pct
     - goal under 1
     - 0.002 / 0.13 / 0.000
     - 0.002 / 0.14 / 0.000

The schematic cdac on the same bench (``--schematic``) gives a down/up ratio of 0.9965 to 0.9992 and code 15 ratios within 0.2 % of 1. In runs of the same bench whose decks are not kept in the repository, adding the first layout's extracted couplings from the top nodes to the TC and TS lines to the schematic alone gave a down/up ratio of 0.892, and adding only the couplings from the top nodes to the driven plates gave code 15 ratios of 1.038 and 1.036, so the two couplings account for both errors.

Layout checks
-------------

``luabias check cdac`` reads the built GDS and traces each unit's plates through the wiring, from poly and contacts up to TopMetal1. An active unit belongs to the branch whose DR and DC switches its driven plate reaches, and its top plate must reach the TC and TS switches of the same branch. A dummy has both plates on VCM. The cell names play no part. The check then fails when a branch's centroid is off the array centre, when the dummy ring is incomplete, or when a switch group has no closed guard ring of the right tap type of its own, that is one that encloses no other switch group and no unit capacitor. ``luabias layout cdac`` runs the same checks after drawing.

Sign-off
--------

``signoff run signoff/integrator.toml`` runs the kit's DRC, Magic extraction with Netgen LVS, and parasitic extraction on every cell built so far, and plants the project's layout faults in a copy of the build. Only a last line of ``SIGNOFF PASS`` means signed off. What is not met or not built yet stands in signoff/pending, a row each.
