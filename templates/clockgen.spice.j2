* clockgen: non-overlapping phases, code and direction flops, switch drivers of the integrator
* written by {{ generator }} from templates/clockgen.spice.j2
{% set logic = {'wn': 0.6, 'ln': 0.6, 'wp': 1.2, 'lp': 0.5} -%}
{% set drive = {'wn': 1.2, 'ln': 0.6, 'wp': 2.4, 'lp': 0.5} -%}
{% set slow = {'wn': 0.6, 'ln': 4.0, 'wp': 1.2, 'lp': 4.0} -%}
{% macro nmos(name, drain, gate, source, size) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} VSS sg13_hv_nmos w={{ size.wn }}u l={{ size.ln }}u ng=1
{% endmacro -%}
{% macro pmos(name, drain, gate, source, size) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} VDD sg13_hv_pmos w={{ size.wp }}u l={{ size.lp }}u ng=1
{% endmacro -%}
{% macro inv(name, a, y, size=logic) -%}
{{ nmos('MN' ~ name, y, a, 'VSS', size) }}{{ pmos('MP' ~ name, y, a, 'VDD', size) }}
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
{% macro flop(name, d, q, q_n) -%}
* {{ name }} flop, cleared by RST
{{ clocked(name ~ '_MI', d, name ~ '_M1', 'CKN', 'CK') -}}
{{ nor(name ~ '_MR', name ~ '_M1', 'RST', name ~ '_M2') -}}
{{ clocked(name ~ '_MF', name ~ '_M2', name ~ '_M1', 'CK', 'CKN') -}}
{{ clocked(name ~ '_SI', name ~ '_M2', name ~ '_S1', 'CK', 'CKN') -}}
{{ nor(name ~ '_SR', name ~ '_S1', 'RST', q) -}}
{{ clocked(name ~ '_SF', q, name ~ '_S1', 'CKN', 'CK') -}}
{{ inv(name ~ '_Q', q, q_n) }}
{%- endmacro -%}
{% macro phase(number, start) -%}
{% set name = 'PH' ~ number -%}
* phase {{ number }}: early phase, lead delay, late phase
{{ nor(name, start[0], start[1], name) -}}
{{ inv(name ~ 'E_N', name, name ~ 'E_N') -}}
{{ inv(name ~ 'E', name ~ 'E_N', name ~ 'E') -}}
{% for stage in range(1, 5) -%}
{{ inv(name ~ '_S' ~ stage, name ~ 'E' if stage == 1 else name ~ '_S' ~ (stage - 1), name ~ '_S' ~ stage, slow) -}}
{% endfor -%}
{{ inv(name ~ 'L_N', name ~ '_S4', name ~ 'L_N') -}}
{{ inv(name ~ 'L', name ~ 'L_N', name ~ 'L') }}
{%- endmacro %}
.subckt clockgen VDD VSS CLK RST UP B0 B1 B2 B3{% for branch in range(4) %} DR{{ branch }} DC{{ branch }} TC{{ branch }} TS{{ branch }}{% endfor %} RSW

* clock input
{{ inv('CLKN', 'CLK', 'CLKN') -}}
{{ inv('CLKP', 'CLKN', 'CLKP') }}
* delayed clock, which sets the gap between the phases
{% for stage in range(1, 13) -%}
{{ inv('CLK_S' ~ stage, 'CLKP' if stage == 1 else 'CLK_S' ~ (stage - 1), 'CLK_S' ~ stage, slow) -}}
{% endfor -%}
{{ inv('CLKD_N', 'CLK_S12', 'CLKD_N') -}}
{{ inv('CLKD', 'CLKD_N', 'CLKD') }}
{{ phase(1, ['CLKN', 'CLKD_N']) }}
{{ phase(2, ['CLKP', 'CLKD']) }}
* the flops load when phase 2 ends, before phase 1 begins
{{ inv('CK', 'PH2L', 'CK') -}}
{{ inv('CKN', 'CK', 'CKN') }}
{% for branch in range(4) -%}
{{ flop('B' ~ branch, 'B' ~ branch, 'SEL' ~ branch, 'SEL' ~ branch ~ '_N') }}
{% endfor -%}
{{ flop('UP', 'UP', 'DIR', 'DIR_N') }}
{{ flop('RESET', 'VDD', 'RESET_Q', 'RSW') }}
* driven-plate phases: DRIVE follows phase 1 stepping up and phase 2 stepping down
{{ aoi('DRIVE', 'DIR', 'PH1L', 'DIR_N', 'PH2L', 'DRIVE_N') -}}
{{ aoi('CLEAR', 'DIR', 'PH2L', 'DIR_N', 'PH1L', 'CLEAR_N') }}
{% for branch in range(4) -%}
* branch {{ branch }} switch drivers
{{ nand('TC' ~ branch, 'SEL' ~ branch, 'PH1E_N', 'TC' ~ branch, drive) -}}
{{ nor('TS' ~ branch, 'SEL' ~ branch ~ '_N', 'PH2E_N', 'TS' ~ branch, drive) -}}
{{ nor('DR' ~ branch, 'SEL' ~ branch ~ '_N', 'DRIVE_N', 'DR' ~ branch, drive) -}}
{{ nand('DC' ~ branch, 'SEL' ~ branch, 'CLEAR_N', 'DC' ~ branch, drive) }}
{% endfor -%}
.ends clockgen
