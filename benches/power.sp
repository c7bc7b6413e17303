cunning_hold power in normal mode with a full-scale tone

.include harness.inc
.param vdd=1.8

vinp    sourcep   0  sin(0.3  0.25 47.65625meg)
vinn    sourcen   0  sin(0.3 -0.25 47.65625meg)
vtrack  track_on  0  0
vhold   hold_on   0  0

* six clock periods after a four-period warm-up
* The step follows the truncation error and may reach 1 ns where nothing
* moves.
.tran 10p 102n 0 1n
.meas tran supply_a avg i(vsup) from=42n to=102n
.meas tran power_mw param='-supply_a*vdd*1e3'
.end
