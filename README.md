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
signoff/cunning_hold.toml` in `.ci/run` on a clean clone at revision c3672d7,
2026-12-25, with an empty HOME. It ended in SIGNOFF PASS, as did
`signoff/th_sampler.toml`, whose one row is added at the end. Every
whole-circuit bench simulates the drawn th_sampler core extracted from its
layout (capacitance only) with the other four analog blocks from their
schematics; signoff labels such a run "on the schematic", because four of its
blocks are. The Simulated column says what each bench holds. The rows from
device_stress on are the project's own. The crossings and the mismatch runs,
made outside CI, are given in cunning_hold crossings and mismatch
(`make corners-doc`), and the datasheet (`doc/datasheet.rst`) gives the
figures per corner.

| Row | Limit | Worst | Unit | Where | Simulated | Status |
|---|---|---|---|---|---|---|
| function_typical | 0.9 to 1.05 | 0.9575 |  | tt_027C_1v80 | whole circuit, core extracted | met |
| function | 0.9 to 1.05 | 0.9563 |  | ff_100C_1v89_rlo | whole circuit, core extracted | met |
| sfdr | at least 54 | 63.81 | dB | ss_000C_1v71_rlo | whole circuit, core extracted | met |
| sfdr_stretch | at least 60 | 63.81 | dB | ss_000C_1v71_rlo | whole circuit, core extracted | met (stretch) |
| settling | at most 4 | 3.502 | ns | ss_100C_1v71_rhi | whole circuit, core extracted | met |
| feedthrough | at most -50 | -50.81 | dB | ss_000C_1v71_rlo | whole circuit, core extracted | met (stretch) |
| droop | at most 4 | 0.1358 | mV | ff_100C_1v89_rlo | whole circuit, core extracted, th_ctrl | met |
| offset | -8 to 8 | 3.321 | mV | tt_027C_1v80, 3sigma of 30 samples | whole circuit, core extracted | met |
| gm_spread | 0.8 to 1.2 | 1.172 |  | ss_000C_1v71_rlo | th_bias, th_follower | met |
| bias_stability | at most -2 | -5.46 | dB | ff_100C_1v89_rlo | th_bias, th_follower | met |
| startup | at most 2 | 0.0007 | us | ss_000C_1v71_rlo ramp_us=1 | th_bias, th_follower | met |
| power | at most 3.2 | 1.487 | mW | tt_027C_1v80 | whole circuit, core extracted | met |
| model_agreement | at most 3 | 1.145 | dB | ff_000C_1v89_rlo | model against whole circuit | met |
| logic_bench | at most 0 | 0 |  | no corner | th_ctrl RTL with the model | met |
| logic_reset | at most 0 | 0 |  | no corner | th_ctrl RTL | met |
| flow_setup | at least 0 | 10.09 | ns | slow corner, 5 % derate | routed th_ctrl | met |
| flow_hold | at least 0 | 0.1822 | ns | fast corner, 5 % derate | routed th_ctrl | met |
| flow_violations | at most 0 | 0 |  | both corners | routed th_ctrl | met |
| device_stress | at most 1.95 | 1.918 | V | ff_000C_1v89_rlo | whole circuit, core extracted | met |
| device_stress_boost | at most 1.95 | 1.928 | V | ss_100C_1v71_rhi temp=0 vdd=1.89 | whole circuit, core extracted | met |
| junction_forward | at most 0.3 | 0.2765 | V | ss_000C_1v71_rlo | whole circuit, core extracted | met |
| testmux_ron | at most 2000 | 817.3 | ohm | ss_000C_1v71_rlo | th_testmux | met |
| forced_hold_error | at most 1 | 0.0058 | mV | ff_000C_1v89_rlo | whole circuit, core extracted | met |
| testmode_hold | at most 2 | 0.2933 | mV | tt_027C_1v80 mode=2 update_clk=0 | whole circuit, core extracted, th_ctrl | met |
| testmode_bias | at most 2 | 1.455 | % | ss_000C_1v71_rlo mode=3 update_clk=1 | whole circuit, core extracted, th_ctrl | met |
| testmode_stopped_clk | at most 0 | 0 |  | tt_027C_1v80 and ss_000C_1v71_rlo | whole circuit, core extracted, th_ctrl | met |
| flow_netlist | at most 0 | 0 |  | no corner | routed th_ctrl netlist with the model | met |
| flow_lvs | at most 0 | 0 |  | no corner | routed th_ctrl | met |
| noise_poly | 0.95 to 1.05 | 0.9941 |  | ss_100C_1v71_rhi | .noise estimate | met |
| noise_held | at most 282 | 218.7 | uV | ss_100C_1v71_rhi | .noise estimate, core extracted | met |
| model_sfdr | at least 54 | 63.98 | dB | ss_000C_1v71_rlo | model | met |
| switch_ron (th_sampler sign-off) | at most 180 | 173.6 | ohm | ss_000C_1v71_rlo | th_sampler, extracted | met |

Two figures are close to their limits. feedthrough, a stretch goal, is
-50.8 dB against -50 dB: the extracted core couples 3.0 fF from each input to
its hold node, where the schematic gave -93 dB (th_sampler drawn core,
section 5). The stress rows leave 22 mV under 1.95 V, where the review of
the first circuit asked for 30 mV; that target stays open in
`signoff/pending` with its attempts in cunning_hold failures, section 2.4.

The CI run took 73 minutes of wall time on this 8-core machine while the
crossing and mismatch runs shared it, with 272.8 minutes of user and 2.5 of
system CPU. Its simulations add up to about 180 core-minutes when the
machine is not shared (the earlier whole-circuit benches took 84, and the
controller, model, agreement, testmode and noise benches about 95 in their
own runs), so a 2-core machine needs about 95 minutes.

The spectrum below is the sfdr bench at tt_027C_1v80 with the extracted core, written
by `make sim`.

![held output spectrum](doc/sfdr_spectrum.png)

## 2 Blocks

The circuits are hand-written SPICE, one subcircuit a file in `circuits/`.

| Block | File | Contents |
|---|---|---|
| th_sampler | `circuits/th_sampler.spice` | both bootstrapped nfet_01v8 switches, boost capacitors, 1 pF cap_mim_m3_1 hold capacitors in four units each; drawn by `layout/th_sampler.tcl` (`doc/th_sampler_layout.rst`) |
| th_follower | `circuits/th_follower.spice` | two pfet_01v8_lvt followers with wide-swing cascode current sources |
| th_bias | `circuits/th_bias.spice` | constant-gm reference (K = 4, res_high_po), start-up, cascode bias, test-current leg |
| th_clock | `circuits/th_clock.spice` | clock buffers, two-flop synchronisers, falling-edge mode register, switch drivers, in sky130_fd_sc_hd cells |
| th_testmux | `circuits/th_testmux.spice` | three transmission gates with their enable inverters |
| top | `circuits/cunning_hold.spice` | the five blocks with estimated wire loads between them |
| th_ctrl | `rtl/th_ctrl.sv` | serial test-mode controller in SystemVerilog, placed and routed by `flow/run.sh` on sky130_fd_sc_hd (`doc/th_ctrl.rst`) |
| model | `model/cunning_hold_model.sv` | real-number model of the whole track-and-hold, its parameters characterised per corner by `measure/characterise.py` (`doc/model.rst`) |

The drawn th_sampler core is 143.06 um by 68.48 um, 9797 um2 (the figure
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
items ends in `SIGNOFF OPEN`. Both configurations end in `SIGNOFF PASS` in
the run of section 1. The pending list still holds one item of the project's
own, the 30 mV stress margin that the review of the first circuit asked for,
which signoff does not judge.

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
| `make model-params` | `model/params_typical.txt` by characterisation at tt_027C_1v80 |
| `make model-plots` | the model's 4096-point spectrum and its SFDR from 10.9 to 47.7 MHz (7/64 to 61/128 of the clock, where the agreement bench compares it), `doc/model_spectrum.png` and `doc/model_sfdr_frequency.png` |
| `make test` | pytest, the layout, the controller image, then `signoff run` on every configuration in `signoff/`, then the pending list; at its end `runs/ledger.py` prints the CPU minutes of the whole target and the run time of each bench |
| `make crossings` | outside CI: every transistor row's bench at the five crossings of `runs/crossings.toml`, and stress at ss_000C_1v89_rhi, in `build/crossings` and `build/crossings_stress` |
| `make mismatch` | outside CI: the offset bench over 300 seeded samples and the sfdr bench over 20, at tt_027C_1v80 (`runs/mismatch.toml`) |
| `make corners-doc` | writes `doc/corners.rst` from the run folders of the two targets above (`runs/report.py`) |

`make crossings` took about 30 minutes on eight cores for the run in
`doc/corners.rst`, and `make mismatch` took about 80 minutes on a machine
shared with other runs; `JOBS` sets how many benches run at once.

`.ci/run` installs the Python packages (scipy, pytest, matplotlib), checks
that the simulators, logic and layout tools and the OpenROAD flow are on the
machine, and calls `make test`. The datasheet is `doc/datasheet.rst`.
