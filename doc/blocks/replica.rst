replica
=======

replica is the integrator that the calibration compares with the clock period.
It holds one unit (ota_unit) behind two series input capacitors of about 1 pF,
which store the unit's offset while ``az`` is high, and the integrating
capacitors C_R on its outputs. C_R is trimmed by the physical loads on each
output: the unit's output, the comparator's input, the switches and the wire.
Once a bit, the outputs are precharged to -2 V_R from the string taps, the
plates are switched to +-V_R for one window from ``integ``'s rising edge to
``strobe``'s, and the comparator reads the result against +2 V_R.

The unit's eight bias lines (vbp, vbn, vbs, vbx, vbnc, vbpc, vbpr, vbrn) are
shared with the 24 filter units. Inside the replica each line reaches the unit
through a pass switch on a local net, and each local net has a switch to the
line's off rail (vss for the NMOS lines, vdd for the PMOS lines). While ``pd``
is low the pass switches are closed. The switches drive gates only, so they
carry no DC current and the unit sees exactly the shared lines. When ``pd``
rises the pass switches open, the local nets go to their off rails and the
unit draws only leakage. A switch in the unit's own stack would cost headroom,
which is about 0.11 V at ss_hot.

``pd`` is ``half`` from its level shifter. cal_sar raises it with ``done`` and
clears it on reset, so taking ``en`` low and high again powers the unit up
before the new search starts.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - pre
     - in
     - 0 / vdd
     - precharge of the outputs to -2 V_R
   * - integ, strobe
     - in
     - 0 / vdd
     - window from ``integ``'s rising edge to ``strobe``'s
   * - az
     - in
     - 0 / vdd
     - unit in unity feedback, offset stored on the input capacitors
   * - pd
     - in
     - 0 / vdd
     - high after calibration, cuts the unit's bias lines
   * - outp, outn
     - out
     - about vcm, +-0.3 V differential
     - integrator outputs, to the comparator
   * - vbp, vbn, vbs, vbx, vbnc, vbpc, vbpr, vbrn
     - in
     - gate lines
     - bias lines from bias_gen and tune_dac, shared with the filter
   * - vcm
     - in
     - 1.43 to 2.4 V
     - common mode, zeroes the input plates
   * - vrp1, vrm1, vrp2, vrm2
     - in
     - vcm +-50 mV, vcm +-100 mV
     - string taps for V_R and the precharge
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply and ground

Power-down
----------

The pass switches are 2 to 4 um wide and 0.5 um long, about 1 kOhm on the two
tails' 2 pF of gate on vbn. Their time constant, a few ns, is small against the
DAC's own settling on vbn (230 to 350 ns). Because they are closed through the
whole search, their channel charge reaches the lines only when ``pd`` changes.

Results
-------

The figures below are from the schematic at tt. The comparator bench replays
the search on the calibration path alone, one operating point a trial, so the
DAC is settled in each trial. With the switches in place the replica's voltage
less the taps at the latch's firing rose by 0.08 to 0.18 mV in every trial,
against about 7 mV a code, the search ended on the same code, and the trip
point moved from +0.89 to +0.71 mV (runs ``/work/runs/power/cmp0`` and
``cmp2``). In the system bench the search ended on code 18 as before. Its
replica voltages at the strobes moved by 0.3 mV in the last two trials and by
up to 2.8 mV in the early trials, where the DAC's faster settling after its
own change shows (runs
``/work/runs/power/sys0`` and ``sys2``).

.. list-table::
   :header-rows: 1

   * - Supply at code 18, after done
     - Without power-down
     - With power-down
   * - replica
     - 1.04 mW
     - 0.3 uW
   * - whole circuit, with the DAC and V_R string changes (system bench)
     - 27.85 mW
     - 26.21 mW
