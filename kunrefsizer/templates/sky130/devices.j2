{#- SKY130 devices with a lab_pin on every pin, at the offsets of the kit's symbols in libs.tech/xschem/sky130_fd_pr -#}
{% from "label.j2" import label %}

{# the pins of the bipolar on the diode's node #}
{% set anode = "emitter" %}

{# collector and base to ground, emitter to the node. The kit PNP's m= scales mismatch only, so units are repeated and m stays 1 #}
{% macro diode(name, x, y, node, ground, model="pnp_05v5_W3p40L3p40") %}
C {sky130_fd_pr/pnp_05v5.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model={{ model }} m=1 spiceprefix=X}
{{ label(name, "collector", x, y, 20, 30, ground) -}}
{{ label(name, "base", x, y, -20, 0, ground) -}}
{{ label(name, "emitter", x, y, 20, -30, node) -}}
{% endmacro %}

{# model is the width variant, such as res_xhigh_po_1p41, so w is not written.
   The netlist lists M before P, so start goes on M. #}
{% macro res(name, x, y, start, end, body, model, w, l) %}
C {sky130_fd_pr/{{ model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} L={{ l | num }} model={{ model }} spiceprefix=X mult=1}
{{ label(name, "p", x, y, 0, -30, end) -}}
{{ label(name, "m", x, y, 0, 30, start) -}}
{{ label(name, "b", x, y, -20, 0, body) -}}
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

{# c0 is the top plate #}
{% macro cap(name, x, y, top, bottom, w, l) %}
C {sky130_fd_pr/cap_mim_m3_1.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model=cap_mim_m3_1 W={{ w | num }} L={{ l | num }} MF=1 spiceprefix=X}
{{ label(name, "c0", x, y, 0, -30, top) -}}
{{ label(name, "c1", x, y, 0, 30, bottom) -}}
{% endmacro %}
