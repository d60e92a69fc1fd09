{#- SG13G2 devices with a lab_pin on every pin, at the offsets of the kit's symbols in libs.tech/xschem/sg13g2_pr -#}
{% from "label.j2" import label %}

{# the pins of the bipolar on the diode's node #}
{% set anode = "collector and base" %}

{# collector and base to the node, emitter and substrate to ground. The kit's mismatch models
   draw the emitter once per instance, so units are repeated and Nx stays 1. #}
{% macro diode(name, x, y, node, ground, model="npn13G2") %}
C {sg13g2_pr/npn13G2.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model={{ model }} spiceprefix=X Nx=1}
{{ label(name, "c", x, y, 20, -30, node) -}}
{{ label(name, "b", x, y, -20, 0, node) -}}
{{ label(name, "e", x, y, 20, 30, ground) -}}
{{ label(name, "s", x, y, 20, 0, ground) -}}
{% endmacro %}

{# rppd has no body pin. Its symbol writes the body attribute as the third node, so the body
   is given as a net of the sheet in place of the symbol's global sub!. The netlist lists P
   first, so start goes on P. b is the symbol's count of bends, which stays 0. #}
{% macro res(name, x, y, start, end, body, model, w, l) %}
C {sg13g2_pr/rppd.sym} {{ x }} {{ y }} 0 0 {name={{ name }} w={{ w | num }}e-6 l={{ l | num }}e-6 model={{ model }} body={{ body }} spiceprefix=X b=0 m=1}
{{ label(name, "p", x, y, 0, -30, start) -}}
{{ label(name, "m", x, y, 0, 30, end) -}}
{% endmacro %}

{# w is the total width of the nf fingers, which the symbol calls ng. The model works out the
   diffusion areas itself. The NMOS has its drain on top, the PMOS its source. #}
{% macro mos(symbol, name, x, y, w, l, nf) %}
C {sg13g2_pr/{{ symbol }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} l={{ l | num }}u w={{ w | num }}u ng={{ nf }} m=1 model={{ symbol }} spiceprefix=X}
{% endmacro %}

{% macro nfet(name, x, y, d, g, s, b, w, l, nf=1) %}
{{ mos("sg13_hv_nmos", name, x, y, w, l, nf) -}}
{{ label(name, "d", x, y, 20, -30, d) -}}
{{ label(name, "g", x, y, -20, 0, g) -}}
{{ label(name, "s", x, y, 20, 30, s) -}}
{{ label(name, "b", x, y, 20, 0, b) -}}
{% endmacro %}

{% macro pfet(name, x, y, d, g, s, b, w, l, nf=1) %}
{{ mos("sg13_hv_pmos", name, x, y, w, l, nf) -}}
{{ label(name, "d", x, y, 20, 30, d) -}}
{{ label(name, "g", x, y, -20, 0, g) -}}
{{ label(name, "s", x, y, 20, -30, s) -}}
{{ label(name, "b", x, y, 20, 0, b) -}}
{% endmacro %}

{# c0 (the model's PLUS) is the top plate #}
{% macro cap(name, x, y, top, bottom, w, l) %}
C {sg13g2_pr/cap_cmim.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model=cap_cmim w={{ w | num }}e-6 l={{ l | num }}e-6 m=1 spiceprefix=X}
{{ label(name, "c0", x, y, 0, -30, top) -}}
{{ label(name, "c1", x, y, 0, 30, bottom) -}}
{% endmacro %}
