* ------------------------------------------------------------------------
* th_follower.spice    PMOS source followers with cascode sources
* ------------------------------------------------------------------------

.subckt th_follower vdd vss hold_p hold_n vbp vbpc outp outn

* positive side
* 300/0.5 lvt: W L of 150 um2 for offset, gm near 3.5 mS at 300 uA in moderate inversion
xfp     vss    hold_p  outp    outp    sky130_fd_pr__pfet_01v8_lvt  w=300  l=0.5  nf=20
+ as=45.2  ad=45.2  ps=333.6  pd=333.6
* cascode current source, 20 fingers of the 9.6 um bias device in th_bias
* width keeps vdsat near 0.2 V for headroom at ss_000C_1v71_rlo, long for rds and matching
xcsp    srcp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=192  l=1    nf=20
+ as=29.2  ad=29.2  ps=207.7  pd=207.7
xccp    outp   vbpc    srcp    vdd     sky130_fd_pr__pfet_01v8      w=192  l=0.5  nf=20
+ as=29.2  ad=29.2  ps=207.7  pd=207.7

* negative side
xfn     vss    hold_n  outn    outn    sky130_fd_pr__pfet_01v8_lvt  w=300  l=0.5  nf=20
+ as=45.2  ad=45.2  ps=333.6  pd=333.6
xcsn    srcn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=192  l=1    nf=20
+ as=29.2  ad=29.2  ps=207.7  pd=207.7
xccn    outn   vbpc    srcn    vdd     sky130_fd_pr__pfet_01v8      w=192  l=0.5  nf=20
+ as=29.2  ad=29.2  ps=207.7  pd=207.7

* estimated wiring
cwsp    srcp   vss     5f
cwsn    srcn   vss     5f
cwop    outp   vss     20f
cwon    outn   vss     20f

.ends th_follower
