strongarm
=========

strongarm is the calibration comparator. Once a bit, it decides whether the
replica's differential output (``inp - inn``) has passed the reference
``refp - refn`` (+2 V_R, 200 mV, from the V_R string), and it holds the answer on
``out`` as a vdd_dig level. A three-stage continuous preamplifier drives a small
single-pair StrongARM latch. The preamplifier's output offset is stored twice
while ``az`` is high: on the second stage's input capacitors and on the latch's
input capacitors. The latch drives an SR latch, a level-down inverter on vdd_dig
and a low-voltage output inverter.

The first stage holds two NMOS pairs on separate tails, one on the replica's
outputs and one, crossed, on the string taps, into one load. Every load is a
pair of PMOS sources whose gates sit on the midpoint of two resistors across the
outputs, so each stage sets its own common mode and needs no loop. The second and
third stages are single pairs with the same kind of load. Every tail mirrors the
20 uA master of ``iref`` in bias_gen (port ``vbc``), so the comparator is off while
the bias is off. ``pd`` cuts the tails from that line once the search has ended,
and the SR latch then holds the last decision on ``out``. The latch clock stays
low while ``strobe`` is low, so nothing can disturb that state, and the block
draws only leakage (0.1 uA at tt). cal_sar clears ``pd`` on reset, so the
comparator is back on before the next search.

The replica sees the first stage's gate and overlap capacitance, about 44 fF a
side over the integration window, and nothing of the latch, which reaches it only
through three gain stages and the first stage's gate-drain overlap.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - Phase of the bit
     - Replica pair gates
     - Stored nodes
     - Latch
   * - offset storage (``az`` high, 10 cycles)
     - on the taps, as the reference pair
     - second-stage inputs at the first stage's output mean, latch inputs at
       the third stage's output mean
     - reset
   * - precharge (4 cycles from ``az``'s fall)
     - on the taps until 57 to 64 ns, then on the replica outputs
     - second-stage inputs float 40 to 46 ns after ``az`` falls, latch inputs
       9 ns later
     - reset
   * - window (``integ`` high, ``strobe`` low)
     - on the replica outputs
     - floating
     - reset
   * - hold (from ``strobe``'s rising edge)
     - on the replica outputs
     - floating
     - fires 8.4 to 8.7 ns after ``strobe``
   * - decision stored by cal_sar
     - on the replica outputs
     - floating
     - reset as long after ``strobe`` falls; the SR latch holds ``out``

While the offset is stored, both pairs see the same 200 mV at the common mode
of the string, which is the point at which the comparator trips. The stored
output therefore holds the two pairs' offsets together with their difference in
gain and in curvature at 200 mV, and all of them cancel at the decision. You need
not match the pairs' gain. Zeroing both pairs to vcm instead would leave the gain
difference times 200 mV in the trip point, 0.5 mV for every 0.25%.

The two storages are released in order, in the middle of the precharge. When
``az`` falls, the precharge pulls the replica outputs 200 mV apart through the
same taps, and the taps sag by about 21 mV for some 20 ns. Both pairs see the
sag, but the pairs' gain difference (a few percent for 3/0.5 um devices) turns
it into offset if the storage ends then, 1 to 2 mV in the first cut. So the
second stage's inputs float 40 to 46 ns after ``az`` falls, when the taps are
back within 0.4 mV. Their switches' charge passes through the second and third
stages while the latch inputs are still held, so the latch inputs store it. The
latch inputs float 9 ns later, and the replica pair leaves the taps 9 ns after
that. Its switches' charge lands on the replica outputs while the precharge
still holds them for another 35 ns or more, so it is gone before the window.
Each delay is a capacitor discharged by a mirror of the bias line (5 uA on
110 fF, 20 uA on 80 fF) and reset at once by a PMOS, so the delays follow iref
rather than the corner. RC delays of rhigh, with 3.6 V across 23 um, stopped the
whole top's transients at ff_cold. Without the first
storage the first stage's offset, up to 280 mV at the second stage's output in a
draw at tt, saturated the third stage.

``strobe``'s rising edge ends the window inside the replica, where it opens the
V_R path and zeroes the input plates. The replica then holds its output while the
preamplifier settles. The latch clock is ``strobe`` delayed by a third such
delay (20 uA on 80 fF) and three inverters. The delay is long enough for the preamplifier to
settle from the 20 to 30 mV it lags at the window's end, and short so that the
unit's output conductance moves the held output little.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - inp, inn
     - in
     - vcm (1.43 to 2.4 V over the corners), up to ±0.3 V differential
     - replica outputs
   * - refp, refn
     - in
     - vcm ± 0.1 V
     - string taps vrp2 and vrm2
   * - strobe
     - in
     - 0 / vdd
     - from its level_up; the latch fires 8.4 to 8.7 ns after its rising edge
   * - az
     - in
     - 0 / vdd
     - from its level_up; high while the offset is stored
   * - pd
     - in
     - 0 / vdd
     - ``half`` from its level_up, high once done; cuts every tail from vbc
   * - vbc
     - in
     - NMOS gate
     - gate line of bias_gen's 20 uA master (the ``iref`` node)
   * - out
     - out
     - 0 / vdd_dig
     - 1 when (inp - inn) > (refp - refn), held until the next decision
   * - vdd, vdd_dig, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     - analog, logic side of the level-down, ground

Offset budget
-------------

The cut-off moves by 0.25% for every mV of trip error, so the comparator's offset
must stay within 1 mV at one sigma. The terms below are input-referred.

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma (mV)
     - How it is bounded
   * - Offsets of the three stages, gain difference and curvature of the pairs
     - 0
     - stored at the trip point's own bias
   * - Latch offset over the gain to the latch inputs
     - 0.25 at tt, 0.55 at the ff, 125 C, 3.0 V crossing
     - 8 um2 input devices, about 3.2 mV at tt and 3.6 mV at the crossing,
       over a gain of about 16 at tt and 6 to 8 at the crossing, where the latch
       fires before the third stage has fully settled
   * - Charge of the second-stage input switches
     - 0
     - stored on the latch inputs
   * - Charge of the latch-input switches
     - 0.05
     - 0.5/0.5 um transmission gates on 150 fF, over the whole gain
   * - Sum, root of squares
     - 0.26 at tt, 0.57 at the crossing
     - against 1 mV

The common mode of the replica differs from the string's by the unit's CMFB
offset, -19 to -24 mV at the corners and +6 mV at the crossing. It moves the trip
by a fixed amount a corner (-0.13 to -0.26 mV), not a random one, so it belongs
to the cut-off's tracking budget, not to this one. Thermal noise is not an offset
either: the preamplifier's input-referred noise over its bandwidth, about
0.2 mV rms, only blurs the last step of the search.

Systematic terms
----------------

These effects move the replica's held output rather than the comparator's
threshold, so they count against the cut-off.

- The hold between ``strobe`` and the latch lets the unit's output conductance
  (0.67 uS a side at tt) discharge C_R, which raises the calibrated g by
  t·g_out/(2·C_R), 0.16% at tt for the 8.5 ns hold. A run with a 4.4 ns hold
  gave 0.30% at the ff, 125 C, 3.0 V crossing, where the unit's output
  conductance is highest, so the present hold is estimated at about 0.6%
  there. The gout bench reads the replica's swing at the latch's firing, so
  its figure includes this term.
- Each window edge passes one inverter in the replica and turns one transmission
  gate on and another off. The plates' integral over the window differs from
  V_R·T by -50 to +38 ps over the corners, -0.04% to +0.20% of the cut-off.
- The precharge gates release channel charge onto C_R at the window's start.
  Dummies of three quarters of their size take it back: the step fell from
  -3.0 mV to -0.06 mV at tt and from -3.5 mV to -0.44 mV at ff_cold.

Measured figures
----------------

Every figure here is from the schematic, by the comparator bench
(``benches/comparator.sp``, run with ``signoff sim``). The bench holds the
calibration path of the top: the twelve level shifters, bias_gen, tune_dac, the
replica with its unit and the comparator, with the logic pins driven through kit
buffers. It replays the search for the code, MSB first, and then bisects a bench
current into the replica outputs, from the window's start to the decision. The
search's last trials at the code and at the next code bracket the trip within
one code step, so six steps over 1.2 code steps' worth of current (at 40 mV a
uA) follow, or ten steps over ±1.5 uA at code 0 or 63, where one side of that
bracket is missing. The trip point is the replica's differential voltage, less
the taps', when the latch clock rises, midway between the last steps on either
side. The kick is the replica's largest move in the 10 ns after the latch fires,
less the hold's slope.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - code found
     - 21
     - 17
     - 63
     - 6
   * - trip point against +2 V_R (mV)
     - +0.08
     - +0.32
     - not reached
     - +0.41
   * - kick on the replica (mV)
     - 0.003
     - 0.004
     - not reached
     - 0.015
   * - latch delay after strobe (ns)
     - 6.60
     - 9.64
     - 7.87
     - 4.92

At ss_hot the search runs to code 63 and the replica's unit is out of headroom
(its output conductance is some 200 uS a side), so the replica ends 87 to 121 mV
short of +2 V_R over the whole bench current and cannot hold its output. The
comparator's own gain there is 12.5 at a vcm of 2.4 V. The rows wait for the
folded unit.

Over 16 fixed-seed draws at tt the trip point has a sigma of 0.39 mV (mean
-0.02 mV, from -0.71 to +0.66 mV). Outside CI, the same comparator with ideal
sources gave 0.26 mV at tt and 0.57 mV at ff, 125 C and 3.0 V, over 16 draws each.

Power
-----

The comparator draws about 200 uA from vdd (0.66 mW at tt) from bias-up until
done, and nothing after it.

Not run
-------

- Metastability rate and input-referred noise.
- Mismatch at corners other than tt in CI, and more than 16 draws.
