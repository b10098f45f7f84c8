* integrator: cdac, amplifier and bias, Cf, reset switch and clock generator
* written by {{ generator }} from templates/integrator.spice.j2

.subckt integrator VDD VSS VREF VCM CLK RST UP B0 B1 B2 B3 OUT

* control: phases, code and direction flops, switch gating, reset
XCTL VDD VSS CLK RST UP B0 B1 B2 B3{% for branch in range(4) %} DR{{ branch }} DC{{ branch }} TC{{ branch }} TS{{ branch }}{% endfor %} RSW clockgen

* input capacitor array onto SUM
XCDAC VREF VCM SUM VSS{% for branch in range(4) %} DR{{ branch }} DC{{ branch }} TC{{ branch }} TS{{ branch }}{% endfor %} cdac

* amplifier: VCM on the non-inverting input, SUM on the inverting one
XBIAS VDD VSS PB NB bias
{% if input_offset_mv is defined -%}
* offset study only: an ideal source in series with the non-inverting input
VOS VCM_OFFSET VCM {{ input_offset_mv }}m
XOTA VDD VSS VCM_OFFSET SUM OUT PB NB ota
{% else -%}
XOTA VDD VSS VCM SUM OUT PB NB ota
{% endif %}
* Cf in plates, top plates on SUM
{% for plate in range(cf.plates) -%}
XCF{{ plate + 1 }} SUM OUT cap_cmim w={{ cf.w_um }}u l={{ cf.l_um }}u
{% endfor %}
* reset switch across Cf
XMRST OUT RSW SUM VSS sg13_hv_nmos w={{ reset.w_um }}u l={{ reset.l_um }}u ng=1
.ends integrator
