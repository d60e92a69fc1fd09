{% import "devices.j2" as dev %}
{% import "parts.j2" as parts %}
{% set segments = res.trim.segments %}
{% set taps = names("TAP", 0, segments) %}
{% set ports = ["T", "X"] + taps + ["EN", "VSS"] %}
{% set notes = [
    "R1 runs from T to X, R2 from T to " ~ taps[-1] ~ ", segment k joins TAP(k-1) and TAPk, and R3 runs from TAP0 to EN.",
    "The end dummies are left out. Dummies are shorted devices, which LVS drops.",
] %}
{% set unit = derived.unit_device | model %}
{% set segment = derived.segment_device | model %}
{% set columns = 16 %}
{% set rows = namespace(y=0) %}

{# each group starts on a row of its own #}
{% macro next_group(count) %}
{% set rows.y = rows.y + 200 * ((count + columns - 1) // columns) %}
{% endmacro %}

{% macro chain(prefix, count, start, end) %}
{{ parts.series(prefix, count, start, end, 0, rows.y, columns, model=unit, w=res.unit.w, l=res.unit.l) }}
{{ next_group(count) }}
{% endmacro %}

{{ chain("R1", res.r1, "T", "X") }}
{{ chain("R2", res.r2, "T", taps[-1]) }}
{% for index in range(1, segments + 1) %}
{% set place = grid(index - 1, columns, y=rows.y) %}
{{ dev.res("RS_" ~ index, place[0], place[1], start=taps[index], end=taps[index - 1], body="VSS", model=segment, w=res.trim.w, l=res.trim.l) }}
{% endfor %}
{{ next_group(segments) }}
{{ chain("R3", res.r3, taps[0], "EN") }}
