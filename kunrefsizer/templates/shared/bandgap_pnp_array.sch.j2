{% import "devices.j2" as dev %}
{% set ports = ["E1", "EN", "VSS"] %}
{% set notes = [
    "Q1 sits at the centre of a " ~ derived.side ~ " x " ~ derived.side ~ " square, as in the layout, and the other " ~ pnp.n ~ " units drive EN.",
    "The ring of " ~ derived.dummy_units ~ " dummy units is left out. Dummies are shorted devices, which LVS drops.",
] %}
{% set model = derived.pnp_device | model %}
{% set centre = (derived.side * derived.side) // 2 %}
{% set place = grid(centre, derived.side) %}
{{ dev.diode("Q1", place[0], place[1], node="E1", ground="VSS", model=model) }}
{% for spot in range(derived.side * derived.side) if spot != centre %}
{% set place = grid(spot, derived.side) %}
{{ dev.diode("QN" ~ loop.index, place[0], place[1], node="EN", ground="VSS", model=model) }}
{% endfor %}
