{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: pmos mirrors of {{ units }} input stage{{ "s" if units > 1 else "" }} to the outputs, and sinks under common-mode feedback
.subckt {{ cell }} da db outp outn cm vdd vss
{% for i in range(1, units + 1) %}{{ d.composite("ma" ~ i, "da", "da", "vdd", "vdd", mirror) }}
{{ d.composite("mb" ~ i, "db", "db", "vdd", "vdd", mirror) }}
{{ d.composite("oa" ~ i, "outp", "da", "vdd", "vdd", mirror) }}
{{ d.composite("ob" ~ i, "outn", "db", "vdd", "vdd", mirror) }}
{{ d.composite("ka" ~ i, "outp", "cm", "vss", "vss", nunit) }}
{{ d.composite("kb" ~ i, "outn", "cm", "vss", "vss", nunit) }}
{% endfor -%}
.ends {{ cell }}
