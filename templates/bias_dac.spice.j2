* bias_dac: clockgen and integrator with the DAC output on the bus of demux8
* written by {{ generator }} from templates/bias_dac.spice.j2
.subckt bias_dac VDD VSS VREF VCM CLK RST UP B0 B1 B2 B3{% for k in range(8) %} S{{ k }}{% endfor %}{% for k in range(8) %} H{{ k }}{% endfor %} BUS
XCLOCKGEN VDD VSS CLK RST UP B0 B1 B2 B3 P1 P2 P1E P2E SEL0 SEL1 SEL2 SEL3 UPQ RSW clockgen
XINTEGRATOR VDD VSS VREF VCM P1 P2 P1E P2E SEL0 SEL1 SEL2 SEL3 UPQ RSW BUS integrator
XDEMUX8 VDD VSS BUS{% for k in range(8) %} S{{ k }}{% endfor %}{% for k in range(8) %} H{{ k }}{% endfor %} demux8
.ends bias_dac
