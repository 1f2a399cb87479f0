Calibration
===========

The filter's cut-off is set by the ratio of its node capacitors to the
replica's integrating capacitor C_R and by the period T of the 40 MHz clock.
At enable, cal_sar searches for the DAC code at which one replica unit,
integrating V_R onto C_R for exactly one period, just reaches the comparator's
threshold. Every unit of the filter shares the replica's tail current, so the
filter then has tau_k = (C_k/C_R) * T/4. The code is held from done until the
next enable, so the cut-off follows the die temperature from then on. The
cut-off rows hold at the temperature of the last calibration. Take en low and
then high again after the die temperature has changed.

Sequence
--------

cal_sar is held in reset while en or bias_ok is low. In reset code is 32, and
bias_on and every other output are low, so the analog bias is off. bias_ok
comes from a supply detector in bias_gen that works with the bias off. It trips
near 2.4 V, so en must stay low until vdd has reached 3.0 V.

.. list-table::
   :header-rows: 1

   * - Cycles after en and bias_ok
     - Phase
     - Outputs
   * - 0 to 1
     - reset release, two synchroniser flip-flops
     - code 32, all else low
   * - 2 to 49
     - bias-up; from cycle 3 the replica idles in unity feedback
     - bias_on, pre, az from cycle 3
   * - 50 + 17 j + 0 to 9
     - bit 5 - j: DAC settles at the trial code, the replica's offset is
       stored on its series input capacitors
     - trial code, pre, az
   * - 50 + 17 j + 10 to 13
     - replica precharged to -2 V_R
     - trial code, pre
   * - 50 + 17 j + 14
     - integration of V_R opens on the rising edge of integ
     - integ
   * - 50 + 17 j + 15
     - the rising edge of strobe closes the window inside the replica; the
       comparator's latch fires 5 to 10 ns later
     - integ, strobe
   * - 50 + 17 j + 16
     - the decision is stored at the clock edge that ends the cycle
     - trial code
   * - 152
     - done, with the half-LSB cell on; the replica idles in unity feedback
     - code, done, half, cal_err, az

comp high means the replica's g/C_R is too high, and the trial bit is cleared.
The search ends on the highest code whose g is not too high, and the half-LSB
cell then centres the error within half a step. cal_err is set with done when
the result is 0 or 63. The window is bounded by two rising edges through
identical level shifters, one clock period apart, so their rise delays cancel.
Inside the replica each edge passes one inverter and switches the input plates
between vcm and V_R, so the window ends on strobe's edge and not on the
comparator's decision. pre falls on the same edge as integ rises. The precharge
switches open on integ's rising edge too, so pre's fall delay stays out of the
window.

Replica
-------

The replica unit's inputs sit behind two 1 pF series capacitors. While az is
high, the capacitors' outer plates are at vcm and each output is switched onto
the opposite input, so the unit settles in unity feedback with its own offset
across the capacitors (design review, S1). The precharge switches close only
once az has fallen. From then on the stored offset cancels the unit's own,
both for the precharge, where the unit now sends only a residual offset current
into the switches, and for the window. The capacitors pass cs/(cs + cgate),
about 96%, of the input to the gates, so C_R is made smaller by the same share.

During precharge the capacitors' outer plates are at vcm and the outputs
are switched to the string taps vcm - 0.1 V and vcm + 0.1 V, that is -2 V_R
differential with V_R = 100 mV (50 mV a string segment at 50 uA). In the window
the outer plates see +V_R, and the output swings by 2 g V_R T / C_R. The replica
then holds its output while the comparator decides whether it passed +2 V_R.
The decision settles where C_R/(2g) = T/4, so with C_R = 1.5 pF (total, per
side) the calibrated g is 2 C_R/T = 0.12 mS. C_R's capacitor is 1.5 pF less the
physical loads on each output (the unit's output, the comparator's input, the
switches and the wire) and less the share that the series capacitors lose. No
part of it is read from a search.

The precharge gates release their channel charge onto C_R when the window
opens, which would move the start of the swing by 2 to 3.5 mV. Dummy gates of
three quarters of their size, clocked in antiphase on each output, take it back
to within 0.5 mV. The precharge itself lands -0.04% to +0.38% from -2 V_R
over eight draws at tt (bench response on the schematic, the worst of the six
windows in each draw): the replica unit's common-mode loop pulls its outputs
toward its own common mode against the precharge gates, and the gates'
resistance differs at vcm - 0.1 V and vcm + 0.1 V. Half of that error reaches
the cut-off.

The DAC's law and range are given on the tune_dac page. At tt the search ends
on code 18, as the table of results gives.
