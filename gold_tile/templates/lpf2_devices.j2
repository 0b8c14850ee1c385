{#- kit devices of the lpf2 netlists -#}
{% macro fet(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} {{ dev.params }}
{%- endmacro %}
{% macro composite(name, d, g, s, b, dev) -%}
{% if dev.size == 1 -%}
X{{ name }}h {{ d }} {{ g }} {{ name }}_x {{ b }} {{ dev.model }} {{ dev.upper }}
{% for i in range(dev.stack) -%}
X{{ name }}l{{ i + 1 if i else "" }} {{ name ~ "_x" ~ (i if i else "") }} {{ g }} {{ s if loop.last else name ~ "_x" ~ (i + 1) }} {{ b }} {{ dev.model }} {{ dev.lower }}
{%- if not loop.last %}
{% endif %}{% endfor %}
{%- else -%}
{#- size branches in parallel, each size uppers over size times stack lowers: the unit's W/L on size squared its area -#}
{% for j in range(1, dev.size + 1) -%}
{% set count = dev.size * (1 + dev.stack) -%}
{% for i in range(count) -%}
X{{ name }}{{ j }}{{ "h" ~ (i + 1) if i < dev.size else "l" ~ (i + 1 - dev.size) }} {{ d if i == 0 else name ~ j ~ "_" ~ i }} {{ g }} {{ s if i == count - 1 else name ~ j ~ "_" ~ (i + 1) }} {{ b }} {{ dev.model }} {{ dev.upper if i < dev.size else dev.lower }}
{%- if i < count - 1 %}
{% endif %}{% endfor %}
{%- if not loop.last %}
{% endif %}{% endfor %}
{%- endif %}
{%- endmacro %}
