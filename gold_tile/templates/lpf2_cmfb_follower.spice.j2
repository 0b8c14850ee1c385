{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: common-mode feedback of {{ sinks }} sinks; the sink gate cm falls to vss when outp and outn are low
.subckt {{ cell }} outp outn vcm cm pb vdd vss
* Followers shift outp, outn and vcm down before the pmos pairs, so that the pairs' tails keep their
* headroom at ss and 1.08 V, where a pair on vcm itself leaves its tail about 20 mV.
{{ d.fet("fa", "vdd", "outp", "fp", "vss", follower) }}
{{ d.fet("fb", "vdd", "outn", "fn", "vss", follower) }}
{{ d.fet("fv", "vdd", "vcm", "fv", "vss", follower) }}
* a pmos unit from pb into the nmos unit diode nu of the followers' sinks
{{ d.composite("qu", "nu", "pb", "vdd", "vdd", punit) }}
{{ d.composite("u", "nu", "nu", "vss", "vss", nunit) }}
{{ d.composite("ska", "fp", "nu", "vss", "vss", nunit) }}
{{ d.composite("skb", "fn", "nu", "vss", "vss", nunit) }}
{{ d.composite("skv", "fv", "nu", "vss", "vss", nunit) }}
* two pmos pairs against the shifted vcm
{{ d.composite("ta", "sa", "pb", "vdd", "vdd", punit) }}
{{ d.composite("tb", "sb", "pb", "vdd", "vdd", punit) }}
{{ d.fet("pa", "vss", "fp", "sa", "vdd", sense) }}
{{ d.fet("ra", "cm", "fv", "sa", "vdd", sense) }}
{{ d.fet("pb", "vss", "fn", "sb", "vdd", sense) }}
{{ d.fet("rb", "cm", "fv", "sb", "vdd", sense) }}
* diode of the sink mirror
{{ d.composite("k", "cm", "cm", "vss", "vss", nunit) }}
.ends {{ cell }}
