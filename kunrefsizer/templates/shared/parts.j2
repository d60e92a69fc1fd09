{#- Group titles, resistor chains and instances of our own cells, on every kit -#}
{% import "devices.j2" as dev %}
{% from "label.j2" import label %}

{# a group title above the devices of one stage #}
{% macro title(text, x, y) %}
T {{ "{" ~ text ~ "}" }} {{ x }} {{ y }} 0 0 0.4 0.4 {}
{% endmacro %}

{# units in series from start to end on a grid, inner nets prefix_1, prefix_2, ... in lower case #}
{% macro series(prefix, count, start, end, x, y, columns, model, w, l, body="VSS") %}
{% for index in range(1, count + 1) %}
{% set place = grid(index - 1, columns, x=x, y=y) %}
{% set first = start if index == 1 else (prefix | lower) ~ "_" ~ (index - 1) %}
{% set last = end if index == count else (prefix | lower) ~ "_" ~ index %}
{{ dev.res(prefix ~ "_" ~ index, place[0], place[1], start=first, end=last, body=body, model=model, w=w, l=l) -}}
{% endfor %}
{% endmacro %}

{# one of our own cells; nets maps each of its ports to a net, and every pin sits on a side, so its label runs sideways #}
{% macro cell(symbol, name, x, y, nets) %}
C {{ "{" ~ symbol ~ ".sym}" }} {{ x }} {{ y }} 0 0 {name={{ name }}}
{% for pin in cell_pins(symbol, nets) %}
{{ label(name, pin.name, x, y, pin.x, pin.y, pin.net, turn=label_turn(pin.x, 0)) -}}
{% endfor %}
{% endmacro %}
