* The cells of a bench
* th_sampler, extracted by Magic
.subckt th_sampler vdd vss inp inn phi phib ct hold_p hold_n
X0 hold_p vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 hold_p gp inp vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3 l=0.15
C0 hold_p vss 4.1f
C1 gp vss 2.2f
.ends

* th_follower
.subckt th_follower vdd vss hold_p hold_n vbp vbpc outp outn
cwop    outp   vss     20f
.ends th_follower
