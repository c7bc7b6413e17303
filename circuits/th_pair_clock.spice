* ------------------------------------------------------------------------
* th_pair_clock.spice    Clock, modes and switch drivers of the pair
* ------------------------------------------------------------------------

.subckt th_pair_clock vdd vss clk track_on hold_on phi_a phib_a ct_a phi_b phib_b ct_b
+ ack_track ack_hold newest_b

* clock input buffers
* One clkb serves the phib gating of both channels. clkinv_4 drives the two
* gate inputs about as fast as the clkinv_2 of th_clock drives one.
xinclk  clk                      vss vss vdd vdd clkb            sky130_fd_sc_hd__clkinv_4
* clkinv_4 drives eleven flop and latch clock pins
xinreg  clk                      vss vss vdd vdd clkb_reg        sky130_fd_sc_hd__clkinv_4

* two-flop synchronisers
xtrack1 clkb_reg track_on        vss vss vdd vdd track_s1        sky130_fd_sc_hd__dfxtp_1
xtrack2 clkb_reg track_s1        vss vss vdd vdd track_s2        sky130_fd_sc_hd__dfxtp_1
xhold1  clkb_reg hold_on         vss vss vdd vdd hold_s1         sky130_fd_sc_hd__dfxtp_1
xhold2  clkb_reg hold_s1         vss vss vdd vdd hold_s2         sky130_fd_sc_hd__dfxtp_1

* continuous-track request, forced hold wins
xtnext  hold_s2  track_s2        vss vss vdd vdd track_next      sky130_fd_sc_hd__and2b_1

* ------------------------------------------------------------------------
* channel flop
* ------------------------------------------------------------------------

* select_a is high while channel B holds the newer sample, so channel A tracks
* in the next high half of clk. The flop advances on every falling edge at
* which the selected channel takes a sample. It stands still in forced hold
* and while the selected channel stays in continuous track, so newest_b keeps
* naming the channel that holds the last normal sample.
xctsel  ct_reg_b ct_reg_a select_a  vss vss vdd vdd ct_reg_sel   sky130_fd_sc_hd__mux2_1
xadv    track_next ct_reg_sel mode_hold  vss vss vdd vdd advance  sky130_fd_sc_hd__a21oi_1
xselnx  select_a advance         vss vss vdd vdd select_next     sky130_fd_sc_hd__xor2_1
xsel    clkb_reg select_next     vss vss vdd vdd select_a select_b  sky130_fd_sc_hd__dfxbp_1
xnewest select_a                 vss vss vdd vdd newest_b        sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------
* continuous track, one register a channel
* ------------------------------------------------------------------------

* The request sets both registers at one falling edge. Once it is withdrawn,
* each register is cleared only at the falling edge that ends its own
* channel's selected high half, so each channel leaves continuous track at
* its own sampling edge and never between two of them.
xctnxa  ct_reg_a select_b track_next  vss vss vdd vdd ct_next_a  sky130_fd_sc_hd__a21o_1
xctnxb  ct_reg_b select_a track_next  vss vss vdd vdd ct_next_b  sky130_fd_sc_hd__a21o_1
xctrga  clkb_reg ct_next_a       vss vss vdd vdd ct_reg_a        sky130_fd_sc_hd__dfxtp_1
xctrgb  clkb_reg ct_next_b       vss vss vdd vdd ct_reg_b        sky130_fd_sc_hd__dfxtp_1

* entry latches, open while clk is high
* Entry waits for the rising edge, as in th_clock. Taken straight from the
* register, continuous track would follow the falling edge and cut a runt low
* pulse into the phi of the channel that has just sampled.
* Exit comes straight from the register through the nand, just after the
* channel's own falling edge. ct falls with phi, and the channel's hold-down
* turns the switch off about 0.9 ns after the edge, as the continuous-track
* clamp lets go. That sample is not bootstrapped, and forced hold never keeps
* it.
xlata   ct_reg_a clkb_reg        vss vss vdd vdd ct_lat_a        sky130_fd_sc_hd__dlxtn_1
xlatb   ct_reg_b clkb_reg        vss vss vdd vdd ct_lat_b        sky130_fd_sc_hd__dlxtn_1
xtrna   ct_reg_a ct_lat_a        vss vss vdd vdd track_bar_a     sky130_fd_sc_hd__nand2_1
xtrnb   ct_reg_b ct_lat_b        vss vss vdd vdd track_bar_b     sky130_fd_sc_hd__nand2_1
xtria   track_bar_a              vss vss vdd vdd track_a         sky130_fd_sc_hd__inv_1
xtrib   track_bar_b              vss vss vdd vdd track_b         sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------
* forced hold
* ------------------------------------------------------------------------

* forced hold only through normal mode
* Forced hold waits until both registers have read clear at two falling
* edges. Each channel then has had one bootstrapped track phase after its
* release, and forced hold begins at the end of the second one, three falling
* edges after the first channel left continuous track.
xnotr   ct_reg_a ct_reg_b        vss vss vdd vdd no_track        sky130_fd_sc_hd__nor2_1
xwnotr  clkb_reg no_track        vss vss vdd vdd was_no_track    sky130_fd_sc_hd__dfxtp_1
xhnext  hold_s2  no_track was_no_track  vss vss vdd vdd hold_next  sky130_fd_sc_hd__and3_1
xmhold  clkb_reg hold_next       vss vss vdd vdd mode_hold mode_hold_b  sky130_fd_sc_hd__dfxbp_1

* ------------------------------------------------------------------------
* channel enables
* ------------------------------------------------------------------------

* A channel is enabled while it is selected or in continuous track, and not
* in forced hold. Every input is a register on the falling edge, so each
* enable settles in the low half of clk, ahead of the track phase it gates.
xdisa   select_a ct_reg_a mode_hold_b  vss vss vdd vdd disable_a  sky130_fd_sc_hd__o21ai_1
xdisb   select_b ct_reg_b mode_hold_b  vss vss vdd vdd disable_b  sky130_fd_sc_hd__o21ai_1
xena    disable_a                vss vss vdd vdd enable_a        sky130_fd_sc_hd__inv_1
xenb    disable_b                vss vss vdd vdd enable_b        sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------
* channel A gating and drivers
* ------------------------------------------------------------------------

* Both channels have the gating and drivers of th_clock, with the channel
* enable in place of the forced-hold register, the same cells and the same
* loads.
xgnor1a clk              track_a      vss vss vdd vdd clk_or_track_bar_a  sky130_fd_sc_hd__nor2_2
xgnor2a clk_or_track_bar_a disable_a  vss vss vdd vdd drive_phi_a   sky130_fd_sc_hd__nor2_4
xgnan1a clkb             track_bar_a  vss vss vdd vdd clk_or_track_a  sky130_fd_sc_hd__nand2_2
xgnan2a clk_or_track_a   enable_a     vss vss vdd vdd drive_phib_a  sky130_fd_sc_hd__nand2_2

xdphi1a  drive_phi_a             vss vss vdd vdd phi_a           sky130_fd_sc_hd__buf_16
xdphi2a  drive_phi_a             vss vss vdd vdd phi_a           sky130_fd_sc_hd__buf_16
xdphib1a drive_phib_a            vss vss vdd vdd phib_a          sky130_fd_sc_hd__buf_16
xdphib2a drive_phib_a            vss vss vdd vdd phib_a          sky130_fd_sc_hd__buf_16

xctga   track_bar_a mode_hold    vss vss vdd vdd ct_drive_a      sky130_fd_sc_hd__nor2_1
xdcta   ct_drive_a               vss vss vdd vdd ct_a            sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------
* channel B gating and drivers
* ------------------------------------------------------------------------

xgnor1b clk              track_b      vss vss vdd vdd clk_or_track_bar_b  sky130_fd_sc_hd__nor2_2
xgnor2b clk_or_track_bar_b disable_b  vss vss vdd vdd drive_phi_b   sky130_fd_sc_hd__nor2_4
xgnan1b clkb             track_bar_b  vss vss vdd vdd clk_or_track_b  sky130_fd_sc_hd__nand2_2
xgnan2b clk_or_track_b   enable_b     vss vss vdd vdd drive_phib_b  sky130_fd_sc_hd__nand2_2

xdphi1b  drive_phi_b             vss vss vdd vdd phi_b           sky130_fd_sc_hd__buf_16
xdphi2b  drive_phi_b             vss vss vdd vdd phi_b           sky130_fd_sc_hd__buf_16
xdphib1b drive_phib_b            vss vss vdd vdd phib_b          sky130_fd_sc_hd__buf_16
xdphib2b drive_phib_b            vss vss vdd vdd phib_b          sky130_fd_sc_hd__buf_16

xctgb   track_bar_b mode_hold    vss vss vdd vdd ct_drive_b      sky130_fd_sc_hd__nor2_1
xdctb   ct_drive_b               vss vss vdd vdd ct_b            sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------
* acknowledge
* ------------------------------------------------------------------------

* ack_track stays high until the second channel has left continuous track
xacktr  ct_drive_a ct_drive_b    vss vss vdd vdd ack_track       sky130_fd_sc_hd__or2_1
xackhd  mode_hold                vss vss vdd vdd ack_hold        sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------
* estimated wiring
* ------------------------------------------------------------------------

* The kit's cell netlists carry no junction areas, so each value is local
* wiring plus the drain junctions of the cell that drives the net. Nets of
* the two channels carry equal values.
cwclkb   clkb                 vss  5f
cwclkr   clkb_reg             vss  12f
cwts1    track_s1             vss  2f
cwts2    track_s2             vss  2f
cwhs1    hold_s1              vss  2f
cwhs2    hold_s2              vss  3f
cwtn     track_next           vss  4f
cwctsel  ct_reg_sel           vss  2f
cwadv    advance              vss  2f
cwseln   select_next          vss  2f
cwsela   select_a             vss  5f
cwselb   select_b             vss  4f
cwnotr   no_track             vss  3f
cwwnotr  was_no_track         vss  2f
cwhn     hold_next            vss  2f
cwmh     mode_hold            vss  5f
cwmhb    mode_hold_b          vss  3f
cwackt   ack_track            vss  2f
cwackh   ack_hold             vss  2f
cwnew    newest_b             vss  2f

cwctnxa  ct_next_a            vss  2f
cwctrga  ct_reg_a             vss  4f
cwlata   ct_lat_a             vss  2f
cwtrba   track_bar_a          vss  3f
cwtra    track_a              vss  2f
cwdisa   disable_a            vss  3f
cwena    enable_a             vss  2f
cwcotba  clk_or_track_bar_a   vss  3f
cwcota   clk_or_track_a       vss  3f
cwdpa    drive_phi_a          vss  5f
cwdpba   drive_phib_a         vss  4f
cwphia   phi_a                vss  18f
cwphiba  phib_a               vss  18f
cwctda   ct_drive_a           vss  3f
cwcta    ct_a                 vss  6f

cwctnxb  ct_next_b            vss  2f
cwctrgb  ct_reg_b             vss  4f
cwlatb   ct_lat_b             vss  2f
cwtrbb   track_bar_b          vss  3f
cwtrb    track_b              vss  2f
cwdisb   disable_b            vss  3f
cwenb    enable_b             vss  2f
cwcotbb  clk_or_track_bar_b   vss  3f
cwcotb   clk_or_track_b       vss  3f
cwdpb    drive_phi_b          vss  5f
cwdpbb   drive_phib_b         vss  4f
cwphib   phi_b                vss  18f
cwphibb  phib_b               vss  18f
cwctdb   ct_drive_b           vss  3f
cwctb    ct_b                 vss  6f

.ends th_pair_clock
