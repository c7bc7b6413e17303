stress flattening case
.subckt inner a b c
xm1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
cw a 0 1f
.ends inner
.subckt outer p q
xi1 p q 0 inner
xi2 q p q inner
xcap p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcell p 0 0 vdd vdd q sky130_fd_sc_hd__inv_1
.ends outer
vp n1 0 1
xtop n1 n2 outer
.control
tran 1n 10n
.endc
.end
