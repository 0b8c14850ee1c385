* stand-in for lpf2 with a known distortion, common-mode offsets and output noise
.subckt lpf2 vdd vss inp inn outp outn vcm ibias c2=0.1 c3=2 cm1=0 cm2=0 rout=1meg

* differential output vd + c2 vd^2 + c3 vd^3, each side through its own resistor
* powers are written as products, because ngspice takes x^3 as abs(x)^3
Bp sourcep vss V = v(vcm) + cm2 + (v(inp, inn) + (c2 + c3 * v(inp, inn)) * v(inp, inn) * v(inp, inn)) / 2
Bn sourcen vss V = v(vcm) + cm2 - (v(inp, inn) + (c2 + c3 * v(inp, inn)) * v(inp, inn) * v(inp, inn)) / 2
Rp sourcep outp {rout}
Rn sourcen outn {rout}

* node 1 held off vcm by cm1
B1p n1p vss V = v(vcm) + cm1
B1n n1n vss V = v(vcm) + cm1

Rbias ibias vss 1meg
.ends lpf2
