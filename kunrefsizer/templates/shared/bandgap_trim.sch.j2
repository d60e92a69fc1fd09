{% import "devices.j2" as dev %}
{% import "parts.j2" as parts %}
{% set bits = (derived.taps - 1).bit_length() %}
{% set taps = names("TAP", 0, derived.taps - 1) %}
{% set trims = names("TRIM", 0, bits - 1) %}
{% set ports = directed(taps, "in") + [("Y", "out")] + directed(trims, "in") + ["VDD", "VSS"] %}
{% set notes = [
    "Each TRIM bit is buffered by two inverters into bn (inverted) and b. The pass switches of level l are driven by bit l - 1.",
    "Level 1 picks TAP(2j) or TAP(2j+1) into s1_j, and each further level halves the count, so Y carries TAP(code), with TRIM" ~ (bits - 1) ~ " as the MSB.",
] %}

{{ parts.title("Decoder", -20, -130) }}
{% for bit in range(bits) %}
{% set top = 500 * bit %}
{{ dev.pfet("MIP" ~ bit, 0, top, d="bn" ~ bit, g="TRIM" ~ bit, s="VDD", b="VDD", **trim.inverter_p) }}
{{ dev.nfet("MIN" ~ bit, 0, top + 220, d="bn" ~ bit, g="TRIM" ~ bit, s="VSS", b="VSS", **trim.inverter_n) }}
{{ dev.pfet("MBP" ~ bit, 350, top, d="b" ~ bit, g="bn" ~ bit, s="VDD", b="VDD", **trim.inverter_p) }}
{{ dev.nfet("MBN" ~ bit, 350, top + 220, d="b" ~ bit, g="bn" ~ bit, s="VSS", b="VSS", **trim.inverter_n) }}
{% endfor %}

{# level l sits in a column of its own, each switch halfway between the two it joins #}
{% set pitch = 160 %}
{{ parts.title("Switch tree", 880, -130) }}
{% for level in range(1, bits + 1) %}
{% set span = 2 ** (level - 1) %}
{% for index in range(derived.taps // span) %}
{% set drain = taps[index] if level == 1 else "s" ~ (level - 1) ~ "_" ~ index %}
{% set source = "Y" if level == bits else "s" ~ level ~ "_" ~ (index // 2) %}
{% set gate = ("b" if index % 2 else "bn") ~ (level - 1) %}
{{ dev.nfet("MS" ~ level ~ "_" ~ index, 900 + 350 * (level - 1), pitch * index * span + pitch * (span - 1) // 2,
            d=drain, g=gate, s=source, b="VSS", **trim.switch) }}
{% endfor %}
{% endfor %}
