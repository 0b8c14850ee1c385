{% import "lpf2_devices.j2" as d -%}
* {{ cell }}: degenerated sub-threshold input stage; drain currents into da and db, da's rising with inp
.subckt {{ cell }} inp inn da db nb ps vdd vss
* input pair on split tails
{{ d.fet("pa", "da", "inp", "sa", "vss", stage.pair) }}
{{ d.fet("pb", "db", "inn", "sb", "vss", stage.pair) }}
{{ d.composite("ta", "sa", "nb", "vss", "vss", stage.tail) }}
{{ d.composite("tb", "sb", "nb", "vss", "vss", stage.tail) }}
* degeneration in two halves
{{ d.fet("da", "sa", "vg", "mid", "vss", stage.degeneration) }}
{{ d.fet("db", "mid", "vg", "sb", "vss", stage.degeneration) }}
* A follower pair on the inputs gives their common mode at cs, and the replica diode stands on it,
* so the degeneration gate follows this transconductor's own input common mode. The follower's
* common source rises with the differential input, which widens the degeneration as the pair compresses.
{{ d.fet("fa", "vdd", "inp", "cs", "vss", stage.follower) }}
{{ d.fet("fb", "vdd", "inn", "cs", "vss", stage.follower) }}
{{ d.fet("r", "vg", "vg", "cs", "vss", stage.replica) }}
{{ d.composite("rs", "vg", "ps", "vdd", "vdd", stage.source) }}
{{ d.composite("fka", "cs", "nb", "vss", "vss", stage.tail) }}
{{ d.composite("fkb", "cs", "nb", "vss", "vss", stage.tail) }}
.ends {{ cell }}
