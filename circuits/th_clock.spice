* ------------------------------------------------------------------------
* th_clock.spice    Clock buffer, mode register and switch drivers
* ------------------------------------------------------------------------

.subckt th_clock vdd vss clk track_on hold_on phi phib ct ack_track ack_hold

* clock input buffers
* clkinv_2 for the phib gating, separate from the register clock so that
* flop loading does not move the phib edge against phi
xinclk  clk                      vss vss vdd vdd clkb            sky130_fd_sc_hd__clkinv_2
* clkinv_2 drives eight flop and latch clock pins
xinreg  clk                      vss vss vdd vdd clkb_reg        sky130_fd_sc_hd__clkinv_2

* two-flop synchronisers
xtrack1 clkb_reg track_on        vss vss vdd vdd track_s1        sky130_fd_sc_hd__dfxtp_1
xtrack2 clkb_reg track_s1        vss vss vdd vdd track_s2        sky130_fd_sc_hd__dfxtp_1
xhold1  clkb_reg hold_on         vss vss vdd vdd hold_s1         sky130_fd_sc_hd__dfxtp_1
xhold2  clkb_reg hold_s1         vss vss vdd vdd hold_s2         sky130_fd_sc_hd__dfxtp_1

* mode register, falling clk edge
* hold_s2 masks track_s2, so forced hold wins when both lines are high
xnext   hold_s2  track_s2        vss vss vdd vdd track_next_b    sky130_fd_sc_hd__or2b_1
xmtrack clkb_reg track_next_b    vss vss vdd vdd mode_track_b    sky130_fd_sc_hd__dfxtp_1
xmhold  clkb_reg hold_next       vss vss vdd vdd mode_hold mode_hold_b  sky130_fd_sc_hd__dfxbp_1

* forced hold only through normal mode
* In continuous track the switch gates sit at vdd and the boost capacitors are
* not charged to vdd, so a sample taken at the end of continuous track is not
* bootstrapped. Forced hold is therefore held off until the register has shown
* no continuous track for two falling edges. The first normal sample then
* recharges the boost capacitors in its hold phase, and forced hold begins at
* the end of the bootstrapped track phase that follows.
* mode_track_b one falling edge late
xwtrack clkb_reg mode_track_b    vss vss vdd vdd was_track_b     sky130_fd_sc_hd__dfxtp_1
* forced hold only after two edges without continuous track
xhnext  hold_s2  mode_track_b was_track_b  vss vss vdd vdd hold_next  sky130_fd_sc_hd__and3_1

* track latch, open while clk is high
* Continuous track is passed on only while clk is high, where phi is high
* anyway. Taken straight from the register, it would rise just after the
* falling clk edge and cut a runt low pulse into phi.
xlatch  mode_track_b clkb_reg    vss vss vdd vdd track_b track   sky130_fd_sc_hd__dlxbn_1

* phi gating
* Two NOR stages here against three NAND-type stages on phib. The NOR pull-up
* stacks make each stage about as slow as two of the other path, so both paths
* match over process without a designed non-overlap.
xgnor1  clk            track     vss vss vdd vdd clk_or_track_b  sky130_fd_sc_hd__nor2_2
* nor2_4 drives both driver inputs
xgnor2  clk_or_track_b mode_hold vss vss vdd vdd drive_phi       sky130_fd_sc_hd__nor2_4

* phib gating
xgnand1 clkb         track_b     vss vss vdd vdd clk_or_track    sky130_fd_sc_hd__nand2_2
xgnand2 clk_or_track mode_hold_b vss vss vdd vdd drive_phib      sky130_fd_sc_hd__nand2_2

* switch drivers
* Two buf_16 per side give 21 um of NMOS, for a phi fall under 100 ps into
* 200 fF at the slow corner. Both sides use the same cells and load.
xdphi1  drive_phi                vss vss vdd vdd phi             sky130_fd_sc_hd__buf_16
xdphi2  drive_phi                vss vss vdd vdd phi             sky130_fd_sc_hd__buf_16
xdphib1 drive_phib               vss vss vdd vdd phib            sky130_fd_sc_hd__buf_16
xdphib2 drive_phib               vss vss vdd vdd phib            sky130_fd_sc_hd__buf_16

* continuous-track drive and acknowledge
xctgate track_b mode_hold        vss vss vdd vdd ct_drive        sky130_fd_sc_hd__nor2_1
* buf_4 for up to 200 fF on ct, whose edges are not timed
xdct    ct_drive                 vss vss vdd vdd ct              sky130_fd_sc_hd__buf_4
xacktr  ct_drive                 vss vss vdd vdd ack_track       sky130_fd_sc_hd__buf_1
xackhd  mode_hold                vss vss vdd vdd ack_hold        sky130_fd_sc_hd__buf_1

* estimated wiring
* The kit's cell netlists carry no junction areas, so each value is local
* wiring plus the drain junctions of the cell that drives the net.
cwclkb   clkb             vss  3f
cwclkr   clkb_reg         vss  9f
cwts1    track_s1         vss  2f
cwts2    track_s2         vss  2f
cwhs1    hold_s1          vss  2f
cwhs2    hold_s2          vss  3f
cwtn     track_next_b     vss  2f
cwmt     mode_track_b     vss  3f
cwmh     mode_hold        vss  4f
cwmhb    mode_hold_b      vss  2f
cwwt     was_track_b      vss  2f
cwhn     hold_next        vss  2f
cwtb     track_b          vss  3f
cwtr     track            vss  2f
cwcotb   clk_or_track_b   vss  3f
cwcot    clk_or_track     vss  3f
cwdp     drive_phi        vss  5f
cwdpb    drive_phib       vss  4f
cwphi    phi              vss  18f
cwphib   phib             vss  18f
cwctd    ct_drive         vss  3f
cwct     ct               vss  6f
cwackt   ack_track        vss  2f
cwackh   ack_hold         vss  2f

.ends th_clock
