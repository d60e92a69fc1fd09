{% import "parts.j2" as parts %}
{% if not res.divider.top %}
{{ fail("bandgap_divider is built from res.divider, but the file asks for no divider (0 over 0 units)") }}
{% endif %}
{% set ports = [("VREF", "in"), ("T", "out"), "VSS"] %}
{% set top = res.divider.top %}
{% set bottom = res.divider.bottom %}
{% set notes = [
    "RDT (" ~ top ~ " units) runs from VREF to T and RDB (" ~ bottom ~ " units) from T to VSS, all of the resistor array's coarse unit.",
    "T is the top of the core, so RDT carries the core current as well as the divider's own.",
] %}
{% set unit = derived.unit_device | model %}
{% set columns = 16 %}
{% set lower = 200 * ((top + columns - 1) // columns) + 250 %}

{{ parts.title("Top", -20, -130) }}
{{ parts.series("RDT", top, "VREF", "T", 0, 0, columns, model=unit, w=res.unit.w, l=res.unit.l) }}

{{ parts.title("Bottom", -20, lower - 130) }}
{{ parts.series("RDB", bottom, "T", "VSS", 0, lower, columns, model=unit, w=res.unit.w, l=res.unit.l) }}
