* bias: constant-gm reference of the amplifier, with its start-up branch
* written by {{ generator }} from templates/bias.spice.j2
{% macro mos(name, drain, gate, source, bulk, device) -%}
{% for index in range(device.series) -%}
{% set top = drain if index == 0 else name ~ '_' ~ index -%}
{% set bottom = source if index == device.series - 1 else name ~ '_' ~ (index + 1) -%}
X{{ name }}{{ '_' ~ index if device.series > 1 }} {{ top }} {{ gate }} {{ bottom }} {{ bulk }} sg13_hv_{{ device.kind }} w={{ device.w_total_um }}u l={{ device.l_um }}u ng={{ device.fingers }}
{% endfor -%}
{%- endmacro %}

.subckt bias VDD VSS PB NB

* core: NMOS pair of ratio K with the rppd resistor, PMOS mirror
{{ mos('MCORE1', 'NB', 'NB', 'VSS', 'VSS', core_n) -}}
{{ mos('MCORE2', 'PB', 'NB', 'RS', 'VSS', core_k) -}}
{{ mos('MCORE3', 'PB', 'PB', 'VDD', 'VDD', core_p) -}}
{{ mos('MCORE4', 'NB', 'PB', 'VDD', 'VDD', core_p) -}}
{% for segment in range(resistor.segments) -%}
{% set left = 'RS' if segment == 0 else 'RS_' ~ segment -%}
{% set right = 'VSS' if segment == resistor.segments - 1 else 'RS_' ~ (segment + 1) -%}
XRCORE{{ '_' ~ segment if resistor.segments > 1 }} {{ left }} {{ right }} VSS rppd w={{ resistor.w_um }}u l={{ resistor.l_um }}u b=0
{% endfor %}
* start-up: ST stays high until NB draws current, and pulls PB low meanwhile
{{ mos('MSTART', 'PB', 'ST', 'VSS', 'VSS', start) -}}
{{ mos('MPULL', 'ST', 'VSS', 'VDD', 'VDD', pull) -}}
{{ mos('MSENSE', 'ST', 'NB', 'VSS', 'VSS', sense) -}}
.ends bias
