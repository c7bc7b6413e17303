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

RESULTS_TABLE

## 2 Blocks

The circuits are hand-written SPICE, one subcircuit a file in `circuits/`.

| Block | File | Contents |
|---|---|---|
| th_sampler | `circuits/th_sampler.spice` | both bootstrapped nfet_01v8 switches, boost capacitors, 1 pF cap_mim_m3_1 hold capacitors in four units each |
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
items ends in `SIGNOFF OPEN`.

The two commands are these.

| Command | What it does |
|---|---|
| `make sim` | the sfdr bench at tt_027C_1v80, printing SFDR and writing `doc/sfdr_spectrum.png` |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, then the pending list |

`.ci/run` installs the Python packages (scipy, pytest, matplotlib) and calls
`make test`.
