* cdac: input capacitor array of the integrator, with its switches
* written by {{ generator }} from templates/cdac.spice.j2

.subckt cdac VREF VCM SUM VSS{% for branch in branches %} DR{{ branch.index }} DC{{ branch.index }} TC{{ branch.index }} TS{{ branch.index }}{% endfor %}
{% for branch in branches %}
* branch {{ branch.index }}, {{ branch.units | length }} unit{{ 's' if branch.units | length > 1 }}
{% for finger in range(branch.driven.count) -%}
XMDR{{ branch.index }}_{{ finger }} D{{ branch.index }} DR{{ branch.index }} VREF VSS sg13_hv_nmos w={{ branch.driven.w_um }}u l={{ branch.driven.l_um }}u ng=1 m=1
XMDC{{ branch.index }}_{{ finger }} D{{ branch.index }} DC{{ branch.index }} VCM VSS sg13_hv_nmos w={{ branch.driven.w_um }}u l={{ branch.driven.l_um }}u ng=1 m=1
{% endfor -%}
{% for unit in branch.units -%}
XC{{ unit }} T{{ unit }} D{{ branch.index }} cap_cmim w={{ cu.w_um }}u l={{ cu.l_um }}u m=1
XMTC{{ unit }} T{{ unit }} TC{{ branch.index }} VCM VSS sg13_hv_nmos w={{ top.w_um }}u l={{ top.l_um }}u ng=1 m=1
XMTS{{ unit }} T{{ unit }} TS{{ branch.index }} SUM VSS sg13_hv_nmos w={{ top.w_um }}u l={{ top.l_um }}u ng=1 m=1
{% endfor -%}
{% endfor %}
* dummy ring, both plates at VCM
{% for dummy in range(dummies) -%}
XCD{{ dummy }} VCM VCM cap_cmim w={{ cu.w_um }}u l={{ cu.l_um }}u m=1
{% endfor -%}
.ends cdac
