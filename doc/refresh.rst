Refresh
=======

The DAC refreshes the hold capacitors of demux8 in order of voltage, as in the reference paper (section II-B). The top cell ``bias_dac`` holds clockgen and the integrator, with OUT on the bus of demux8. ``luabias size`` writes its netlist from templates/bias_dac.spice.j2, and tests/test_bias_dac.py holds every pin of the three instances on the net of its own port name, except OUT, which is BUS.

.. list-table:: Ports of bias_dac
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS, VREF, VCM
     - as on the integrator
   * - CLK, RST, UP, B0 to B3
     - as on clockgen
   * - S0 to S7, H0 to H7
     - as on demux8
   * - BUS
     - the DAC output and the demultiplexer's bus

Schedule
--------

luabias/refresh.py makes the cycles that the DAC runs. The ramp reaches a level with the largest codes first (15, then the rest), and the channel joins for one whole cycle at code 0 while the DAC sits on its level. Sorted refresh visits the channels in order of level, and channels on one level join together. Unsorted refresh visits them in index order and steps up or down between them. Every join is held to the joining limit: n channels that sit dV from the bus move it by n C_H dV / (C_P + n C_H), which must stay under 0.25 V. On the 150 pF bus that allows eight channels less than 0.585 V away, or one channel from anywhere in the range. The first write joins every channel under RST and releases each one as the ramp passes its level.

The charge that the DAC delivers to channel N follows equations (2) and (3) of the reference paper, with the minimum charge (V_H,N - V_L,N) C_H and the bus term (V_H,N - V_H,N-1) C_P. Rising terms are drawn from VDD and falling ones returned to VSS. The refresh bench, which compares these charges with the measured supply charge, is not built yet (signoff/pending).

Charge
------

.. list-table:: Eight targets from 1.5 V with a sigma of 50 mV, held 100 uV low, on the 150 pF bus from 1.5 V (``luabias refresh``)
   :header-rows: 1

   * - order
     - cycles
     - from VDD, pC
     - to VSS, pC
     - total, pC
   * - sorted
     - 179
     - 21.25
     - 6.99
     - 28.24
   * - unsorted
     - 480
     - 40.03
     - 38.83
     - 78.86

The first write of the same targets from VCM takes 1075 cycles. With a bus of K times 15 fF, as in the reference paper, the unsorted charge grows as K squared and the sorted one about as K.

.. list-table:: Scaling with the number of channels (``luabias refresh``)
   :header-rows: 1

   * - K
     - C_P, pF
     - sorted, pC
     - unsorted, pC
     - unsorted over sorted
   * - 8
     - 0.12
     - 0.034
     - 0.074
     - 2.2
   * - 100
     - 1.5
     - 0.855
     - 9.62
     - 11.3
   * - 1000
     - 15
     - 9.17
     - 840
     - 91.5
   * - 10000
     - 150
     - 97.9
     - 86000
     - 878

The reference paper gives about 1000 times less charge sorted at K = 10,000. tests/test_refresh.py holds the slope of both curves between K = 100, 1000 and 10,000, and the two-channel case against a hand calculation.
