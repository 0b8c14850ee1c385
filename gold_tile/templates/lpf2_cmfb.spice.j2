{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: common-mode feedback of {{ sinks }} sinks; the sink gate cm falls to vss when outp and outn are low
.subckt {{ cell }} outp outn vcm cm pb vdd vss
* two pmos pairs against vcm
{{ d.composite("ta", "sa", "pb", "vdd", "vdd", punit) }}
{{ d.composite("tb", "sb", "pb", "vdd", "vdd", punit) }}
{{ d.fet("pa", "vss", "outp", "sa", "vdd", sense) }}
{{ d.fet("ra", "cm", "vcm", "sa", "vdd", sense) }}
{{ d.fet("pb", "vss", "outn", "sb", "vdd", sense) }}
{{ d.fet("rb", "cm", "vcm", "sb", "vdd", sense) }}
* diode of the sink mirror
{{ d.composite("k", "cm", "cm", "vss", "vss", nunit) }}
.ends {{ cell }}
