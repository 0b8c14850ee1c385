{#- kit devices of the lpf2 netlists -#}
{% macro fet(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} {{ dev.params }}
{%- endmacro %}
{% macro composite(name, d, g, s, b, dev) -%}
X{{ name }}h {{ d }} {{ g }} {{ name }}_x {{ b }} {{ dev.model }} {{ dev.upper }}
X{{ name }}l {{ name }}_x {{ g }} {{ s }} {{ b }} {{ dev.model }} {{ dev.lower }}
{%- endmacro %}
