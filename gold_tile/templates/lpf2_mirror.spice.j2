{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: pmos mirrors of {{ units }} input stage{{ "s" if units > 1 else "" }} to the outputs, and sinks under common-mode feedback
.subckt {{ cell }} da db outp outn cm vdd vss
{{ d.composite("ma", "da", "da", "vdd", "vdd", mirror) }}
{{ d.composite("mb", "db", "db", "vdd", "vdd", mirror) }}
{{ d.composite("oa", "outp", "da", "vdd", "vdd", mirror) }}
{{ d.composite("ob", "outn", "db", "vdd", "vdd", mirror) }}
* one sink unit a side for each input stage
{% for i in range(1, units + 1) %}{{ d.composite("ka" ~ i, "outp", "cm", "vss", "vss", nunit) }}
{{ d.composite("kb" ~ i, "outn", "cm", "vss", "vss", nunit) }}
{% endfor -%}
.ends {{ cell }}
