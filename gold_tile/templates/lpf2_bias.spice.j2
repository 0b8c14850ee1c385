{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: ibias divided by {{ first_units }} and by {{ second_units }}; every reference carries one unit's current
.subckt {{ cell }} {{ bias_ports }}
* ibias into the first nmos diode
{% for i in range(first_units) %}{{ d.composite("n" ~ (i + 1), "ibias", "ibias", "vss", "vss", nunit) }}
{% endfor -%}
* one of its units into the pmos diode pb
{{ d.composite("k", "pb", "ibias", "vss", "vss", nunit) }}
{% for i in range(second_units) %}{{ d.composite("p" ~ (i + 1), "pb", "pb", "vdd", "vdd", punit) }}
{% endfor -%}
{% for stage in stages -%}
* references of the stage {{ stage.name }}: an nmos unit into the diode {{ stage.ps }} of its replica sources,
* and a pmos unit into the diode {{ stage.nb }} of its tails, each drawn in the shape it feeds
{{ d.composite("j" ~ stage.tag, stage.ps, "ibias", "vss", "vss", nunit) }}
{% for i in range(second_units) %}{{ d.composite("s" ~ stage.tag ~ (i + 1), stage.ps, stage.ps, "vdd", "vdd", stage.source) }}
{% endfor -%}
{{ d.composite("q" ~ stage.tag, stage.nb, "pb", "vdd", "vdd", punit) }}
{{ d.composite("m" ~ stage.tag, stage.nb, stage.nb, "vss", "vss", stage.tail) }}
{% endfor -%}
.ends {{ cell }}
