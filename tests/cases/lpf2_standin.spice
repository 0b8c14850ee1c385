* stand-in for lpf2: a behavioural Gm-C biquad whose tail current comes through kit nfet mirrors
.subckt lpf2 vdd vss inp inn outp outn vcm ibias

* bias: ibias into a diode, mirrored 1:1 into a sense source held at vcm
Xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
Vtail vcm tail 0

* tanh transconductors, Gm = i(Vtail) / vlin, full tail current into each side
.param vlin=0.15
B1p vss n1p I = i(Vtail) * tanh((v(inp) - v(inn)) / vlin)
B1n vss n1n I = -i(Vtail) * tanh((v(inp) - v(inn)) / vlin)
B3p vss outp I = i(Vtail) * tanh((v(n1p) - v(n1n)) / vlin)
B3n vss outn I = -i(Vtail) * tanh((v(n1p) - v(n1n)) / vlin)
B4p vss n1p I = -i(Vtail) * tanh((v(outp) - v(outn)) / vlin)
B4n vss n1n I = i(Vtail) * tanh((v(outp) - v(outn)) / vlin)

* Gm2 as its resistor, so that the stand-in has noise
R2 n1p n1n {vlin / 5n}

* common-mode feedback of both nodes, 1 uS
B1cm vss n1p I = 1u * (v(vcm) - (v(n1p) + v(n1n)) / 2)
B1cn vss n1n I = 1u * (v(vcm) - (v(n1p) + v(n1n)) / 2)
B2cm vss outp I = 1u * (v(vcm) - (v(outp) + v(outn)) / 2)
B2cn vss outn I = 1u * (v(vcm) - (v(outp) + v(outn)) / 2)

* C2 = 2 C1 for Q = 0.707, fc near 100 Hz at tt
C1 n1p n1n 42.5p
C2 outp outn 85p
.ends lpf2
