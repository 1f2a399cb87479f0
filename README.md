# molar-leapfrog

molar-leapfrog is a self-tuning, seventh-order, 0.05° equiripple linear-phase
low-pass filter with a 25 MHz cut-off, for the receive channel of an ultrasound
chip in IHP SG13G2, between the time-gain amplifier and the ADC. It is a fully
balanced leap-frog of identical OTA units on grounded cap_cmim capacitors. A
real zero pair puts the gain at cut-off 3 dB above the DC gain, about 6 dB over
the all-pole response, without bending the phase. At enable, a successive-approximation search in SystemVerilog
compares a replica integrator's C/g with the period of a 40 MHz clock and sets
the tail current of every unit through a 6-bit DAC. The analog part runs on
sg13_hv devices from 3.3 V (3.0 to 3.6 V), the logic from 1.2 V.

```
inp/inn ─▶ n1 ⇄ n2 ⇄ n3 ⇄ n4 ⇄ n5 ⇄ n6 ⇄ n7          (14 integrating units)
           (loss)            │              │
                             └─ 2 units ──┐ └─ 5 units (−) ─┐
                                          ▼                 ▼
                             output node, 3 unit loads ─▶ outp/outn ─▶ ADC
iref ─▶ bias_gen ─▶ tune_dac ─▶ vbn (I1 of all 25 units), vcm, V_R taps, bias_ok
clk, en ─▶ cal_sar ─▶ level_up ×12 ─▶ code[5:0], half, pre, integ, strobe, az, bias_on
            ▲                 replica (1 unit behind C_S, C_R) ─▶ strongarm ─┘ comp
```

## Results

Every figure below comes from `signoff run signoff/leapfrog.toml`, run by
`.ci/run` in a clean clone with the stock ngspice 45 build, on the schematic
(no layout is drawn yet), with the bench named in the second column. Cut-off,
ripple and shape are measured after the circuit has calibrated itself. The
cut-off is the frequency scale fc at which g Hd(j f/fc), the specification's
target response with a free real gain g, best fits the complex response from
DC to 1.4 times the nominal 25 MHz in least squares. A fit of the magnitude
alone gives a different fc. A figure in bold misses its limit; such rows stand
in `signoff/pending`.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Self-calibrated shape error (function, function_tt) | system | ≤ 1 dB | 0.58 | 0.52 | 0.41 | 0.86 |
| Cut-off error after calibration (fc) | system | ±5 % | −0.36 | +1.00 | −1.39 | +2.10 |
| Cut-off error without the ADC load | system |  | +6.67 | +7.60 | +5.01 | +9.95 |
| Calibrated code / cal_err | system | 1 to 62 | 18 / 0 | 19 / 0 | 41 / 0 | 8 / 0 |
| Group delay ripple, fc/5 to 1.4 fc | system | ≤ 7 % | 1.43 | 1.13 | 1.06 | 2.29 |
| DC gain | system |  | −0.07 dB | −0.08 dB | −0.10 dB | −0.08 dB |
| THD, 5 MHz, 200 mV peak | system | ≤ −40 dBc | −47.5 | −45.6 | −55.0 | −42.7 |
| Bias-up and calibration after enable | system | ≤ 5 µs | 3.80 | 3.80 | 3.80 | 3.80 |
| Supply power after done | system | ≤ 28 mW at tt | 26.23 | 23.59 | 32.21 | 24.27 |
| CMFB phase margin, least node | cmfb | ≥ 45° | 50.7 | 45.9 | **44.97** | 50.8 |
| Start-up of every loop, from 0 V, from the rail and after a re-enable | startup | ≤ 1 µs | 0.93 | 0.82 | **1.13** | 0.82 |
| Unit HD3 at 200 mV peak | unit | ≤ −50 dBc | −56.5 | −56.1 | −62.9 | −52.2 |
| Unit headroom, least device | unit | ≥ 0.1 V | 0.225 | 0.181 | 0.123 | 0.183 |
| Cut-off shift, replica output conductance doubled or halved (R6) | gout | ≤ 0.3 % | 0.07 | 0.05 | 0.07 | 0.05 |
| Comparator trip point against +2 V_R, on the replica | comparator | ±2 mV | +0.81 | +0.65 | −0.03 | +1.22 |
| Comparator kick on the replica | comparator | ≤ 2 mV | 0.003 | 0.005 | 0.002 | 0.011 |
| Comparator offset, 16 draws at tt (sigma) | comparator | ≤ 1 mV | 0.43 (16 draws) |  |  |  |
| Code difference, 10 µs vdd ramp with en high (R8) | ramp | ≤ 1, at tt | 0 (18 and 18) |  |  |  |

cal_sar's calibration on mismatch (bench `response`, 8 fixed-seed draws at
tt, each calibrated on the calibration path and measured on the whole circuit
with the same draw) ends on codes 17 to 20: the cut-off lands −1.69% to
+2.90% (limit ±5%) and the group delay ripple reaches 3.61% in its worst draw
(limit 7%). The untrimmed output offset spans −27.6 to +55.8 mV over the
draws, and the replica's precharge lands up to 0.38% from −2 V_R (0.1% is the
aim). The logic bench and the Icarus reset test pass (0 failures, 0 unknown
outputs). The power row is judged at tt alone. The model, the drawn unit and
the logic's flow are not built yet; their rows stand in `signoff/pending`.

The whole run took 53 minutes on 8 cores (`spec`, 3135 s) with the stock
ngspice build. With the gout bench's cases moved onto the calibration path and
the comparator's bisection held to the search's last code step, CI on a clean
clone took 42 minutes (`spec`, 2485 s), SIGNOFF OPEN with only the items of
`signoff/pending` failing. Each ngspice run prints its CPU seconds in the
bench's log. The two plots below are from
the first form of the circuit and have not been made again for this one.

![Calibration at tt](doc/calibration_tt.png)

![Response at tt](doc/response_tt.png)

The two plots are made by `make plots` (bench `system` at tt, then
`python3 -m leapfrog.plots`), and are committed as generated files.

## Commands

| Command | What it does |
|---|---|
| `make system` | builds the co-simulation library and runs the whole circuit at tt (`CORNER=ss_hot` for another corner), printing its figures |
| `make test` | the tests: pytest, then `signoff run` on every configuration in `signoff/`, with the open items and each check's duration; `.ci/run` installs the Python packages and calls it |

## Tools

The project needs the sign-off tool `signoff`, which judges every figure
against the locked limits in `signoff/leapfrog.limits.toml`. Only a run whose
last line is `SIGNOFF PASS` is signed off. Until then the last line is
`SIGNOFF OPEN`, and every item that fails stands in `signoff/pending` with its
reason. It also needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy,
scipy, matplotlib and pytest (`requirements.txt`).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | vcm ± 0.1 V common mode | signal from the TGA, 200 mV peak differential nominal |
| outp, outn | out | vcm common mode | signal to the ADC, 1 pF load per side |
| vcm | out | 1.5 to 2.3 V | common-mode reference, tracks the pair's Vgs over code and corner |
| iref | in | 20 µA | reference current into the IP |
| en | in | 1.2 V | enable; must stay low until vdd has reached 3.0 V. Taking en low and then high again re-tunes the filter. The code is held from done until the next enable, so the cut-off follows the die temperature from then on. The cut-off rows hold at the temperature of the last calibration. Take en low and then high again after the die temperature has changed |
| clk | in | 1.2 V | 40 MHz calibration clock; the cut-off scales with its period |
| done, cal_err, code[5:0] | out | 1.2 V | calibration finished, code at either end, calibrated code |
| vdd, vdd_dig, vss | supply | 3.3 V, 1.2 V, 0 V | analog, logic and shifter low side, ground |

The analog top `ip/molar_leapfrog.spice` takes cal_sar's outputs (bias_on,
code0 to code5, half, pre, integ, strobe, az) at 1.2 V and gives comp and bias_ok
at 1.2 V. cal_sar (`rtl/cal_sar.sv`) sits beside it; benches run it through
d_cosim and Verilator, with the kit's sg13g2_buf_1 between the bridges and the
level shifters.

## Blocks

| File | Contents |
|---|---|
| `ip/ota_unit.spice` | folded cascode: nmos pair on two tails with triode degeneration gated from a per-unit reference, pmos fold sources and cascodes, cascoded nmos sinks at a fixed fold current, DDA common-mode feedback (`doc/blocks/ota_unit.rst`) |
| `ip/bias_gen.spice` | mirrors from iref, every line from a replica of what it protects, vcm from a replica of the window between the tails and the pmos cascode, V_R string at 50 µA, supply detector for bias_ok; clamps on vbn and vbp and a vcm precharge for the start-up; string and slew assist off after done (`doc/blocks/bias_gen.rst`) |
| `ip/tune_dac.spice` | I1 = iref × (25 + 2 code + half)/17, 29.4 µA + code × 2.35 µA, half-LSB cell on with done, idle cells switched off, master as one unit tail (`doc/blocks/tune_dac.rst`) |
| `ip/strongarm.spice` | the comparator: three-stage preamplifier with its offset stored at the trip point, single-pair StrongARM, SR latch, level-down to 1.2 V, off after done |
| `ip/level_up.spice` | 1.2 V to 3.3 V shifter |
| `ip/filter_core.spice` | 24 units, 14 node capacitors, estimated wire loads, delta for the output pole (`python3 -m leapfrog.delta`) |
| `ip/replica.spice` | one unit behind series input capacitors that store its offset, C_R trimmed from its physical loads, offset-storage, precharge and window switches; its unit's gates are switched off after done (`doc/blocks/replica.rst`) |
| `ip/molar_leapfrog.spice` | the analog top |
| `rtl/cal_sar.sv` | the search: reset until en and bias_ok, 48 cycles of bias-up, 17 cycles a bit (10 of offset storage, 4 of precharge, window, decision) |

The calibration sequence, the design failures met so far and the design review
are in `doc/calibration.rst`, `doc/failures.rst` and `doc/design_review.rst`.
The unit's budget at the four corners, its reviews and its open points are in
`doc/blocks/ota_unit.rst`. Its figures come from `scripts/unit/budget.py` and
`scripts/unit/cmfb.py`, runs of one unit on ideal or replica bias outside CI,
which `make unit-budget` runs on `ip/ota_unit.spice` and `ip/bias_gen.spice`.

A bench deck that needs an operating point is first started from 0 V, its
point is solved from there, and the deck runs from a `.nodeset` of every net
(`leapfrog/bench.py`). Only the comparator's SR latch is held by `.ic`, so
that a transient starts with the latch cleared.
