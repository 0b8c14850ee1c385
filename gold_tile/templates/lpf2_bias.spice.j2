{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: ibias into {{ diode_units }} composite nmos units, whose gate nb is the pin itself
.subckt {{ cell }} ibias pb vdd vss
{% for i in range(diode_units) %}{{ d.composite("n" ~ (i + 1), "ibias", "ibias", "vss", "vss", nunit) }}
{% endfor -%}
* pmos reference
{{ d.composite("k", "pb", "ibias", "vss", "vss", nunit) }}
{{ d.composite("p", "pb", "pb", "vdd", "vdd", punit) }}
.ends {{ cell }}
