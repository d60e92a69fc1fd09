{% import "devices.j2" as dev %}
{% if res.divider.top %}
{{ fail("bandgap drives the top of the resistor array (T) from VREF, so it takes no output divider, but res.divider asks for " ~ res.divider.top ~ " over " ~ res.divider.bottom ~ " units") }}
{% endif %}
{% set bits = (derived.taps - 1).bit_length() %}
{% set taps = names("tap", 0, derived.taps - 1) %}
{% set trims = names("TRIM", 0, bits - 1) %}
{% set ports = ["VDD", "VSS", ("VREF", "out")] + directed(trims, "in") %}
{% set notes = [
    "The op-amp holds x (Q1 emitter) and y (the tap that the trim tree selects) equal. VREF is its output and the top of the resistor array (T), since this block has no output divider.",
    "TRIM" ~ (bits - 1) ~ " is the MSB, and code " ~ derived.taps // 2 ~ " is the untrimmed mid code. The start-up circuit kicks pb, x and comp until VREF is up.",
] %}
{% set tap_nets = dict(zip(names("TAP", 0, derived.taps - 1), taps)) %}

{{ dev.cell("bandgap_bias", "xbias", 0, 0, {"VDD": "VDD", "PB": "pb", "NB": "nb", "VSS": "VSS"}) }}
{{ dev.cell("bandgap_startup", "xstart", 450, 0,
            {"VDD": "VDD", "VREF": "VREF", "PB": "pb", "NB": "nb", "X": "x", "COMP": "comp", "VSS": "VSS"}) }}
{{ dev.cell("bandgap_opamp", "xamp", 900, 0,
            {"INP": "x", "INN": "y", "OUT": "VREF", "COMP": "comp", "PB": "pb", "VDD": "VDD", "VSS": "VSS"}) }}
{{ dev.cell("bandgap_res_array", "xres", 1350, 0,
            nets_by_name("bandgap_res_array", T="VREF", X="x", EN="en", **tap_nets)) }}
{{ dev.cell("bandgap_trim", "xtrim", 1800, 0, nets_by_name("bandgap_trim", Y="y", **tap_nets)) }}
{{ dev.cell("bandgap_pnp_array", "xpnp", 2250, 0, {"E1": "x", "EN": "en", "VSS": "VSS"}) }}
