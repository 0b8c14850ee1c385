* {{ cell }}: {{ about }}
* written by gold-tile from {{ kit }} {{ model }}; top plate first, dummy units (both plates on vss) left out
.subckt {{ cell }} {{ ports | join(" ") }}
{% for unit in units %}X{{ unit.name }} {{ unit.top }} {{ unit.bottom }} {{ model }} {{ sizes }}
{% endfor %}.ends {{ cell }}
