{% import "devices.j2" as dev %}
{% import "parts.j2" as parts %}
{% set ports = ["VDD", ("VREF", "in"), "PB", "NB", "X", "COMP", "VSS"] %}
{% set count = startup.pull_up.count %}
{% set notes = [
    "MW_1 to MW_" ~ count ~ " are long PMOS, always on, that pull st high while VREF is low. Once VREF is up, MSS pulls st low and releases the kick devices.",
    "While st is high, MSB joins PB to NB, MSX2 feeds the MSX1 current into X, and MSO pulls the op-amp's COMP node low.",
] %}

{{ parts.title("Sense", -20, -130) }}
{% for index in range(1, count + 1) %}
{{ dev.pfet("MW_" ~ index, 0, 200 * (index - 1),
            d="st" if index == count else "w_" ~ index, g="VSS",
            s="VDD" if index == 1 else "w_" ~ (index - 1), b="VDD",
            w=startup.pull_up.w, l=startup.pull_up.l) }}
{% endfor %}
{{ dev.nfet("MSS", 0, 200 * count + 50, d="st", g="VREF", s="VSS", b="VSS", **startup.sense) }}

{{ parts.title("Bias kick", 380, -130) }}
{{ dev.nfet("MSB", 400, 0, d="PB", g="st", s="NB", b="VSS", **startup.kick) }}

{{ parts.title("Core injection", 780, -130) }}
{{ dev.pfet("MSX1", 800, 0, d="sx", g="PB", s="VDD", b="VDD", **scaled(bias.p_unit, startup.inject_units)) }}
{{ dev.nfet("MSX2", 800, 250, d="sx", g="st", s="X", b="VSS", **startup.inject) }}

{{ parts.title("COMP clamp", 1180, -130) }}
{{ dev.nfet("MSO", 1200, 0, d="COMP", g="st", s="VSS", b="VSS", **startup.clamp) }}
