{# Test input: one instance of every kit macro, for xschem to netlist #}
{% import "devices.j2" as dev %}
{% set ports = [("IN", "in"), ("OUT", "out"), "VDD", "VSS"] %}
{{ dev.nfet("MN1", 0, 0, d="OUT", g="IN", s="VSS", b="VSS", w=4, l=1, nf=2) }}
{{ dev.pfet("MP1", 200, 0, d="OUT", g="IN", s="VDD", b="VDD", w=3, l=0.5) }}
{{ dev.res("R1", 400, 0, start="mid", end="OUT", body="VSS", model="res_xhigh_po_1p41", w=1.41, l=5.705) }}
{{ dev.res("R2", 600, 0, start="VSS", end="mid", body="VSS", model="res_xhigh_po_2p85", w=2.85, l=0.51) }}
{{ dev.diode("Q1", 800, 0, node="mid", ground="VSS") }}
{{ dev.cap("C1", 1000, 0, top="OUT", bottom="VSS", w=10, l=10) }}
