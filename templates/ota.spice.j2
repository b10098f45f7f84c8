* ota: two-stage amplifier of the integrator, PMOS input pair, class-AB output
* written by {{ generator }} from templates/ota.spice.j2
{% macro mos(name, drain, gate, source, bulk, device) -%}
{% for index in range(device.series) -%}
{% set top = drain if index == 0 else name ~ '_' ~ index -%}
{% set bottom = source if index == device.series - 1 else name ~ '_' ~ (index + 1) -%}
X{{ name }}{{ '_' ~ index if device.series > 1 }} {{ top }} {{ gate }} {{ bottom }} {{ bulk }} sg13_hv_{{ device.kind }} w={{ device.w_total_um }}u l={{ device.l_um }}u ng={{ device.fingers }}
{% endfor -%}
{%- endmacro %}

.subckt ota VDD VSS INP INN OUT PB NB

* input pair in its own n-well, tied to TAIL; INN drives the diode side
{{ mos('MTAIL', 'TAIL', 'PB', 'VDD', 'VDD', tail) -}}
{% for half in pair_halves -%}
{{ mos('MIN1' ~ half, 'D1', 'INN', 'TAIL', 'TAIL', pair) -}}
{{ mos('MIN2' ~ half, 'X', 'INP', 'TAIL', 'TAIL', pair) -}}
{% endfor -%}
{{ mos('MLOAD1', 'D1', 'D1', 'VSS', 'VSS', load) -}}
{{ mos('MLOAD2', 'X', 'D1', 'VSS', 'VSS', load) }}
* output stage
{{ mos('MOUTN', 'OUT', 'X', 'VSS', 'VSS', out_n) -}}
{{ mos('MOUTP', 'OUT', 'Y', 'VDD', 'VDD', out_p) }}
* floating class-AB control between Y and X
{{ mos('MFLOATN', 'Y', 'NC', 'X', 'VSS', float_n) -}}
{{ mos('MFLOATP', 'X', 'PC', 'Y', 'VDD', float_p) -}}
{{ mos('MSOURCE', 'Y', 'PB', 'VDD', 'VDD', unit_p) -}}
{{ mos('MSINK', 'X', 'NB', 'VSS', 'VSS', unit_n) }}
* replica stacks that set NC and PC
{{ mos('MREPSRC', 'NC', 'PB', 'VDD', 'VDD', replica_unit_p) -}}
{{ mos('MREPFN', 'NC', 'NC', 'NR', 'VSS', replica_float_n) -}}
{{ mos('MREPON', 'NR', 'NR', 'VSS', 'VSS', replica_out_n) -}}
{{ mos('MREPSNK', 'PC', 'NB', 'VSS', 'VSS', replica_unit_n) -}}
{{ mos('MREPFP', 'PC', 'PC', 'PR', 'VDD', replica_float_p) -}}
{{ mos('MREPOP', 'PR', 'PR', 'VDD', 'VDD', replica_out_p) }}
* compensation: Cm as two plates in series with Rz
{% for segment in range(rz.segments) -%}
{% set left = 'OUT' if segment == 0 else 'RZ_' ~ segment -%}
{% set right = 'RZ' if segment == rz.segments - 1 else 'RZ_' ~ (segment + 1) -%}
XRZ{{ '_' ~ segment if rz.segments > 1 }} {{ left }} {{ right }} VSS rppd w={{ rz.w_um }}u l={{ rz.l_um }}u b=0
{% endfor -%}
{% for plate in range(cm.plates) -%}
XCM{{ plate + 1 }} X RZ cap_cmim w={{ cm.w_um }}u l={{ cm.l_um }}u
{% endfor -%}
.ends ota
