* integrator: cdac, amplifier and bias, Cf, reset switch and the gate drivers of every switch
* written by {{ generator }} from templates/integrator.spice.j2
{% set logic = {'wn': 0.6, 'ln': 0.6, 'wp': 1.2, 'lp': 0.5} -%}
{% macro nmos(name, drain, gate, source, size, fingers=1) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} VSS sg13_hv_nmos w={{ '%g' % (size.wn * fingers) }}u l={{ size.ln }}u ng={{ fingers }}
{% endmacro -%}
{% macro pmos(name, drain, gate, source, size, fingers=1) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} VDD sg13_hv_pmos w={{ '%g' % (size.wp * fingers) }}u l={{ size.lp }}u ng={{ fingers }}
{% endmacro -%}
{% macro inv(name, a, y, size=logic, fingers=1) -%}
{{ nmos('MN' ~ name, y, a, 'VSS', size, fingers) }}{{ pmos('MP' ~ name, y, a, 'VDD', size, fingers) }}
{%- endmacro -%}
{% macro nand(name, a, b, y, size=logic) -%}
{{ nmos('MN' ~ name ~ '_A', y, a, name ~ '_N', size) }}{{ nmos('MN' ~ name ~ '_B', name ~ '_N', b, 'VSS', size) -}}
{{ pmos('MP' ~ name ~ '_A', y, a, 'VDD', size) }}{{ pmos('MP' ~ name ~ '_B', y, b, 'VDD', size) }}
{%- endmacro -%}
{% macro nor(name, a, b, y, size=logic) -%}
{{ nmos('MN' ~ name ~ '_A', y, a, 'VSS', size) }}{{ nmos('MN' ~ name ~ '_B', y, b, 'VSS', size) -}}
{{ pmos('MP' ~ name ~ '_A', y, a, name ~ '_P', size) }}{{ pmos('MP' ~ name ~ '_B', name ~ '_P', b, 'VDD', size) }}
{%- endmacro -%}
{% macro aoi(name, a1, a2, b1, b2, y, size=logic) -%}
{{ nmos('MN' ~ name ~ '_A1', y, a1, name ~ '_NA', size) }}{{ nmos('MN' ~ name ~ '_A2', name ~ '_NA', a2, 'VSS', size) -}}
{{ nmos('MN' ~ name ~ '_B1', y, b1, name ~ '_NB', size) }}{{ nmos('MN' ~ name ~ '_B2', name ~ '_NB', b2, 'VSS', size) -}}
{{ pmos('MP' ~ name ~ '_A1', name ~ '_P', a1, 'VDD', size) }}{{ pmos('MP' ~ name ~ '_A2', name ~ '_P', a2, 'VDD', size) -}}
{{ pmos('MP' ~ name ~ '_B1', y, b1, name ~ '_P', size) }}{{ pmos('MP' ~ name ~ '_B2', y, b2, name ~ '_P', size) }}
{%- endmacro -%}
{% macro clocked(name, a, y, on_high, on_low) -%}
{{ nmos('MN' ~ name ~ '_C', y, on_high, name ~ '_N', logic) }}{{ nmos('MN' ~ name ~ '_D', name ~ '_N', a, 'VSS', logic) -}}
{{ pmos('MP' ~ name ~ '_C', y, on_low, name ~ '_P', logic) }}{{ pmos('MP' ~ name ~ '_D', name ~ '_P', a, 'VDD', logic) }}
{%- endmacro -%}
{% macro buffer(name, a, y, units) -%}
{% set taper = 2 if units > 2 else 1 -%}
{{ inv(name ~ '_B', a, name ~ '_BN', logic, taper) -}}
{{ inv(name ~ '_D', name ~ '_BN', y, logic, units) }}
{%- endmacro %}
.subckt integrator VDD VSS VREF VCM P1 P2 P1E P2E SEL0 SEL1 SEL2 SEL3 UPQ RSW OUT

* phase inputs, each redrawn by a chain of inverters so that the switch edges do not follow the input edges;
* the chains of the early and the late phases are equally deep up to the switch gates
{% for phase in ('P1E', 'P2E') -%}
{{ inv(phase ~ '_I1', phase, phase ~ '_I1') -}}
{{ inv(phase ~ '_I2', phase ~ '_I1', phase ~ '_I2') -}}
{{ inv(phase ~ '_N', phase ~ '_I2', phase ~ '_N') -}}
{% endfor -%}
{% for phase in ('P1', 'P2') -%}
{{ inv(phase ~ '_I1', phase, phase ~ '_I1') -}}
{{ inv(phase ~ '_I2', phase ~ '_I1', phase ~ '_I2') -}}
{% endfor -%}
* code and direction latches, open while the early phase 1 is high and cleared by RSW; a branch selected in the gap before
* phase 1 would otherwise open its top-plate and driven-plate switches together, and the charge they leave
* on the floating plates pulls the top plate below VSS, where the switch to SUM conducts
{% for name in ('UPQ', 'SEL0', 'SEL1', 'SEL2', 'SEL3') -%}
{{ clocked(name ~ '_LI', name, name ~ '_LN', 'P1E_I2', 'P1E_N') -}}
{{ nor(name ~ '_D', name ~ '_LN', 'RSW_G', name ~ '_D') -}}
{{ clocked(name ~ '_LF', name ~ '_D', name ~ '_LN', 'P1E_N', 'P1E_I2') -}}
{{ inv(name ~ '_N', name ~ '_D', name ~ '_N') -}}
{% endfor %}
* driven-plate phases: DRIVE follows phase 1 stepping up and phase 2 stepping down
{{ aoi('DRIVE', 'UPQ_D', 'P1_I2', 'UPQ_N', 'P2_I2', 'DRIVE_N') -}}
{{ aoi('CLEAR', 'UPQ_D', 'P2_I2', 'UPQ_N', 'P1_I2', 'CLEAR_N') }}
{% for branch in range(4) -%}
{% set units = 2 ** branch -%}
* branch {{ branch }} switch drivers, each a gate and equal buffers with one finger a unit
{{ nand('TC' ~ branch ~ '_G', 'SEL' ~ branch ~ '_D', 'P1E_N', 'TC' ~ branch ~ '_G') -}}
{{ buffer('TC' ~ branch, 'TC' ~ branch ~ '_G', 'TC' ~ branch, units) -}}
{{ nor('TS' ~ branch ~ '_G', 'SEL' ~ branch ~ '_N', 'P2E_N', 'TS' ~ branch ~ '_G') -}}
{{ buffer('TS' ~ branch, 'TS' ~ branch ~ '_G', 'TS' ~ branch, units) -}}
{{ nor('DR' ~ branch ~ '_G', 'SEL' ~ branch ~ '_N', 'DRIVE_N', 'DR' ~ branch ~ '_G') -}}
{{ buffer('DR' ~ branch, 'DR' ~ branch ~ '_G', 'DR' ~ branch, units) -}}
{{ nand('DC' ~ branch ~ '_G', 'SEL' ~ branch ~ '_D', 'CLEAR_N', 'DC' ~ branch ~ '_G') -}}
{{ buffer('DC' ~ branch, 'DC' ~ branch ~ '_G', 'DC' ~ branch, units) }}
{% endfor -%}
* reset switch driver
{{ inv('RSW_N', 'RSW', 'RSW_N') -}}
{{ inv('RSW_G', 'RSW_N', 'RSW_G') }}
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
XMRST OUT RSW_G SUM VSS sg13_hv_nmos w={{ reset.w_um }}u l={{ reset.l_um }}u ng=1
.ends integrator
