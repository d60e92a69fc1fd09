{# Test input: a top cell that places both arrays, with R3 on the n emitters #}
{% import "parts.j2" as parts %}
{% set taps = names("TAP", 0, res.trim.segments) %}
{% set ports = ["E1", "EN", "T", "X"] + taps + ["VSS"] %}
{{ parts.cell("bandgap_pnp_array", "xpnp", 0, 0, nets_by_name("bandgap_pnp_array")) }}
{{ parts.cell("bandgap_res_array", "xres", 600, 0, nets_by_name("bandgap_res_array")) }}
