cunning_hold droop over 1 us of forced hold entered through th_ctrl

.include ctrl_harness.inc
.param vdd=1.8

* ---------------------------------------------------------------- schedule
* One forced-hold frame (mode 10, wait field wait_units) with its update at
* tck cycle 9, in mid-high of clk. th_ctrl raises out_sel at the update and
* hold_on 16 (wait_units + 1) cycles later, and th_clock enters forced hold
* at a falling clk edge about three clk periods after that.
.param wait_units = 0
.param wait_cycles = {16*(wait_units + 1)}
.param tck_delay = 3.5n
.func  tr(k) = {tck_delay + 0.1n + 20n*k}
.func  tf(k) = {tck_delay + 10.1n + 20n*k}
.func  bit(frame, weight) = {floor(frame/weight) - 2*floor(frame/(2*weight))}
.param frame = {128 + wait_units}
.param update = 9

* the clk runs throughout
.param clk_stop = 1e6
.param clk_stop_high = 0
.param clk_restart = {2n + 10n*(clk_stop + 1)}

* step 80 ns after hold_on, once forced hold is in force; window from 100 ns
* after the step
.param step = {tr(update + wait_cycles + 4)}
.param stop_time = {step + 1115n}

* track +full scale, then -full scale
vinp     sourcep   0  pwl(0 0.55 {step} 0.55 {step + 500p} 0.05)
vinn     sourcen   0  pwl(0 0.05 {step} 0.05 {step + 500p} 0.55)

* ---------------------------------------------------------------- tester
vtsen    tsensrc   0  pwl(0 0
+ {tf(update - 9)} 0 {tf(update - 9) + 200p} {vdd} {tf(update - 1)} {vdd} {tf(update - 1) + 200p} 0)
vtdi     tdisrc    0  pwl(0 0
+ {tf(update - 9)} 0 {tf(update - 9) + 200p} {vdd*bit(frame, 128)}
+ {tf(update - 8)} {vdd*bit(frame, 128)} {tf(update - 8) + 200p} {vdd*bit(frame, 64)}
+ {tf(update - 7)} {vdd*bit(frame, 64)}  {tf(update - 7) + 200p} {vdd*bit(frame, 32)}
+ {tf(update - 6)} {vdd*bit(frame, 32)}  {tf(update - 6) + 200p} {vdd*bit(frame, 16)}
+ {tf(update - 5)} {vdd*bit(frame, 16)}  {tf(update - 5) + 200p} {vdd*bit(frame, 8)}
+ {tf(update - 4)} {vdd*bit(frame, 8)}   {tf(update - 4) + 200p} {vdd*bit(frame, 4)}
+ {tf(update - 3)} {vdd*bit(frame, 4)}   {tf(update - 3) + 200p} {vdd*bit(frame, 2)}
+ {tf(update - 2)} {vdd*bit(frame, 2)}   {tf(update - 2) + 200p} {vdd*bit(frame, 1)}
+ {tf(update - 1)} {vdd*bit(frame, 1)}   {tf(update - 1) + 200p} 0)

* ngspice drops trtol to 1 in any deck with XSPICE devices, and xtrtol puts it
* back at its default of 7. The step may reach 1 ns between the clk edges.
.tran 50p {stop_time} 0 1n
.control
set xtrtol=7
save v(vdd) v(clk) v(sourcep) v(sourcen) v(outp) v(outn) v(out_sel) v(hold_on) v(ack_hold)
run
write droop.raw v(vdd) v(clk) v(sourcep) v(sourcen) v(outp) v(outn) v(out_sel) v(hold_on) v(ack_hold)
.endc
.end
