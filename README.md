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
 tck, tdi, tsen, trst_n --[th_ctrl]-- mode lines, strobe, tdo   (th_ctrl not built yet)
```

## 1 Results

The table below is `spec/table.md` of `signoff run signoff/cunning_hold.toml`
on 2026-12-25, condensed. Every figure comes from the schematic of all five
blocks with estimated wire loads, run before th_sampler was drawn, and none
from the real-number model, which is not built yet. device_stress is the
project's own row (peak voltage between any two terminals of the project's
own devices, kit standard cells left out). Every bench now simulates the
extracted th_sampler core, and the runs made with it so far (function and sfdr
at tt_027C_1v80, settling at ss_100C_1v71_rhi) are given in
`doc/th_sampler_layout.rst`.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function_typical | at least 0.9, at most 1.05 | 0.96084 |  | tt_027C_1v80 | met on the schematic |
| function | at least 0.9, at most 1.05 | 0.95917 |  | ff_100C_1v89_rlo | met on the schematic |
| sfdr | at least 54 | 63.706 | dB | ff_100C_1v89_rlo | met on the schematic |
| sfdr_stretch | at least 60 | 63.706 | dB | ff_100C_1v89_rlo | met on the schematic (stretch) |
| settling | at most 4 | 2.7364 | ns | ss_100C_1v71_rhi | met on the schematic |
| feedthrough | at most -50 | -92.942 | dB | ff_100C_1v89_rlo | met on the schematic (stretch) |
| droop | at most 4 | 0.1466 | mV | ff_100C_1v89_rlo | met on the schematic |
| offset | at least -8, at most 8 | -3.8818 | mV | tt_027C_1v80, 3sigma of 30 samples | met on the schematic |
| gm_spread | at least 0.8, at most 1.2 | 1.1752 |  | ff_000C_1v89_rlo | met on the schematic |
| bias_stability | at most -2 | -5.5322 | dB | ff_100C_1v89_rlo | met on the schematic |
| startup | at most 2 | 0 | us | tt_027C_1v80 ramp_us=1 | met on the schematic |
| power | at most 3.2 | 1.4027 | mW | tt_027C_1v80 | met on the schematic |
| model_agreement | at most 3 | - | dB | - | not built yet (pending) |
| logic_bench | at most 0 | - |  | - | not built yet (pending) |
| logic_reset | at most 0 | - |  | - | not built yet (pending) |
| flow_setup | at least 0 | - | ns | - | not built yet (pending) |
| flow_hold | at least 0 | - | ns | - | not built yet (pending) |
| flow_violations | at most 0 | - |  | - | not built yet (pending) |
| device_stress | at most 1.95 | 1.9423 | V | ff_000C_1v89_rlo | met on the schematic |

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

The testbenches are plain ngspice decks in `benches/`, and the measurements are
Python in `measure/` with pytest tests in `tests/`.

## 3 Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches at the corners of
`signoff/cunning_hold.limits.toml` and holds each figure to the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. Rows not yet met
and parts not yet built are listed in `signoff/pending`, and a run with open
items ends in `SIGNOFF OPEN`. The project is not signed off today: the
model, the controller and the parts in the pending list are not built yet.

The commands are these.

| Command | What it does |
|---|---|
| `make sim` | the layout, then the sfdr bench at tt_027C_1v80, printing SFDR and writing `doc/sfdr_spectrum.png` |
| `make layout` | builds `build/layout/th_sampler.gds` from `layout/th_sampler.tcl` in Magic, from nothing |
| `make layout-png` | the layout, then its picture `doc/th_sampler_layout.png` |
| `make test` | pytest, the layout, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make crossings` | outside CI: every transistor row's bench at the five crossings of `runs/crossings.toml`, and stress at ss_000C_1v89_rhi, in `build/crossings` and `build/crossings_stress` |
| `make mismatch` | outside CI: the offset bench over 300 seeded samples and the sfdr bench over 20, at tt_027C_1v80 (`runs/mismatch.toml`) |
| `make corners-doc` | writes `doc/corners.rst` from the run folders of the two targets above (`runs/report.py`) |

`make crossings` and `make mismatch` took 22 and 29 minutes on eight cores
for the runs in `doc/corners.rst`; `JOBS` sets how many benches run at once.

`.ci/run` installs the Python packages (scipy, pytest, matplotlib) and calls
`make test`.
