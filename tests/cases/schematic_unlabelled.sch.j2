{# Test input: a template that places a device without its labels #}
{% set ports = ["A"] %}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
