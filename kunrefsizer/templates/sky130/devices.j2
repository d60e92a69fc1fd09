{#- Instances with a lab_pin on every pin, at the offsets of the kit's symbols in libs.tech/xschem/sky130_fd_pr -#}

{% macro label(instance, pin, x, y, dx, dy, net, turn=none) %}
C {lab_pin.sym} {{ x + dx }} {{ y + dy }} {{ turn or label_turn(dx, dy) }} {name=l_{{ instance }}_{{ pin }} sig_type=std_logic lab={{ net }}}
{% endmacro %}

{# the kit PNP's m= scales mismatch only, so units are repeated and m stays 1 #}
{% macro pnp(name, x, y, collector, base, emitter, model="pnp_05v5_W3p40L3p40") %}
C {sky130_fd_pr/pnp_05v5.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model={{ model }} m=1 spiceprefix=X}
{{ label(name, "collector", x, y, 20, 30, collector) -}}
{{ label(name, "base", x, y, -20, 0, base) -}}
{{ label(name, "emitter", x, y, 20, -30, emitter) -}}
{% endmacro %}

{# model is the width variant, such as res_xhigh_po_1p41; the netlist lists M before P #}
{% macro res_xhigh_po(name, x, y, p, m, b, model, l) %}
C {sky130_fd_pr/{{ model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} L={{ l | num }} model={{ model }} spiceprefix=X mult=1}
{{ label(name, "p", x, y, 0, -30, p) -}}
{{ label(name, "m", x, y, 0, 30, m) -}}
{{ label(name, "b", x, y, -20, 0, b) -}}
{% endmacro %}

{# w is the total width of the nf fingers; the NMOS has its drain on top, the PMOS its source #}
{% macro mos(symbol, name, x, y, w, l, nf) %}
{% set area = mos_geometry(w, nf) %}
C {sky130_fd_pr/{{ symbol }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} L={{ l | num }} W={{ w | num }} nf={{ nf }} mult=1 ad={{ area.ad }} pd={{ area.pd }} as={{ area["as"] }} ps={{ area.ps }} nrd={{ area.nrd }} nrs={{ area.nrs }} sa=0 sb=0 sd=0 model={{ symbol }} spiceprefix=X}
{% endmacro %}

{% macro nfet(name, x, y, d, g, s, b, w, l, nf=1) %}
{{ mos("nfet_g5v0d10v5", name, x, y, w, l, nf) -}}
{{ label(name, "d", x, y, 20, -30, d) -}}
{{ label(name, "g", x, y, -20, 0, g) -}}
{{ label(name, "s", x, y, 20, 30, s) -}}
{{ label(name, "b", x, y, 20, 0, b) -}}
{% endmacro %}

{% macro pfet(name, x, y, d, g, s, b, w, l, nf=1) %}
{{ mos("pfet_g5v0d10v5", name, x, y, w, l, nf) -}}
{{ label(name, "d", x, y, 20, 30, d) -}}
{{ label(name, "g", x, y, -20, 0, g) -}}
{{ label(name, "s", x, y, 20, -30, s) -}}
{{ label(name, "b", x, y, 20, 0, b) -}}
{% endmacro %}

{# units in series from start to end on a grid, inner nets prefix_1, prefix_2, ... in lower case;
   the netlist lists a resistor's M pin first, so M faces start #}
{% macro series(prefix, count, start, end, x, y, columns, model, l, b="VSS") %}
{% for index in range(1, count + 1) %}
{% set place = grid(index - 1, columns, x=x, y=y) %}
{% set m = start if index == 1 else (prefix | lower) ~ "_" ~ (index - 1) %}
{% set p = end if index == count else (prefix | lower) ~ "_" ~ index %}
{{ res_xhigh_po(prefix ~ "_" ~ index, place[0], place[1], p=p, m=m, b=b, model=model, l=l) -}}
{% endfor %}
{% endmacro %}

{# a group title above the devices of one stage #}
{% macro title(text, x, y) %}
T {{ "{" ~ text ~ "}" }} {{ x }} {{ y }} 0 0 0.4 0.4 {}
{% endmacro %}

{# c0 is the top plate #}
{% macro cap_mim_m3_1(name, x, y, c0, c1, w, l) %}
C {sky130_fd_pr/cap_mim_m3_1.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model=cap_mim_m3_1 W={{ w | num }} L={{ l | num }} MF=1 spiceprefix=X}
{{ label(name, "c0", x, y, 0, -30, c0) -}}
{{ label(name, "c1", x, y, 0, 30, c1) -}}
{% endmacro %}

{# one of our own cells; nets maps each of its ports to a net, and every pin sits on a side, so its label runs sideways #}
{% macro cell(symbol, name, x, y, nets) %}
C {{ "{" ~ symbol ~ ".sym}" }} {{ x }} {{ y }} 0 0 {name={{ name }}}
{% for pin in cell_pins(symbol, nets) %}
{{ label(name, pin.name, x, y, pin.x, pin.y, pin.net, turn=label_turn(pin.x, 0)) -}}
{% endfor %}
{% endmacro %}
