{% import "devices.j2" as dev %}
{% import "parts.j2" as parts %}
{% set divided = res.divider.top > 0 %}
{% if divided and not written("bandgap_divider") %}
{{ fail("bandgap drives the top of the resistor array (T) from VREF, so it takes no output divider, but res.divider asks for " ~ res.divider.top ~ " over " ~ res.divider.bottom ~ " units") }}
{% endif %}
{% set bits = (derived.taps - 1).bit_length() %}
{% set taps = names("tap", 0, derived.taps - 1) %}
{% set trims = names("TRIM", 0, bits - 1) %}
{% set ports = ["VDD", "VSS", ("VREF", "out")] + directed(trims, "in") %}
{% set output = "VREF is its output, and the divider xdiv takes it down to t, the top of the resistor array (T)." if divided
    else "VREF is its output and the top of the resistor array (T), since this block has no output divider." %}
{% set notes = [
    "The op-amp holds x (Q1 " ~ dev.anode ~ ") and y (the tap that the trim tree selects) equal. " ~ output,
    "TRIM" ~ (bits - 1) ~ " is the MSB, and code " ~ derived.taps // 2 ~ " is the untrimmed mid code. The start-up circuit kicks pb, x and comp until VREF is up.",
] %}
{% set tap_nets = dict(zip(names("TAP", 0, derived.taps - 1), taps)) %}
{% set top = "t" if divided else "VREF" %}
{% set shift = 450 if divided else 0 %}

{{ parts.cell("bandgap_bias", "xbias", 0, 0, {"VDD": "VDD", "PB": "pb", "NB": "nb", "VSS": "VSS"}) }}
{{ parts.cell("bandgap_startup", "xstart", 450, 0,
              {"VDD": "VDD", "VREF": "VREF", "PB": "pb", "NB": "nb", "X": "x", "COMP": "comp", "VSS": "VSS"}) }}
{{ parts.cell("bandgap_opamp", "xamp", 900, 0,
              {"INP": "x", "INN": "y", "OUT": "VREF", "COMP": "comp", "PB": "pb", "VDD": "VDD", "VSS": "VSS"}) }}
{% if divided %}
{{ parts.cell("bandgap_divider", "xdiv", 1350, 0, {"VREF": "VREF", "T": top, "VSS": "VSS"}) }}
{% endif %}
{{ parts.cell("bandgap_res_array", "xres", 1350 + shift, 0,
              nets_by_name("bandgap_res_array", T=top, X="x", EN="en", **tap_nets)) }}
{{ parts.cell("bandgap_trim", "xtrim", 1800 + shift, 0, nets_by_name("bandgap_trim", Y="y", **tap_nets)) }}
{{ parts.cell("bandgap_pnp_array", "xpnp", 2250 + shift, 0, {"E1": "x", "EN": "en", "VSS": "VSS"}) }}
