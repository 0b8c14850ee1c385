{#- kit devices of the lpf2 netlists -#}
{% macro fet(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} {{ dev.params }}
{%- endmacro %}
{% macro composite(name, d, g, s, b, dev) -%}
X{{ name }}h {{ d }} {{ g }} {{ name }}_x {{ b }} {{ dev.model }} {{ dev.upper }}
{% for i in range(dev.stack) -%}
X{{ name }}l{{ i + 1 if i else "" }} {{ name ~ "_x" ~ (i if i else "") }} {{ g }} {{ s if loop.last else name ~ "_x" ~ (i + 1) }} {{ b }} {{ dev.model }} {{ dev.lower }}
{%- if not loop.last %}
{% endif %}{% endfor %}
{%- endmacro %}
