{#- A lab_pin on one pin of an instance, its text pointing away from the symbol -#}

{% macro label(instance, pin, x, y, dx, dy, net, turn=none) %}
C {lab_pin.sym} {{ x + dx }} {{ y + dy }} {{ turn or label_turn(dx, dy) }} {name=l_{{ instance }}_{{ pin }} sig_type=std_logic lab={{ net }}}
{% endmacro %}
