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
ripple and shape are measured after the circuit has calibrated itself. A
figure in bold misses its limit; such rows stand in `signoff/pending`.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Self-calibrated shape error, tt (function_tt) | system | ≤ 1 dB | 0.53 |  |  |  |
| Self-calibrated shape error (function) | system | ≤ 1 dB | 0.53 | 0.38 | **37.79** | 0.40 |
| Cut-off error after calibration (fc) | system | ±5 % | −0.44 | +0.11 | **−19.52** | +0.82 |
| Cut-off error without the ADC load | system |  | +5.60 | +5.76 | −17.89 | +7.50 |
| Calibrated code / cal_err | system | 1 to 62 | 21 / 0 | 17 / 0 | **63 / 1** | 7 / 0 |
| Group delay ripple, fc/5 to 1.4 fc | system | ≤ 7 % | 1.44 | 1.58 | **62.32** | 1.12 |
| DC gain | system |  | −0.30 dB | −0.19 dB | −37.79 dB | −0.12 dB |
| THD, 5 MHz, 200 mV peak | system | ≤ −40 dBc | −45.4 | −41.3 | −65.5 | **−36.9** |
| Bias-up and calibration after enable | system | ≤ 5 µs | 3.00 | 3.00 | 3.00 | 3.00 |
| Supply power after done | system | ≤ 28 mW at tt | 27.21 | 21.28 | 51.80 | 17.38 |
| CMFB phase margin, least node | cmfb | ≥ 45° | 69.4 | 73.9 | no figure | 53.9 |
| Start-up of every loop | startup | ≤ 1 µs | 0.80 | **1.92** | 0.73 | 0.67 |
| Unit peak current at 205 mV over I1 | unit | ≤ 0.5 | 0.23 | 0.28 | 0.10 | 0.37 |
| Unit headroom, least device | unit | ≥ 0.1 V at ss | 0.027 | **0.059** | **−0.881** | 0.045 |
| Cut-off shift, replica output conductance doubled or halved (R6) | gout | ≤ 0.3 % | 0.17 | 0.10 | **107.87** | 0.09 |
| Comparator trip point against +2 V_R, on the replica | comparator | ±2 mV | +0.73 | +0.91 | **+447.54** | +1.03 |
| Comparator kick on the replica | comparator | ≤ 2 mV | 0.006 | 0.004 | **16.558** | 0.034 |
| Comparator offset, 16 draws at tt (sigma) | comparator | ≤ 1 mV | 0.36 (16 draws) |  |  |  |
| Code difference, 10 µs vdd ramp with en high (R8) | ramp | ≤ 1, at tt | 0 (21 and 21) |  |  |  |

The search replay on mismatch (bench `response`, 8 fixed-seed draws at tt)
ends on codes 20 to 23: the cut-off lands −1.82% to +1.62% (limit ±5%), and
the group delay ripple reaches **7.14%** in one draw (limit 7%), where the
first comparator's draws had reached 6.99%. The new comparator's devices
change the order in which the units are drawn, so these are eight new draws;
the spread is the units' g mismatch (design review, R7). The untrimmed output
offset spans the draws as before, and the replica's precharge lands 0.07% to
0.34% from −2 V_R (0.1% is the aim). The logic bench and the Icarus reset test pass
(0 failures, 0 unknown outputs). The model, the drawn unit and the logic's
flow are not built yet; their rows stand in `signoff/pending`.

The whole run took 38 minutes on 8 cores (`spec`, 2256 s) with the stock
ngspice build, with the benches sharing the cores. Each ngspice run prints its
CPU seconds in the bench's log.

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
| en | in | 1.2 V | enable; must stay low until vdd has reached 3.0 V. Taking en low and then high again re-tunes the filter |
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
(`leapfrog/bench.py`). The node guesses that other decks use are in
`leapfrog/levels.py`, which `make levels` writes from the start-up bench at
the four corners; run it again after a change that moves the bias lines.
