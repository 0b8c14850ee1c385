{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: ibias divided by {{ first_units }} and by {{ second_units }}; nb, pb and ps carry one unit's current
.subckt {{ cell }} ibias nb pb ps vdd vss
* ibias into the first nmos diode
{% for i in range(first_units) %}{{ d.composite("n" ~ (i + 1), "ibias", "ibias", "vss", "vss", nunit) }}
{% endfor -%}
* one of its units into the pmos diode pb
{{ d.composite("k", "pb", "ibias", "vss", "vss", nunit) }}
{% for i in range(second_units) %}{{ d.composite("p" ~ (i + 1), "pb", "pb", "vdd", "vdd", punit) }}
{% endfor -%}
* another into the diode ps of the replica sources, drawn in their own shape
{{ d.composite("j", "ps", "ibias", "vss", "vss", nunit) }}
{% for i in range(second_units) %}{{ d.composite("s" ~ (i + 1), "ps", "ps", "vdd", "vdd", source) }}
{% endfor -%}
* one pmos unit into the nmos diode nb, drawn in the shape of the tails
{{ d.composite("q", "nb", "pb", "vdd", "vdd", punit) }}
{{ d.composite("m", "nb", "nb", "vss", "vss", tail) }}
.ends {{ cell }}
