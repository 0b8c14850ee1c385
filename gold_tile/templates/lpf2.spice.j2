* {{ cell }}: second order Butterworth Gm-C low-pass, fc {{ fc }} Hz, on {{ kit }}
* written by gold-tile from the sizing of {{ cell }}; capacitors {{ capacitor }}: C1 {{ c1.units }} and C2 {{ c2.units }} MIM units, {{ c1.gates }} and {{ c2.gates }} gate units a side
{% with cell = cell ~ "_bias" %}{% include "lpf2_bias.spice.j2" %}{% endwith %}
{% for stage in stages %}{% with cell = cell ~ "_" ~ stage.name %}{% include "lpf2_gm.spice.j2" %}{% endwith %}
{% endfor -%}
{% with cell = cell ~ "_mirror1", units = 3, mirror = mirror1 %}{% include "lpf2_mirror.spice.j2" %}{% endwith %}
{% with cell = cell ~ "_mirror2", units = 1, mirror = mirror2 %}{% include "lpf2_mirror.spice.j2" %}{% endwith %}
{% set cmfb_template = "lpf2_cmfb_follower.spice.j2" if cmfb == "follower" else "lpf2_cmfb.spice.j2" -%}
{% with cell = cell ~ "_cmfb1", sinks = 6, follower = cmfb_follower %}{% include cmfb_template %}{% endwith %}
{% with cell = cell ~ "_cmfb2", sinks = 2, follower = cmfb_follower %}{% include cmfb_template %}{% endwith %}
.subckt {{ cell }} vdd vss inp inn outp outn vcm ibias
xbias {{ bias_ports }} {{ cell }}_bias
* Gm1 drives node 1, Gm2 loads it, Gm3 integrates it onto the outputs, Gm4 feeds the outputs back.
* Only Gm1 and Gm4 set the DC gain, so Gm2 and Gm3 have the smaller stage.
xgm1 inp inn i1p i1n nb ps vdd vss {{ cell }}_gm
xgm2 n1n n1p i1p i1n nbs pss vdd vss {{ cell }}_gms
xgm3 n1p n1n i2p i2n nbs pss vdd vss {{ cell }}_gms
xgm4 outn outp i1p i1n nb ps vdd vss {{ cell }}_gm
* Gm1, Gm2 and Gm4 share node 1's mirrors, so a mismatch of those mirrors scales Gm1 and Gm4 alike
* and leaves the DC gain Gm1 / Gm4 alone.
xmirror1 i1p i1n n1p n1n cm1 vdd vss {{ cell }}_mirror1
xmirror2 i2p i2n outp outn cm2 vdd vss {{ cell }}_mirror2
xcmfb1 n1p n1n vcm cm1 pb vdd vss {{ cell }}_cmfb1
xcmfb2 outp outn vcm cm2 pb vdd vss {{ cell }}_cmfb2
{% if c1.gates or c2.gates %}* gate capacitance from each node to vss, one instance a unit
{% endif -%}
{% for i in range(c1.gates) %}XG1P_{{ i + 1 }} vss n1p vss vss {{ c1.gate.model }} {{ c1.gate.params }}
XG1N_{{ i + 1 }} vss n1n vss vss {{ c1.gate.model }} {{ c1.gate.params }}
{% endfor -%}
{% for i in range(c2.gates) %}XG2P_{{ i + 1 }} vss outp vss vss {{ c2.gate.model }} {{ c2.gate.params }}
XG2N_{{ i + 1 }} vss outn vss vss {{ c2.gate.model }} {{ c2.gate.params }}
{% endfor -%}
* floating capacitors, one instance a unit
{% for i in range(c1.units) %}XC1_{{ i + 1 }} {{ "n1p n1n" if i is even else "n1n n1p" }} {{ cap.model }} {{ cap.params }}
{% endfor -%}
{% for i in range(c2.units) %}XC2_{{ i + 1 }} {{ "outp outn" if i is even else "outn outp" }} {{ cap.model }} {{ cap.params }}
{% endfor -%}
.ends {{ cell }}
