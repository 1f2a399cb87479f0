level_up
========

level_up translates a 1.2 V logic signal from the calibration logic into a 0 to vdd
signal of the same polarity for the analog blocks. A local low-voltage inverter on
vdd_dig makes the complement of ``in``. Two wide sg13_hv NMOS pull-downs are driven by
``in`` and its complement and fight a cross-coupled pair of long, narrow sg13_hv PMOS
loads. The node pulled down by ``in`` drives three sg13_hv inverters on vdd, so that a
rising ``in`` reaches ``out`` through the fast pull-down path. That is the edge that
marks the integration window, and the integ and strobe instances must therefore be
identical copies of this cell.

Once settled, the cross-coupled pair conducts no current, so the cell only draws leakage.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - in
     - in
     - 0 / vdd_dig
     - logic input, from a kit standard cell on vdd_dig
   * - out
     - out
     - 0 / vdd
     - same polarity as ``in``, up to 100 fF of load
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vdd_dig
     - supply
     - 1.08 to 1.32 V
     - logic supply, for the input inverter only
   * - vss
     - supply
     - 0 V
     - ground

Measured figures
----------------

Every figure here is from the schematic, run with ngspice outside CI.

The testbench ``tests/cases/level_up_delay.sp`` drives two instances from
sg13g2_buf_1 cells on vdd_dig. Each output carries about 100 fF (a cap_cmim of
8 um by 8 um and one sg13_hv inverter). Delays run from 50% of vdd_dig at the level
shifter input to 50% of vdd at ``out``. Idle currents are averaged over a settled
5 ns window, per instance. Besides the four corners, two supply crossings were
run: ss at -40 °C with vdd_dig at 1.08 V and vdd at 3.6 V (ss_cold_hv), and ff at
125 °C with vdd_dig at 1.32 V and vdd at 3.0 V (ff_hot_lv).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - ff_hot_lv
   * - rise delay (ps)
     - 418
     - 560
     - 703
     - 269
     - 553
     - 396
   * - fall delay (ps)
     - 1022
     - 1129
     - 1647
     - 694
     - 998
     - 1242
   * - output 10-90% rise (ps)
     - 192
     - 242
     - 320
     - 124
     - 220
     - 199
   * - idle vdd current, out high (nA)
     - 0.004
     - 0.00002
     - 0.28
     - 0.015
     - 0.00002
     - 3.3
   * - idle vdd current, out low (nA)
     - 0.005
     - 0.00002
     - 0.34
     - 0.022
     - 0.00003
     - 3.7
   * - idle vdd_dig current, worst state (nA)
     - 0.08
     - 0.005
     - 0.76
     - 0.10
     - 0.005
     - 27

The rise delay spans 269 to 703 ps over the corners and crossings. Both edges of
the integration window pass through the same kind of instance at the same corner, so
this spread cancels in the window length. Only mismatch between the two instances
remains, and it was not simulated.

Not run
-------

- Rise delay difference between the integ and strobe instances under mismatch. The
  testbench prints ``pair_rise_difference_ps``, which is 0 with the nominal models.
- Loads above 100 fF, and supply ramps.
