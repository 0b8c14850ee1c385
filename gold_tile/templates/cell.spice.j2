* {{ cell }}: {{ about }}
* written by gold-tile from {{ kit }} {{ device }}; shorted dummies are left out
.subckt {{ cell }} {{ ports | join(" ") }}
{% for unit in units %}X{{ unit.name }} {{ unit.d }} {{ unit.g }} {{ unit.s }} {{ body }} {{ model }} {{ sizes }}
{% endfor %}.ends {{ cell }}
