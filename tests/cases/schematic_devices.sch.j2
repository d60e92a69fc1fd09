{# Test input: one instance of every kit macro, for xschem to netlist #}
{% import "devices.j2" as dev %}
{% set ports = [("IN", "in"), ("OUT", "out"), "VDD", "VSS"] %}
{{ dev.nfet("MN1", 0, 0, d="OUT", g="IN", s="VSS", b="VSS", w=4, l=1, nf=2) }}
{{ dev.pfet("MP1", 200, 0, d="OUT", g="IN", s="VDD", b="VDD", w=3, l=0.5) }}
{{ dev.res_xhigh_po("R1", 400, 0, p="OUT", m="mid", b="VSS", model="res_xhigh_po_1p41", l=5.705) }}
{{ dev.res_xhigh_po("R2", 600, 0, p="mid", m="VSS", b="VSS", model="res_xhigh_po_2p85", l=0.51) }}
{{ dev.pnp("Q1", 800, 0, collector="VSS", base="VSS", emitter="mid") }}
{{ dev.cap_mim_m3_1("C1", 1000, 0, c0="OUT", c1="VSS", w=10, l=10) }}
