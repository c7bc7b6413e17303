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
signoff/cunning_hold.toml` in `.ci/run` on a clean clone at revision 9e19ada,
2026-12-26, with an empty HOME. It ended in SIGNOFF PASS, as did
`signoff/th_sampler.toml`, whose one row is added at the end. Every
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
ss_000C_1v71_rlo, where the project aims at 66 dB on the extracted core. CI
used 84.8 CPU minutes, within the 100 it is allowed (section 1.1).

### 1.1 CPU ledger

The table below is the ledger that `make test` prints at its end
(`runs/ledger.py`), from the CI run of section 1 and from the clean-clone
CI run at revision 4f7e0ca, both on eight cores. Each figure is the time of a
bench's run folders from first file to last, summed over its corners,
conditions and samples, with the runs of a planted fault counted apart.
Every ngspice run has one thread, and signoff ran as many at once as it had
cores, so each figure is close to that bench's CPU time. Between the two
runs the whole-circuit transient benches moved from the Sparse solver to
KLU (cunning_hold failures, section 1.11), and the characterisation
dropped its first sampling edge and fits the agreement bench's whole
records, which costs no simulation.

| Bench | Runs | Minutes, 9e19ada (KLU) | Minutes, 4f7e0ca (Sparse) |
|---|---|---|---|
| agreement | 5 | 18.91 | 28.64 |
| sfdr | 5 | 14.21 | 14.89 |
| testmode | 12 | 13.87 | 19.99 |
| stress | 7 | 6.69 | 10.19 |
| model | 5 | 6.09 | 7.34 |
| model, under the planted fault th_sampler_boost_width | 5 | 5.81 | 7.90 |
| offset | 30 | 3.59 | 4.36 |
| forced_hold | 5 | 3.53 | 5.20 |
| flow | 1 | 2.13 | 2.24 |
| function | 5 | 1.99 | 2.02 |
| feedthrough | 5 | 1.72 | 1.55 |
| droop | 1 | 1.69 | 1.94 |
| settle | 5 | 1.47 | 1.16 |
| logic, and under each of its two planted faults | 3 | 0.95 | 0.96 |
| ron (th_sampler) | 5 | 0.42 | 0.43 |
| gm | 5 | 0.38 | 0.35 |
| power | 1 | 0.19 | 0.21 |
| startup, and under its planted fault | 20 | 0.17 | 0.19 |
| noise, bias_loop, testmux, the layout fault | 13 | 0.15 | 0.14 |
| all runs | 138 | 83.95 | 109.71 |

`make test` as a whole used 84.8 CPU minutes (83.3 user, 1.4 system), and
the whole `.ci/run` took 14 min 49 s of wall time, where the run at 4f7e0ca
used 110.5 CPU minutes. The same deck can take a third longer from one run
to the next on this machine: the sfdr bench took 3.04 minutes at
tt_027C_1v80 in this run, against 2.23 minutes in the solver comparison of
the failure notes, also among eight runs at once. The budget therefore has
about 15 minutes of margin, not more. An earlier run held
to two cores with `taskset -c 0,1` (revision c67c82e, 102.4 CPU minutes)
took 56 minutes of wall time, so a 2-core machine should finish the present
CI in about 47 minutes of its 120.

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
items ends in `SIGNOFF OPEN`. Both configurations end in `SIGNOFF PASS` in
the run of section 1. The pending list holds only items of the project's
own, which signoff does not judge: the 30 mV stress margin that the review of
the first circuit asked for, the 66 dB SFDR aim, the low tone of the
agreement bench not yet shown converged in its step, and the interleaved
pair, which is not built.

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
| `make mismatch` | outside CI: the offset bench over 300 seeded samples and the sfdr bench over 20, at tt_027C_1v80 (`runs/mismatch.toml`) |
| `make corners-doc` | writes `doc/corners.rst` from the run folders of the two targets above (`runs/report.py`) |

`make crossings` took 17 minutes and `make mismatch` 23 minutes for the runs
in `doc/corners.rst`, each with five benches at once on five cores of a
machine that was running CI on two others; `JOBS` sets how many benches run
at once.

`.ci/run` installs the Python packages (scipy, pytest, matplotlib), checks
that the simulators, logic and layout tools and the OpenROAD flow are on the
machine, and calls `make test`. The datasheet is `doc/datasheet.rst`.
