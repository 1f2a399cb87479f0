# Folded unit, built into the whole circuit

`folded_build.patch` holds the product netlists and benches of the folded
unit, as budgeted in `doc/blocks/ota_unit.rst`, built into the whole circuit.
It is generated, by `git diff` of the build against the present tree, and
applies to it with `git apply tests/cases/folded_build/folded_build.patch`.
It was first made against the tree with the StrongARM and the C_R trim read at
tt, then carried onto the comparator with stored offset: its replica takes the
window switches, the physical trim with the folded unit's own loads (22.6 fF
out, 17.7 fF in) and C_R of 1.5 pF, and its filter core the delta that
`python3 -m leapfrog.delta` gives for its estimates (0.0873). The figures
below were taken before that and were not run again. It is not in `ip/` yet, because
the whole circuit with it misses the power row at tt and its benches do not
fit their time limits (below).

What the patch changes:

| File | Change |
|---|---|
| `ip/ota_unit.spice` | the folded cell with its six-device MR reference and its DDA at half current |
| `ip/bias_gen.spice` | every line from a replica of what it protects; vbp, vbs, vbx, vbpr, vbrn added; followers drive vbpr and vbrn |
| `ip/tune_dac.spice` | I1 = iref (25 + 2 code + half) / 17, 29.4 uA + code x 2.35 uA, into a 72/3 um master |
| `ip/filter_core.spice`, `ip/replica.spice`, `ip/molar_leapfrog.spice` | the new lines, C_R of 1.5 pF for 120 uS, the new unit's input and output capacitance |
| `benches/unit.py` | four swing cases of 250 mV on inputs and outputs, static HD3 at 200 mV |
| `benches/startup.py`, `benches/cmfb.py`, `benches/gout.py` | the new lines |
| `signoff/leapfrog.toml` | the unit's HD3 row at -50 dBc in place of the peak-current rule, headroom at every corner |
| `tests/cases/bias_gen/`, `tests/cases/tune_dac/` | block benches, with their pytest files |
| `doc/blocks/bias_gen.rst`, `doc/blocks/tune_dac.rst` | the two blocks' pages |

## Figures

Schematic, stock ngspice 45. The system bench was run with `signoff sim
signoff/leapfrog.toml system --corner C` on the patched tree; where its
20 minutes ran out, the rest of its decks were run by hand in the same
folder and read with the bench's own functions.

| | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| calibrated code, cal_err | 22, 0 | 22, 0 | 43, 0 | 16, 0 |
| cut-off error with the 1 pF load | -1.91% | no operating point | -7.50% | no operating point |
| cut-off error without the load | not run | | -2.00% | |
| shape error | 0.60 dB | | 0.45 dB | |
| group delay ripple | 1.36% | | 1.03% | |
| DC gain | -0.07 dB | | -0.10 dB | |
| THD, 5 MHz, 200 mV peak | not run | -46.2 dBc | -55.1 dBc | -45.8 dBc |
| power over the last 200 ns of calibration | 29.5 mW | 26.2 mW | 34.6 mW | 29.7 mW |
| calibration run, CPU seconds | 972 | 1008 | 891 | 973 |

At ss_cold and ff_cold the filter deck's operating point (reltol 1e-4)
failed gmin and source stepping, as in the trial of the first form, so the
AC analyses have no result. The tone transient found its own starting point
by a transient operating point, and its THD is in the table; the ff_cold run
took 1985 CPU seconds and ended with a time step too small at the en level
shifter. An operating point of the same deck at ff_cold with the default
reltol failed too, after 9.5 CPU minutes. Without the replica it converges,
and with a test unit added to that deck it fails again. The calibration
transients, which start from zero, ran at all four corners. At ff_cold the search ended at
code 16, I1 about 68 uA, where the one-unit budget puts 48 uA for the cap
corner's g. The calibration records show why the searches land where they
do. The replica is precharged to -2 V_R and compared with +2 V_R, but the
decisions change between replica outputs of 269 and 275 mV at tt (where
+2 V_R, read from the precharge, is 207 mV), 261 and 268 mV at ss_hot
(228 mV) and 280 and 312 mV at ff_cold (189 mV). The search therefore
judges the swing against a threshold 36 to 120 mV above 2 V_R that moves
with the corner, which sets g about 8% high at ss_hot, 16% at tt and 28% at
ff_cold against the nominal swing. The StrongARM's kickback onto the
replica outputs, already open for the present circuit (46 mV there),
accounts for most of it: in the same records the replica's differential output falls by
73 mV at tt and by 113 to 120 mV at ff_cold within 1 ns of the strobe's
rising edge, and at ss_hot by 40 to 60 mV a little later, while the
comparator decides. One unit of the budget gives 136 uS at ff_cold
with 71.5 uA, the I1 the build's tail carried there.

The power row reads the calibration record after done: 29.5 mW at tt,
against 25.6 mW for the present circuit. An operating point of the whole
circuit at tt on code 22 splits it: the filter's 24 units 26.5 mW (335 uA a
unit against 311 uA budgeted, because the calibrated I1 is 82 uA rather than
75.5 uA), the replica 1.10 mW, bias_gen 1.18 mW and the DAC 0.67 mW, which
steers its full scale to vss whatever the code. The same operating point
puts 0.86 mW in the comparator, but only because it lands on the SR latch's
balance point, which the transient leaves at the first decision.

The unit bench at ss_hot gave -63.1 dBc of HD3 and 0.117 V of least
headroom (tail). At tt the unit and cmfb benches, run by hand without their
time limits (660 and 836 CPU seconds), failed in the search they replay:
the transient of the trial at code 16 found no starting point (gmin
stepping failed), although the trials at 32 and 8 ran. The start-up bench at tt brought every line within 5 mV of
its final value 1.09 us after bias_on, against 1 us: vbpc rings by about
+-60 mV until 1.3 us while the common-mode loops settle. The calibration
runs took about three times the CPU time of the present circuit's, so the
system bench did not finish within its 20 minutes at tt.
