{% import "devices.j2" as dev %}
{% import "parts.j2" as parts %}
{% set ports = ["VDD", ("PB", "out"), ("NB", "out"), "VSS"] %}
{% set notes = [
    "Beta multiplier. MB2 is " ~ bias.ratio ~ " units of MB1, and the " ~ bias.rb_units ~ " units of RB at its source set the current of both branches.",
    "PB biases the op-amp tail, its pull-up and the start-up injection. Both lines need the start-up circuit to leave the zero-current state.",
] %}
{% set unit = derived.unit_device | model %}

{{ parts.title("Mirror and pair", -20, -130) }}
{{ dev.pfet("MB3", 0, 0, d="PB", g="PB", s="VDD", b="VDD", **bias.p_unit) }}
{{ dev.pfet("MB4", 400, 0, d="NB", g="PB", s="VDD", b="VDD", **bias.p_unit) }}
{{ dev.nfet("MB2", 0, 250, d="PB", g="NB", s="rb", b="VSS", **scaled(bias.n_unit, bias.ratio)) }}
{{ dev.nfet("MB1", 400, 250, d="NB", g="NB", s="VSS", b="VSS", **bias.n_unit) }}

{{ parts.title("RB", -20, 420) }}
{{ parts.series("RB", bias.rb_units, "rb", "VSS", 0, 550, 8, model=unit, w=res.unit.w, l=res.unit.l) }}
