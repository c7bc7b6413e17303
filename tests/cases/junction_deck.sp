junction bias case
.subckt side vdd vss d1 s1 d2 s2 well body
xn      d1  g  s1  vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xp      d2  g  s2  well  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xr      d1  d2  body     sky130_fd_pr__res_high_po  w=0.35  l=3
xc      d2  vss          sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xcell   g  vss vss vdd vdd d1  sky130_fd_sc_hd__inv_1
.ends side
vsup vdd 0 1.8
xtop vdd 0 a b c e well body side
.control
tran 1n 10n
.endc
.end
