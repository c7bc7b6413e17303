cunning_hold test modes through th_ctrl, entered and left at one clk phase

* mode (1 continuous track, 2 forced hold, 3 bias measure) and update_clk (the
* clk level while each update lands) come from the row's conditions.
.include ctrl_harness.inc
.param vdd=1.8

* ---------------------------------------------------------------- schedule
* wait field of every frame, in units of 16 tck cycles
.param wait_units = 0
.param wait_cycles = {16*(wait_units + 1)}

* tck rises at tck_delay + 20n k and falls 10 ns later. The mode lines change
* about 0.6 ns after a rising tck edge, in mid-high (clk high 2.05 to 7.05 ns
* of each period) or in mid-low.
.param tck_delay = {3.5n + 5n*(1 - update_clk)}
.func  tr(k) = {tck_delay + 0.1n + 20n*k}
.func  tf(k) = {tck_delay + 10.1n + 20n*k}
.func  bit(frame, weight) = {floor(frame/weight) - 2*floor(frame/(2*weight))}

* updates, in tck cycles: A enters the mode and B, after the expected strobe
* and a margin of two to three cycles, returns to normal. In continuous track
* the clk then stops, C enters continuous track and D forced hold while it is
* stopped, and the clk restarts once D has raised hold_on and waited. The run
* ends 60 ns after B, about three clk periods past ack_hold's fall, or about
* 60 ns after the strobe that follows the restart.
.param frame_a = {mode*64 + wait_units}
.param frame_c = {64 + wait_units}
.param frame_d = {128 + wait_units}
.param update_a = 9
.param update_b = {update_a + (mode == 2 ? 2*wait_cycles + 7 : wait_cycles + 7)}
.param update_c = {update_b + 12}
.param update_d = {update_c + wait_cycles + 8}
.param restart  = {tr(update_d + 2*wait_cycles + 8)}
.param clk_stop      = {mode == 1 ? floor((tr(update_b) + 150n - 2n)/10n) : 1e6}
.param clk_stop_high = {update_clk}
.param clk_restart   = {mode == 1 ? 2n + 10n*ceil((restart - 2n)/10n) : 2n + 10n*(clk_stop + 1)}
.param stop_time     = {mode == 1 ? clk_restart + 20n*(wait_cycles + 6) : tr(update_b) + 60n}

* frame values, for the measurement
vmode    modecode  0  {mode}
vwait    waitcode  0  {wait_units}

* 0.4 V differential, constant
vinp     sourcep   0  0.5
vinn     sourcen   0  0.1

* tester pins start discharged, the far side for the follower, whose pull-up
* is its 300 uA current source
.ic v(test_p)=0 v(test_n)=0

* ---------------------------------------------------------------- tester
* Each frame is shifted most significant bit first, and tsen falls on the
* falling tck edge before its update.
vtsen    tsensrc   0  pwl(0 0
+ {tf(update_a - 9)} 0 {tf(update_a - 9) + 200p} {vdd} {tf(update_a - 1)} {vdd} {tf(update_a - 1) + 200p} 0
+ {tf(update_b - 9)} 0 {tf(update_b - 9) + 200p} {vdd} {tf(update_b - 1)} {vdd} {tf(update_b - 1) + 200p} 0
+ {tf(update_c - 9)} 0 {tf(update_c - 9) + 200p} {vdd} {tf(update_c - 1)} {vdd} {tf(update_c - 1) + 200p} 0
+ {tf(update_d - 9)} 0 {tf(update_d - 9) + 200p} {vdd} {tf(update_d - 1)} {vdd} {tf(update_d - 1) + 200p} 0)

vtdi     tdisrc    0  pwl(0 0
+ {tf(update_a - 9)} 0 {tf(update_a - 9) + 200p} {vdd*bit(frame_a, 128)}
+ {tf(update_a - 8)} {vdd*bit(frame_a, 128)} {tf(update_a - 8) + 200p} {vdd*bit(frame_a, 64)}
+ {tf(update_a - 7)} {vdd*bit(frame_a, 64)}  {tf(update_a - 7) + 200p} {vdd*bit(frame_a, 32)}
+ {tf(update_a - 6)} {vdd*bit(frame_a, 32)}  {tf(update_a - 6) + 200p} {vdd*bit(frame_a, 16)}
+ {tf(update_a - 5)} {vdd*bit(frame_a, 16)}  {tf(update_a - 5) + 200p} {vdd*bit(frame_a, 8)}
+ {tf(update_a - 4)} {vdd*bit(frame_a, 8)}   {tf(update_a - 4) + 200p} {vdd*bit(frame_a, 4)}
+ {tf(update_a - 3)} {vdd*bit(frame_a, 4)}   {tf(update_a - 3) + 200p} {vdd*bit(frame_a, 2)}
+ {tf(update_a - 2)} {vdd*bit(frame_a, 2)}   {tf(update_a - 2) + 200p} {vdd*bit(frame_a, 1)}
+ {tf(update_a - 1)} {vdd*bit(frame_a, 1)}   {tf(update_a - 1) + 200p} 0
+ {tf(update_c - 9)} 0 {tf(update_c - 9) + 200p} {vdd*bit(frame_c, 128)}
+ {tf(update_c - 8)} {vdd*bit(frame_c, 128)} {tf(update_c - 8) + 200p} {vdd*bit(frame_c, 64)}
+ {tf(update_c - 7)} {vdd*bit(frame_c, 64)}  {tf(update_c - 7) + 200p} {vdd*bit(frame_c, 32)}
+ {tf(update_c - 6)} {vdd*bit(frame_c, 32)}  {tf(update_c - 6) + 200p} {vdd*bit(frame_c, 16)}
+ {tf(update_c - 5)} {vdd*bit(frame_c, 16)}  {tf(update_c - 5) + 200p} {vdd*bit(frame_c, 8)}
+ {tf(update_c - 4)} {vdd*bit(frame_c, 8)}   {tf(update_c - 4) + 200p} {vdd*bit(frame_c, 4)}
+ {tf(update_c - 3)} {vdd*bit(frame_c, 4)}   {tf(update_c - 3) + 200p} {vdd*bit(frame_c, 2)}
+ {tf(update_c - 2)} {vdd*bit(frame_c, 2)}   {tf(update_c - 2) + 200p} {vdd*bit(frame_c, 1)}
+ {tf(update_c - 1)} {vdd*bit(frame_c, 1)}   {tf(update_c - 1) + 200p} 0
+ {tf(update_d - 9)} 0 {tf(update_d - 9) + 200p} {vdd*bit(frame_d, 128)}
+ {tf(update_d - 8)} {vdd*bit(frame_d, 128)} {tf(update_d - 8) + 200p} {vdd*bit(frame_d, 64)}
+ {tf(update_d - 7)} {vdd*bit(frame_d, 64)}  {tf(update_d - 7) + 200p} {vdd*bit(frame_d, 32)}
+ {tf(update_d - 6)} {vdd*bit(frame_d, 32)}  {tf(update_d - 6) + 200p} {vdd*bit(frame_d, 16)}
+ {tf(update_d - 5)} {vdd*bit(frame_d, 16)}  {tf(update_d - 5) + 200p} {vdd*bit(frame_d, 8)}
+ {tf(update_d - 4)} {vdd*bit(frame_d, 8)}   {tf(update_d - 4) + 200p} {vdd*bit(frame_d, 4)}
+ {tf(update_d - 3)} {vdd*bit(frame_d, 4)}   {tf(update_d - 3) + 200p} {vdd*bit(frame_d, 2)}
+ {tf(update_d - 2)} {vdd*bit(frame_d, 2)}   {tf(update_d - 2) + 200p} {vdd*bit(frame_d, 1)}
+ {tf(update_d - 1)} {vdd*bit(frame_d, 1)}   {tf(update_d - 1) + 200p} 0)

* ngspice drops trtol to 1 in any deck with XSPICE devices, which nearly
* doubles the steps at every clk edge. xtrtol puts it back at its default of
* 7, and the step may reach 1 ns while clk is stopped.
.tran 100p {stop_time} 0 1n
.control
set xtrtol=7
save v(vdd) v(clk) v(tck) v(tsen) v(sourcep) v(sourcen) v(outp) v(outn) v(test_p) v(test_n)
+ i(vtesti) @m.xdut.xbias.xna.msky130_fd_pr__nfet_01v8[id] v(strobe) v(track_on) v(hold_on)
+ v(out_sel) v(bias_sel) v(ack_track) v(ack_hold) v(modecode) v(waitcode)
run
let reference = @m.xdut.xbias.xna.msky130_fd_pr__nfet_01v8[id]
let test_current = i(vtesti)
write testmode.raw v(vdd) v(clk) v(tck) v(tsen) v(sourcep) v(sourcen) v(outp) v(outn) v(test_p) v(test_n)
+ test_current reference v(strobe) v(track_on) v(hold_on) v(out_sel) v(bias_sel) v(ack_track) v(ack_hold)
+ v(modecode) v(waitcode)
.endc
.end
