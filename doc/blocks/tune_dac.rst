tune_dac
========

tune_dac sets I1, the tail current of every unit, from the calibration code.
A PMOS diode of 17 fingers takes iref (20 uA from bias_gen), and every current
source of the DAC is built from the same finger (2u/4u at iref/17, 1.18 uA).
A fixed source of 25 fingers gives I_min, each bit k adds 2^(k+1) fingers, and
the half cell adds one finger when ``half`` is high. Every switched source
reaches the vbn master through one PMOS switch. An idle source is switched off
rather than steered to vss: with its switch open its drain rises to vdd and its
current stops, so the DAC draws iref and I1 and nothing more. The master is a copy of one unit tail
(sg13_hv_nmos 72u/3u, 16 fingers), and the 50 tails of the 25 units hang on
vbn from outside.

At nominal iref the output is

   I1 = iref x (25 + 2 code + half) / 17 = 29.4 uA + code x 2.35 uA (+ 1.18 uA with half)

from 29.4 uA at code 0 to 179 uA at code 63 with half high. Note that the
tails carry about 2% less than the master with their drains at 0.6 V, because
the master's drain sits at vbn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - code0 to code5
     - in
     - 0 / vdd
     - calibration code, code5 is the MSB
   * - half
     - in
     - 0 / vdd
     - adds half an LSB
   * - iref_dac
     - in
     - 20 uA
     - reference current, drawn out of the port by bias_gen
   * - vbn
     - out
     - 0.70 to 1.07 V
     - gate line of the unit tails
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply and ground

Range
-----

The DAC must reach each corner's I1 between codes 4 and 59 with iref 5% high
or low and with 12% of margin for the replica's mismatch. With those factors
the corners need I1 from 40.4 uA (ff_cold) to 161.8 uA (ss_hot), a ratio of
4.0. An LSB of iref/9 with I_min of 14 LSB spans 4.06 between codes 4 and 59,
and in the same testbench it met the limits by only 0.13 codes at ff_cold and
0.3 codes at ss_hot, less than the DAC's own gain spread of 0.27% at one sigma.
The reference of 17 fingers and I_min of 25 fingers leave about 4% of gain at
both ends instead. The LSB grows by 6%, so the largest cut-off error after the
half-LSB at ff_cold rises from about 1.3% to about 1.4%, still inside 1.5%.

Matching and headroom
---------------------

One LSB is 16 um2 of gate at about 0.36 V of overdrive, which gives 0.56% sigma
of its current at tt. The DNL is worst at the MSB step, where 63 LSB of
sources change side, so its sigma is about 0.045 LSB. The sources are 4 um
long so that their current hardly depends on the drain voltage, which sits
about 1 V below the diode's. The fixed source passes through an always-on
switch of the same kind, so it sees the same drain voltage as the bits. The
saturation margin below is taken over the sources that are on at each code.

Settling
--------

vbn carries the gate of 51 tails, about 32 pF, and is driven by the master's
gm alone (0.25 to 0.35 mS at code 0, 0.7 to 1.0 mS at code 63). Its time
constant is therefore about 100 ns at the lowest codes and 35 ns at the
highest. When a switch closes, the source's drain falls from vdd to vbn and
its charge lands on vbn, where it settles with the same time constant. After
a step of one LSB the tail current is within 0.5% of I1 in 83 to 135 ns, and it
takes 200 to 320 ns to come within 0.5% of the step. A full-scale step down
takes up to 0.7 us. The search must wait for this, or vbn needs a buffered
master.

Testbench
---------

``tests/cases/tune_dac/sweep.py`` runs ``tests/cases/tune_dac/bench.spice`` at
tt (27 C, 3.3 V), ss_cold (-40 C, 3.0 V), ss_hot (125 C, 3.0 V) and ff_cold
(-40 C, 3.6 V), with an ideal 20 uA into iref_dac and the 50 tails on vbn with
their drains at 0.6 V. You run it from the top of the repository:

.. code-block:: sh

   python3 tests/cases/tune_dac/sweep.py --jobs 2

It takes one operating point for each of the 64 codes with half low and high,
at iref 0.95, 1.0 and 1.05 times nominal, and reads I1 as the master's current.
The INL and DNL are taken against the line through codes 0 and 63. Ten
fixed-seed draws (seeds 1000 to 1009) of the mos_tt_mismatch library follow at
tt with the tails drawn without mismatch, then a transient through the codes 0,
63, 0, 31, 32 and 31, one step a microsecond. The whole run took about 4
minutes of wall time with two ngspice runs at a time.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - I1 at code 0 / 63 with half
     - 29.47 / 179.1 uA
     - 29.44 / 179.0 uA
     - 29.45 / 179.0 uA
     - 29.49 / 179.3 uA
   * - LSB, half step
     - 2.357 uA, 0.500 LSB
     - 2.355 uA, 0.500 LSB
     - 2.355 uA, 0.500 LSB
     - 2.359 uA, 0.500 LSB
   * - monotonic (half included, every iref)
     - yes
     - yes
     - yes
     - yes
   * - INL / DNL, nominal devices
     - 0.0004 / 0.0004 LSB
     - 0.0005 / 0.0007 LSB
     - 0.0005 / 0.0006 LSB
     - 0.0004 / 0.0007 LSB
   * - least saturation margin of any source
     - 1.39 V
     - 1.12 V
     - 1.06 V
     - 1.73 V
   * - vbn over the codes
     - 0.73 to 1.00 V
     - 0.82 to 1.07 V
     - 0.70 to 1.04 V
     - 0.72 to 0.96 V
   * - I1 target
     - 75.5 uA
     - 77.1 uA
     - 137.2 uA
     - 48.2 uA
   * - code at nominal iref
     - 19.5
     - 20.2
     - 45.8
     - 7.9
   * - code range, iref +-5%, margin +-12%
     - 14.4 to 25.3
     - 14.9 to 26.1
     - 36.3 to 56.2
     - 4.6 to 11.6
   * - 0.5% of the step, 31 to 32 / 32 to 31
     - 266 / 222 ns
     - 240 / 209 ns
     - 313 / 272 ns
     - 245 / 202 ns
   * - 0.5% of the step, 0 to 63 / 63 to 0
     - 275 / 417 ns
     - 238 / 384 ns
     - 321 / 489 ns
     - 248 / 385 ns
   * - 0.5% of I1, 31 to 32 / 63 to 0
     - 96 / 584 ns
     - 83 / 539 ns
     - 103 / 678 ns
     - 91 / 543 ns

The settling times are those of the mean tail current. Over the ten draws at
tt the worst DNL is 0.107 LSB, every draw is monotonic, and I1 at code 20 is
76.69 uA with 0.22% sigma (0.49 uA from lowest to highest). The figures are
from the schematic, in the run of ``sweep.py`` after the idle sources were
switched off (run folder ``/work/runs/power/tune_dac``).
