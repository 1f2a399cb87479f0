strongarm
=========

strongarm decides at each rising edge of ``clk`` whether (inp - inn) is larger than
(refp - refn), and holds the answer on ``out`` as a vdd_dig logic level until the next
decision. It is a StrongARM latch with two sg13_hv NMOS input pairs on one tail and
one source node. The signal pair and the crossed reference pair both drive the drain
nodes of the regenerating latch, so the latch compares the sum of their currents.
While ``clk`` is low, the drains, the latch outputs and the common source are reset to
vdd. The input devices are then fully off, and their gate capacitance stays small and
nearly constant while the replica integrates.

Each latch output drives an sg13_hv inverter into a NOR SR latch, so the latch's stored
state never loads the two regeneration nodes unequally. The SR latch output passes an
sg13_hv inverter on vdd_dig and a low-voltage inverter to ``out``. A positive
comparison sets ``out`` high.

The reference gates sit behind 20 kOhm of rppd on a 2.1 pF cap_cmim each, the value
of the replica's integrating capacitor. At the clock edge the input devices draw
channel charge from their gates. This kickback then attenuates the signal and the
reference differential alike, and neither recovers noticeably during the decision. A
stiff reference tap would keep its full 200 mV while the replica differential drops by
about 40 mV, which moves the threshold by several mV. The replica's capacitor must
therefore stay close to 2.1 pF per side. The 42 ns recovery of the reference nodes
needs 250 ns or more between strobes. The search spaces its strobes 13 clock periods
apart, which is enough.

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
     - 1.5 to 2.0 V common mode, up to ±0.3 V differential
     - replica outputs, on about 2.1 pF each
   * - refp, refn
     - in
     - same common mode, 0.2 V apart
     - resistor-string taps
   * - clk
     - in
     - 0 / vdd
     - strobe from a level_up, rising edge decides
   * - out
     - out
     - 0 / vdd_dig
     - 1 when (inp - inn) > (refp - refn), held while clk is low
   * - vdd, vdd_dig, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     - analog, logic side of the level-down, ground

Measured figures
----------------

Every figure here is from the schematic, run with ngspice outside CI.

Every testbench drives ``clk`` from a sg13g2_buf_1 on vdd_dig through a level_up and
loads ``out`` with a sg13g2_buf_1.

``tests/cases/strongarm_decision.sp`` runs six decisions 325 ns apart at a common mode
of 1.5 V and again at 2.0 V: +100 mV, -1 mV, -500 mV, +1 mV, -1 mV and +1 mV of
overdrive against the 200 mV reference. The replica outputs are 2.1 pF cap_cmim
charged through 3.3 kOhm of rppd, and a testbench switch in place of the replica's
precharge lets them float from 5 ns before each strobe. The reference taps see
2 kOhm of rppd. The decision time runs from 50% of vdd at ``clk`` to 50% of vdd_dig
at ``out`` for the four 1 mV decisions, and the table gives the worst of them. Every
decision is read again in the following reset phase. The kickback figures are the
largest excursions of inp, of (inp - inn) and of the refp port in the 10 ns (25 ns
for the differential) after the +1 mV strobe.

``tests/cases/strongarm_threshold.sp`` bisects the overdrive at which ``out`` flips, in
14 steps. Each step is a 6 ns transient from an operating point, with the replica
outputs on 2.1 pF behind 1 MOhm. The last row moves the signal common mode 50 mV above
the reference common mode at 1.75 V and scales the threshold shift to 10 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - ff_hot_lv
   * - decision time, 1 mV, vcm 1.5 V (ns)
     - 1.41
     - 1.66
     - 2.07
     - 1.04
     - 1.58
     - 1.62
   * - decision time, 1 mV, vcm 2.0 V (ns)
     - 1.28
     - 1.54
     - 1.97
     - 0.90
     - 1.40
     - 1.49
   * - wrong decisions (of 12)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - threshold, vcm 1.5 V (mV)
     - 0.57
     - 0.47
     - 0.43
     - 0.83
     - 0.51
     - 0.63
   * - threshold, vcm 2.0 V (mV)
     - 0.37
     - 0.31
     - 0.27
     - 0.51
     - 0.33
     - 0.41
   * - threshold shift per 10 mV of common-mode difference (mV)
     - -2.5
     - -3.0
     - -2.3
     - -2.8
     - -2.9
     - -2.2
   * - common-mode kickback on inp, vcm 1.5 / 2.0 V (mV)
     - -246 / -359
     - -206 / -309
     - -222 / -322
     - -282 / -409
     - -212 / -315
     - -293 / -417
   * - differential kickback on inp - inn (mV)
     - 44
     - 40
     - 39
     - 50
     - 41
     - 49
   * - kickback at the refp port, vcm 1.5 V (mV)
     - -24
     - -20
     - -21
     - -27
     - -21
     - -28

The crossings are ss at -40 °C with vdd_dig at 1.08 V and vdd at 3.6 V (ss_cold_hv),
and ff at 125 °C with vdd_dig at 1.32 V and vdd at 3.0 V (ff_hot_lv).

The common-mode kickback pulls both replica outputs down together and recovers only
at the next precharge. It does not disturb the decision, because the reference
nodes drop alike. Most of the differential kickback comes from the same channel charge
and is matched on the reference side. The rest follows the falling drains after the
decision.

Note that the threshold moves by about 2.5 mV for every 10 mV by which the replica
common mode differs from the reference common mode. Both must come from the same vcm
to within a few mV, because 1 mV of threshold is 0.25% of the cut-off.

Offset
------

``tests/cases/strongarm_offset.sp`` loads the kit's ``mos_tt_mismatch`` corners and
draws 16 samples with fixed seeds 1 to 16 (``setseed`` before ``mc_source``). For
each sample the threshold is bisected in 12 steps at a common mode of 1.75 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 16 samples
   * - offset mean (mV)
     - 0.05
   * - offset one sigma (mV)
     - 2.95
   * - largest offset (mV)
     - 4.97

The input devices alone give 1.0 mV at one sigma from the kit's figure of 7 mV um per
sg13_hv NMOS. The rest comes from the other devices. The 200 mV reference turns any
difference in gain between the two pairs into offset, so a 1% gain difference is
2 mV.

Input capacitance
-----------------

``tests/cases/strongarm_input_cap.sp`` reads the capacitance at ``inp`` from a 1 MHz
AC analysis with ``clk`` held low, over a common mode of 1.5 and 2.0 V and
differentials of -0.3, 0 and +0.3 V. It reads it again with ``clk`` held high after a
decision, and reads the refp port at 10 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - inp, reset phase (fF)
     - 189 to 206
     - 187 to 203
   * - inp, after a decision (fF)
     - 877
     - 850
   * - refp port at 10 kHz (pF)
     - 2.31
     - 2.51

In the reset phase the capacitance moves by 7.6 fF over ±0.3 V at a fixed common mode
(tt, 1.5 V), which is 0.36% of 2.1 pF.

Not run
-------

- Mismatch at the other corners, and more than 16 samples.
- Offset with the replica capacitor away from 2.1 pF, and kickback into a real
  replica unit instead of a floating capacitor.
- Metastability rate and input-referred noise.
