* demux8: eight transmission gates from BUS onto hold capacitors, with half-size dummies on the hold side
* written by {{ generator }} from templates/demux8.spice.j2
{% set device = demux8.devices -%}
{% set plate = demux8.plate -%}
{% macro mos(name, drain, gate, source, body, kind, shape) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_hv_{{ kind }} w={{ shape.w_um }}u l={{ shape.l_um }}u ng={{ shape.fingers }}
{%- endmacro -%}
.subckt demux8 VDD VSS BUS{% for k in range(8) %} S{{ k }}{% endfor %}{% for k in range(8) %} H{{ k }}{% endfor %}
{% for k in range(8) %}
* channel {{ k }}
{{ mos('MINV' ~ k ~ 'N', 'G' ~ k ~ 'N', 'S' ~ k, 'VSS', 'VSS', 'nmos', device.driver_n) }}
{{ mos('MINV' ~ k ~ 'P', 'G' ~ k ~ 'N', 'S' ~ k, 'VDD', 'VDD', 'pmos', device.driver_p) }}
{{ mos('MBUF' ~ k ~ 'N', 'G' ~ k, 'G' ~ k ~ 'N', 'VSS', 'VSS', 'nmos', device.driver_n) }}
{{ mos('MBUF' ~ k ~ 'P', 'G' ~ k, 'G' ~ k ~ 'N', 'VDD', 'VDD', 'pmos', device.driver_p) }}
{{ mos('MSWN' ~ k, 'BUS', 'G' ~ k, 'H' ~ k, 'VSS', 'nmos', device.switch_n) }}
{{ mos('MSWP' ~ k, 'BUS', 'G' ~ k ~ 'N', 'H' ~ k, 'VDD', 'pmos', device.switch_p) }}
{{ mos('MDMN' ~ k, 'H' ~ k, 'G' ~ k ~ 'N', 'H' ~ k, 'VSS', 'nmos', device.dummy_n) }}
{{ mos('MDMP' ~ k, 'H' ~ k, 'G' ~ k, 'H' ~ k, 'VDD', 'pmos', device.dummy_p) }}
{% for plate_index in range(plate.count) -%}
XCH{{ k }}_{{ plate_index }} H{{ k }} VSS cap_cmim w={{ plate.w_um }}u l={{ plate.l_um }}u
{% endfor -%}
{% endfor %}.ends demux8
