* two strips of nine series gates, 4 um wide, 10 um then eight of 20 um, the bias's replica sources
.subckt lpf2_strips a b g vdd
Xs1h a g s1_x vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=10 nf=1
Xs1l s1_x g s1_x1 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs1l2 s1_x1 g s1_x2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs1l3 s1_x2 g s1_x3 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs1l4 s1_x3 g s1_x4 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs1l5 s1_x4 g s1_x5 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs1l6 s1_x5 g s1_x6 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs1l7 s1_x6 g s1_x7 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs1l8 s1_x7 g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2h b g s2_x vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=10 nf=1
Xs2l s2_x g s2_x1 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2l2 s2_x1 g s2_x2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2l3 s2_x2 g s2_x3 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2l4 s2_x3 g s2_x4 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2l5 s2_x4 g s2_x5 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2l6 s2_x5 g s2_x6 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2l7 s2_x6 g s2_x7 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
Xs2l8 s2_x7 g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=20 nf=1
.ends lpf2_strips
