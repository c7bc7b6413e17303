# cunning_hold

cunning_hold is a 100 MS/s fully differential track-and-hold for SKY130 at
1.8 V. It is the input stage in front of an accelerator's shared on-die 10-bit
ADC. Each side has a bootstrapped NMOS sampling switch onto a 1 pF MIM hold
capacitor and a PMOS source follower, whose well is tied to its source, driving
the ADC's 200 fF. The follower current comes from a self-biased constant-gm
reference through wide-swing cascode mirrors, so follower gm is set by a
res_high_po resistor rather than by threshold. A test mode routes the held
outputs and a copy of the bias current to tester pins.

```
          50 ohm                                              200 fF
 inp ----/\/\----+-[th_sampler]--hold_p--[th_follower]--outp--||-- ADC
 inn ----/\/\----+-[  p and n ]--hold_n--[  p and n  ]--outn--||-- ADC
                      ^ phi, phib, ct        ^ vbp, vbpc   |
 clk --[th_clock]-----+                      |             +--[th_testmux]-- test_p, test_n
          ^ track_on, hold_on          [th_bias]--itest-------^          \-- test_i
          |                                                  ^ out_sel, bias_sel
 tck, tdi, tsen, trst_n --[th_ctrl]-- mode lines, strobe, tdo
```

## 1 Results

The table below is condensed from `spec/table.md` of `signoff run
signoff/cunning_hold.toml` in `.ci/run` on a clean clone at revision b6c1f8c,
2026-12-26, with an empty HOME. It ended in SIGNOFF PASS, as did
`signoff/th_sampler.toml`, whose one row is added at the end, and
`signoff/cunning_hold_pair.toml` ended in SIGNOFF OPEN with pair_skew missed
and listed (section 4). The single channel's circuit is the one of revision
9e19ada, and every figure below equals that run's. Every
whole-circuit bench simulates the drawn th_sampler core extracted from its
layout (capacitance only) with the other four analog blocks from their
schematics; signoff labels such a run "on the schematic", because four of its
blocks are. The Simulated column says what each bench holds. The rows from
device_stress on are the project's own. The datasheet (`doc/datasheet.rst`)
gives the figures per corner. The crossings and the mismatch runs, made
outside CI at revision d660048 on the redrawn core with the Sparse solver,
before the benches moved to KLU, are given in cunning_hold
crossings and mismatch (`make corners-doc`). Every row is met at the five
crossings, and over 300 mismatch samples the offset lies between -3.25 and
+3.22 mV as mean plus and minus 3 sigma.

| Row | Limit | Worst | Unit | Where | Simulated | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | 0.9 to 1.05 | 0.96068 |  | tt_027C_1v80 | whole circuit, core extracted | met |
| function | 0.9 to 1.05 | 0.95973 |  | ff_100C_1v89_rlo | whole circuit, core extracted | met |
| sfdr | at least 54 | 64.802 | dB | ff_100C_1v89_rlo | whole circuit, core extracted | met |
| sfdr_stretch | at least 60 | 64.802 | dB | ff_100C_1v89_rlo | whole circuit, core extracted | met (stretch) |
| settling | at most 4 | 3.0683 | ns | ss_100C_1v71_rhi | whole circuit, core extracted | met |
| feedthrough | at most -50 | -89.371 | dB | ss_000C_1v71_rlo | whole circuit, core extracted | met (stretch) |
| droop | at most 4 | 0.28553 | mV | ff_100C_1v89_rlo | whole circuit, core extracted, th_ctrl | met |
| offset | -8 to 8 | -2.7089 | mV | tt_027C_1v80, 3sigma of 30 samples | whole circuit, core extracted | met |
| gm_spread | 0.8 to 1.2 | 1.1717 |  | ss_000C_1v71_rlo | th_bias, th_follower | met |
| bias_stability | at most -2 | -5.46 | dB | ff_100C_1v89_rlo | th_bias, th_follower | met |
| startup | at most 2 | 0.00074649 | us | ss_000C_1v71_rlo ramp_us=1 | th_bias, th_follower | met |
| power | at most 3.2 | 1.4788 | mW | tt_027C_1v80 | whole circuit, core extracted | met |
| model_agreement | at most 3 | 0.70658 | dB | ff_100C_1v89_rlo | model against whole circuit | met |
| logic_bench | at most 0 | 0 |  | no corner | th_ctrl RTL with the model | met |
| logic_reset | at most 0 | 0 |  | no corner | th_ctrl RTL | met |
| flow_setup | at least 0 | 10.09 | ns | slow corner, 5 % derate | routed th_ctrl | met |
| flow_hold | at least 0 | 0.1822 | ns | fast corner, 5 % derate | routed th_ctrl | met |
| flow_violations | at most 0 | 0 |  | both corners | routed th_ctrl | met |
| device_stress | at most 1.95 | 1.9245 | V | ff_000C_1v89_rlo | whole circuit, core extracted | met |
| device_stress_boost | at most 1.95 | 1.9296 | V | ss_100C_1v71_rhi temp=0 vdd=1.89 | whole circuit, core extracted | met |
| junction_forward | at most 0.3 | 0.20677 | V | ss_000C_1v71_rlo | whole circuit, core extracted | met |
| feedthrough_cancelled | at most -66 | -89.371 | dB | ss_000C_1v71_rlo | whole circuit, core extracted | met |
| testmux_ron | at most 2000 | 817.33 | ohm | ss_000C_1v71_rlo | th_testmux | met |
| forced_hold_error | at most 1 | 0.012692 | mV | ff_000C_1v89_rlo | whole circuit, core extracted | met |
| testmode_hold | at most 2 | 0.38754 | mV | tt_027C_1v80 mode=2 update_clk=0 | whole circuit, core extracted, th_ctrl | met |
| testmode_bias | at most 2 | 1.4548 | % | ss_000C_1v71_rlo mode=3 update_clk=1 | whole circuit, core extracted, th_ctrl | met |
| testmode_stopped_clk | at most 0 | 0 |  | tt_027C_1v80 and ss_000C_1v71_rlo | whole circuit, core extracted, th_ctrl | met |
| flow_netlist | at most 0 | 0 |  | no corner | routed th_ctrl netlist with the model | met |
| flow_lvs | at most 0 | 0 |  | no corner | routed th_ctrl | met |
| noise_poly | 0.95 to 1.05 | 0.9941 |  | ss_100C_1v71_rhi | .noise estimate | met |
| noise_held | at most 282 | 215.31 | uV | ss_100C_1v71_rhi | .noise estimate, core extracted | met |
| model_sfdr | at least 54 | 64.126 | dB | ff_100C_1v89_rlo | model | met |
| switch_ron (th_sampler sign-off) | at most 180 | 137.83 | ohm | ss_000C_1v71_rlo | th_sampler, extracted | met |

The redrawn core has a cross-coupled dummy switch on each side, so each input
couples alike to both hold nodes and the feedthrough is -89.4 dB at worst,
where the first drawing gave -50.8 dB (th_sampler drawn core, section 4).
Two figures stay open in `signoff/pending` while their rows are met. The
stress rows leave 20 mV under 1.95 V, where the review of the first circuit
asked for 30 mV. SFDR is 64.8 dB at ff_100C_1v89_rlo and 65.7 dB at
ss_000C_1v71_rlo, where the project aims at 66 dB on the extracted core.
With the pair in, CI used 188.4 CPU minutes at b6c1f8c and 216.3 at
8b77f02, over the 150 it is allowed (section 1.1).

### 1.1 CPU ledger

The table below is the ledger that `make test` prints at its end
(`runs/ledger.py`), from the CI run of section 1 (b6c1f8c), from a
clean-clone CI run at revision 8b77f02, whose circuits and benches are those
of b6c1f8c, and from the clean-clone CI run at revision 9e19ada, all on eight
cores. Each figure is
the time of a bench's run folders from first file to last, summed over its
corners, conditions and samples, with the runs of a planted fault counted
apart. Every ngspice run has one thread, and signoff ran as many at once as
it had cores. During the run at b6c1f8c two other ngspice runs of a design
study shared the machine, and the single channel's benches, whose decks and
figures did not change, took 30 to 80 % longer than at 9e19ada, so that
run's figures are upper bounds and are not the quiet CPU time. No other
simulation was started on the machine beside the run at 8b77f02.

| Bench | Runs | Minutes, b6c1f8c | Minutes, 8b77f02 | Minutes, 9e19ada |
|---|---|---|---|---|
| pair_sfdr (pair) | 5 | 44.02 | 42.87 | not built |
| pair_mismatch (pair), 30 samples and one run with nominal devices | 31 | 35.04 | 33.27 | not built |
| pair_forced_hold (pair) | 5 | 11.23 | 11.10 | not built |
| pair_crosstalk (pair) | 5 | 9.78 | 9.45 | not built |
| pair_mismatch under the planted fault pair_phib_driver (pair) | 1 | 0.85 | 0.77 | not built |
| pair_startup (pair) | 10 | 0.18 | 0.10 | not built |
| agreement | 5 | 27.80 | 30.44 | 18.91 |
| testmode | 12 | 25.16 | 20.93 | 13.87 |
| sfdr | 5 | 21.05 | 18.84 | 14.21 |
| stress | 7 | 9.63 | 11.01 | 6.69 |
| model | 5 | 9.49 | 6.52 | 6.09 |
| model, under the planted fault th_sampler_boost_width | 5 | 6.81 | 5.51 | 5.81 |
| forced_hold | 5 | 5.41 | 6.48 | 3.53 |
| offset | 30 | 5.37 | 5.25 | 3.59 |
| flow | 1 | 2.97 | 2.29 | 2.13 |
| function | 5 | 2.71 | 2.41 | 1.99 |
| droop | 1 | 2.67 | 2.62 | 1.69 |
| feedthrough | 5 | 2.46 | 2.25 | 1.72 |
| settle | 5 | 1.61 | 1.46 | 1.47 |
| logic, and under each of its two planted faults | 3 | 1.07 | 0.89 | 0.95 |
| ron (th_sampler) | 5 | 0.54 | 0.46 | 0.42 |
| gm | 5 | 0.39 | 0.42 | 0.38 |
| power | 1 | 0.18 | 0.23 | 0.19 |
| startup, and under its planted fault | 20 | 0.19 | 0.18 | 0.17 |
| noise, bias_loop, testmux, the layout fault | 13 | 0.22 | 0.14 | 0.15 |
| all runs | 195 | 226.83 | 215.89 | 83.95 |

`make test` as a whole used 188.4 CPU minutes (186.3 user, 2.1 system) at
b6c1f8c, and the whole `.ci/run` took 35 min 7 s of wall time. At 8b77f02,
with no other simulation started beside it, `make test` used 216.3 CPU
minutes (213.8 user, 2.5 system) and `.ci/run` took 32 min 43 s, so sharing
the machine does not account for the excess. Both are over the 150 CPU
minutes that CI may use with the pair. CI held to two cores was last run at
c67c82e, before the pair, and took 56 minutes for 102.4 CPU minutes. Scaled
to 216 CPU minutes that is about 118 minutes, at the edge of the 120 allowed,
and no two-core run with the pair has been made. The item stays open in
`signoff/pending` (ci_cpu_budget_pair). The pair's benches took 98 of the
216 ledger minutes at 8b77f02.

The spectrum below is the sfdr bench at tt_027C_1v80 with the extracted core, written
by `make sim`.

![held output spectrum](doc/sfdr_spectrum.png)

## 2 Blocks

The circuits are hand-written SPICE, one subcircuit a file in `circuits/`.

| Block | File | Contents |
|---|---|---|---|
| th_sampler | `circuits/th_sampler.spice` | both bootstrapped nfet_01v8 switches with a cross-coupled dummy switch each, boost capacitors, a slow bottom-plate filter a side, 1 pF cap_mim_m3_1 hold capacitors in four units each; drawn by `layout/th_sampler.tcl` (`doc/th_sampler_layout.rst`) |
| th_follower | `circuits/th_follower.spice` | two pfet_01v8_lvt followers with wide-swing cascode current sources |
| th_bias | `circuits/th_bias.spice` | constant-gm reference (K = 4, res_high_po), start-up, cascode bias, test-current leg |
| th_clock | `circuits/th_clock.spice` | clock buffers, two-flop synchronisers, falling-edge mode register, switch drivers, in sky130_fd_sc_hd cells |
| th_testmux | `circuits/th_testmux.spice` | three transmission gates with their enable inverters |
| top | `circuits/cunning_hold.spice` | the five blocks with estimated wire loads between them |
| th_pair_clock | `circuits/th_pair_clock.spice` | the pair's clock: buffers, synchronisers, mode register, channel flop, a gate and driver chain a channel, in sky130_fd_sc_hd cells |
| pair top | `circuits/cunning_hold_pair.spice` | two th_sampler and th_follower channels on one th_bias and one th_pair_clock (section 4) |
| th_ctrl | `rtl/th_ctrl.sv` | serial test-mode controller in SystemVerilog, placed and routed by `flow/run.sh` on sky130_fd_sc_hd (`doc/th_ctrl.rst`) |
| model | `model/cunning_hold_model.sv` | real-number model of the whole track-and-hold, its parameters characterised per corner by `measure/characterise.py` (`doc/model.rst`) |

The drawn th_sampler core is 164.46 um by 69.00 um, 11348 um2 (the figure
th_sampler.area_um2 of `signoff run signoff/th_sampler.toml` in the run
above). Its picture below is written by `make layout-png`.

![th_sampler layout](doc/th_sampler_layout.png)

The testbenches are plain ngspice decks in `benches/`, and the measurements are
Python in `measure/` with pytest tests in `tests/`.

## 3 Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches at the corners of
`signoff/cunning_hold.limits.toml` and holds each figure to the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. Rows not yet met
and parts not yet built are listed in `signoff/pending`, and a run with open
items ends in `SIGNOFF OPEN`. In the run of section 1 the single channel and
th_sampler end in `SIGNOFF PASS` and the pair in `SIGNOFF OPEN`, whose one
open row is pair_skew. The pending list also holds items of the project's
own, which signoff does not judge: the 30 mV stress margin that the review
of the first circuit asked for, the 66 dB SFDR aim, the low tone of the
agreement bench not yet shown converged in its step, CI's CPU time with the
pair, and the pair's controller channel, test path, model and drawn top,
which are not built.

The commands are these.

| Command | What it does |
|---|---|
| `make sim` | the layout, then the sfdr bench at tt_027C_1v80, printing SFDR and writing `doc/sfdr_spectrum.png` |
| `make layout` | builds `build/layout/th_sampler.gds` from `layout/th_sampler.tcl` in Magic, from nothing |
| `make layout-png` | the layout, then its picture `doc/th_sampler_layout.png` |
| `make settle-png` | the settle bench at ss_100C_1v71_rhi, and its waveforms `doc/settle_waveform.png` |
| `make ctrl-image` | th_ctrl compiled by Icarus for the benches that run it through d_cosim |
| `make logic-bench` | the controller's self-checking bench around the model, and its reset test |
| `make flow-bench` | th_ctrl through the OpenROAD flow at the slow and fast corners, DRC and LVS |
| `make model-params` | `model/params_typical.txt` by the agreement bench's characterisation at tt_027C_1v80 |
| `make model-plots` | the model's 4096-point spectrum and its SFDR from 10.9 to 47.7 MHz (7/64 to 61/128 of the clock, where the agreement bench compares it), `doc/model_spectrum.png` and `doc/model_sfdr_frequency.png` |
| `make test` | pytest, the layout, the controller image, then `signoff run` on every configuration in `signoff/`, then the pending list; at its end `runs/ledger.py` prints the CPU minutes of the whole target and the run time of each bench |
| `make crossings` | outside CI: every transistor row's bench at the five crossings of `runs/crossings.toml`, and stress at ss_000C_1v89_rhi, in `build/crossings` and `build/crossings_stress` |
| `make mismatch` | outside CI: the offset bench over 300 seeded samples, the sfdr bench over 20, the pair's SFDR over 20 (`runs/pair_mismatch.toml`) and the single channel's sampling instant over 30, at tt_027C_1v80 (`runs/mismatch.toml`) |
| `make pair-skew-fault` | outside CI: the pair's skew over 30 samples in a copy of the committed tree with the planted skew fault, which must miss pair_skew there |
| `make corners-doc` | writes `doc/corners.rst` from the run folders of the two targets above (`runs/report.py`) |

`make crossings` took 17 minutes and `make mismatch` 23 minutes for the runs
in `doc/corners.rst`, each with five benches at once on five cores of a
machine that was running CI on two others; `JOBS` sets how many benches run
at once.

`.ci/run` installs the Python packages (scipy, pytest, matplotlib), checks
that the simulators, logic and layout tools and the OpenROAD flow are on the
machine, and calls `make test`. The datasheet is `doc/datasheet.rst`.

## 4 The interleaved pair

cunning_hold_pair (`circuits/cunning_hold_pair.spice`) is two channels of
the track-and-hold, A and B, on one input, one clock and one th_bias, whose
vbp and vbpc feed all four followers. The channels sample on alternate
falling edges of the 100 MHz clock, so each runs at 50 MS/s and the pair
delivers 100 MS/s. Each channel tracks in the high half of its own clock
cycle and holds for the next one and a half cycles, so its held output is
valid for about 13 ns after it settles, against about 3 ns in the single
channel. The two channels are the same th_sampler (drawn) and th_follower
as the single channel, and th_pair_clock replaces th_clock.

```
                50 ohm
 inp ---/\/\---+------[th_sampler A]--hold_pa,na--[th_follower A]--outpa,outna--|| 200 fF
 inn ---/\/\---|-+----[th_sampler B]--hold_pb,nb--[th_follower B]--outpb,outnb--|| 200 fF
                          ^ phi_a, phib_a, ct_a        ^ vbp, vbpc, shared
                          ^ phi_b, phib_b, ct_b        |
 clk --[th_pair_clock: buffers, synchronisers, mode    [th_bias]--itest (no test path yet)
        register, channel flop, gate and drivers a channel]--newest_b
          ^ track_on, hold_on           ack_track, ack_hold
```

th_pair_clock has th_clock's input buffers, synchronisers and mode
register, and a channel flop on the falling clk edge. Its select is
settled through the low half of clk and gates which channel's track phase
starts. Each channel has th_clock's phi and phib gating and buf_16 drivers,
with the same cells and loads. newest_b is high while channel B holds the
newer sample. Continuous track and forced hold act on both channels.
Continuous track is released to each channel at its own falling edge, and
forced hold begins three falling edges after the first channel leaves
continuous track, so that each channel has had one bootstrapped track
phase. The channel flop stops while a test mode is in force, so newest_b
keeps naming the channel that holds the last normal sample.

The converter must do two things with the pair's outputs.

- Read the channel that newest_b names.
- Remove each channel's deviation from the mean of both channels, that is,
  subtract half the difference of the two channels' mean codes from one and
  add it to the other. The channels' offsets differ by several millivolts
  under mismatch, which puts a tone at fs/2. Removing each channel's own
  mean would remove a DC input such as a supply monitor as well, while this
  correction leaves DC untouched.

The table below gives the pair's rows from `spec/table.md` of `signoff run
signoff/cunning_hold_pair.toml` in the CI run of section 1. Both channels
use the extracted th_sampler core, and the other blocks are schematics.

| Row | Limit | Worst | Unit | Where | Status |
| --- | --- | --- | --- | --- | --- |
| pair_sfdr | at least 54 | 62.134 | dB | ss_000C_1v71_rlo | met |
| pair_sfdr_stretch | at least 60 | 62.134 | dB | ss_000C_1v71_rlo | met (stretch) |
| pair_skew | -8 to 8 | -20.53 | ps | tt_027C_1v80, 3sigma of 30 samples | missed, open |
| pair_gain_mismatch | -0.2 to 0.2 | -0.0446 | % | tt_027C_1v80, 3sigma of 30 samples | met |
| pair_offset_mismatch | -8 to 8 | 3.71 | mV | tt_027C_1v80, 3sigma of 30 samples | met |
| pair_skew_nominal | -8 to 8 | -0.487 | ps | tt_027C_1v80 | met |
| pair_crosstalk | at most 0.25 | 0.0551 | mV | ff_000C_1v89_rlo | met |
| pair_forced_hold_error | at most 1 | 0.1085 | mV | ff_100C_1v89_rlo | met |
| pair_power | at most 3.2 | 2.588 | mW | tt_027C_1v80 | met |
| pair_startup | at most 2 | 0.165 | us | ss_000C_1v71_rlo ramp_us=1 | met |

The planted fault `tests/faults/pair_phib_driver.patch` places channel B's
phib drivers as buf_4, and pair_skew_nominal catches it (-23.11 ps at
tt_027C_1v80 in the fault run of the CI run of section 1). pair_skew is missed: each
channel's sampling edge still passes its own gating, drivers and the
sampler's 0.35 um hold-down filter, and the shared turn-off edge that the
architecture gives for this (section 11, clocking) moved the stress rows or
the SFDR past their limits in each of nine versions (cunning_hold failures,
section 2.8). Over 30 samples the skew lies between -20.53 and +19.92 ps as
mean plus and minus 3 sigma, an image near -50 dBc at 47.66 MHz, so the
pair is not yet fit for its SFDR under mismatch. `make mismatch` and `make
pair-skew-fault` have not been run on this revision.
