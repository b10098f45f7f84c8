luabias reference manual
========================

luabias sizes, draws and signs off an integrator-based switched-capacitor bias DAC in IHP SG13G2. The DAC ramps in steps under 100 uV and refreshes 14 pF hold capacitors through an 8-channel sample-and-hold demultiplexer, for a lab that biases many gate electrodes of a quantum device from one DAC. The circuit follows "Cryo-CMOS Integrator-Based DAC for Scalable Biasing of Semiconductor Qubits" (Enthoven et al., sections II and III). Every device is a 3.3 V sg13_hv MOS, a cap_cmim or an rppd resistor, and every figure is simulated inside the kit's model range of -40 to 125 °C, so no cryogenic figure is claimed.

.. toctree::
   :maxdepth: 1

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

Layout checks
-------------

``luabias check cdac`` reads the built GDS and fails when a branch's centroid is off the array centre, when the dummy ring is incomplete, or when a switch group is not enclosed by a closed guard ring of the right tap type. ``luabias layout cdac`` runs the same checks after drawing.

Sign-off
--------

``signoff run signoff/integrator.toml`` runs the kit's DRC, Magic extraction with Netgen LVS, and parasitic extraction on every cell built so far, and plants the project's layout faults in a copy of the build. Only a last line of ``SIGNOFF PASS`` means signed off. What is not met or not built yet stands in signoff/pending, a row each.
