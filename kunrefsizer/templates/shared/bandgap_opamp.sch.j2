{% import "devices.j2" as dev %}
{% import "parts.j2" as parts %}
{% set ports = [("INP", "in"), ("INN", "in"), ("OUT", "out"), ("COMP", "out"), ("PB", "in"), "VDD", "VSS"] %}
{% set notes = [
    "Two-stage Miller op-amp with a PMOS input pair, whose n-well is tied to its common source (tail).",
    "COMP is the first-stage output. The start-up circuit pulls it low, which turns MN3 off and lets MPU raise OUT.",
    "The zero resistor RZ (" ~ opamp.rz_units ~ " units) and " ~ opamp.cc.count ~ " MIM units of " ~ opamp.cc.w | num ~ " x " ~ opamp.cc.l | num ~ " um in parallel (CC) run from COMP to OUT.",
] %}
{% set unit = derived.unit_device | model %}

{{ parts.title("Input stage", -20, -130) }}
{{ dev.pfet("MTAIL", 200, 0, d="tail", g="PB", s="VDD", b="VDD", **scaled(bias.p_unit, opamp.tail_units)) }}
{{ dev.pfet("MP1", 0, 250, d="mirror", g="INN", s="tail", b="tail", **opamp.pair) }}
{{ dev.pfet("MP2", 400, 250, d="COMP", g="INP", s="tail", b="tail", **opamp.pair) }}
{{ dev.nfet("MN1", 0, 500, d="mirror", g="mirror", s="VSS", b="VSS", **opamp.load) }}
{{ dev.nfet("MN2", 400, 500, d="COMP", g="mirror", s="VSS", b="VSS", **opamp.load) }}

{{ parts.title("Output stage", 780, -130) }}
{{ dev.pfet("MPU", 800, 0, d="OUT", g="PB", s="VDD", b="VDD", **scaled(bias.p_unit, opamp.pull_up_units)) }}
{{ dev.nfet("MN3", 800, 500, d="OUT", g="COMP", s="VSS", b="VSS", **opamp.second) }}

{% set columns = 5 %}
{% set rows = (opamp.rz_units + columns - 1) // columns %}
{{ parts.title("Compensation", 1180, -130) }}
{{ parts.series("RZ", opamp.rz_units, "COMP", "cz", 1200, 0, columns, model=unit, w=res.unit.w, l=res.unit.l) }}
{% for index in range(1, opamp.cc.count + 1) %}
{% set place = grid(index - 1, columns, x=1200, y=200 * rows + 50) %}
{{ dev.cap("CC_" ~ index, place[0], place[1], top="cz", bottom="OUT", w=opamp.cc.w, l=opamp.cc.l) }}
{% endfor %}
