* The cells of a bench
* th_sampler
.subckt th_sampler vdd vss inp inn phi phib ct hold_p hold_n
xswp    hold_p gp          inp     vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=8
xh1p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
.ends th_sampler
