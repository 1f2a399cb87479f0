bias_gen
========

bias_gen turns the 20 uA reference and the DAC's I1 into every line the
units need, and holds vcm. Each line comes from a copy of the device it
drives, so that it tracks that device over corner and code:

.. list-table::
   :header-rows: 1

   * - Line
     - Drives in each unit
     - Made from
   * - vbn
     - the tails MT1/MT2 (I1)
     - the DAC's master, a copy of one tail; bias_gen only clamps it at start-up
   * - vbp
     - the fixed fold sources MFF (I1)
     - half a tail on vbn into half of MFF
   * - vbs
     - the sinks MNS and the DDA tails (74 uA fold)
     - half a sink at 37 uA from a PMOS mirror of iref
   * - vbx
     - the DDA bleed (20 uA line)
     - the 4.34/0.5 um diode at 20 uA from iref
   * - vbpr, vbrn
     - MPR and MRS of the MR reference (I1/10)
     - diode copies of MPR and MRS at I1/5, each driven by a source follower
   * - vbpc, vbnc
     - the PMOS and NMOS cascodes
     - a follower above the lower of vbp and vbx, and one below vbs, each
       with a cascode copy at about four times its density
   * - vcm
     - every unit's DDA reference and the inputs' common mode
     - the midpoint of a tail-and-pair copy (bottom of the window) and a
       cascode copy (top), buffered by a two-stage amplifier with 30 uA in
       its output stage

vbpr and vbrn each carry 25 long gates, about 10 and 20 pF, which a diode
at I1/10 slews too slowly. Each is held by a diode copy of its unit device
and driven by a source follower whose gate sits one Vgs above a small
replica of that diode, so the follower carries the copy's current at rest
and slews the line with a large overdrive. The vbrn replica takes its
current from MPR copies on vbpr, so MRS returns what MPR gives.

Start-up
--------

Four helpers shorten the start-up, and each is off at rest:

.. list-table::
   :header-rows: 1

   * - Helper
     - Acts while
     - At rest
   * - vbn clamp (XVB)
     - vbn is below the level of a tail at about 16 uA
     - vbn sits above that level at every code
   * - vbp clamp (XPF)
     - vbp is above the level of MFF at a quarter of its density, with
       its replica fed from vbn, so vbp forms in step with vbn
     - vbp sits about 0.2 V below the follower's balance
   * - vcm precharge (XZF)
     - en is low: vcm is held near 0.65 vdd
     - the divider and the follower's gate are cut by en
   * - vcm slew assist (XWA, XWB)
     - the string top is below the window midpoint
     - 150 mV off balance, and cut by ``pd``

Without the precharge vcm starts from 0 V and the buffer slews it at
4 to 8 V/us. The sinks conduct some 50 ns after en, long before vcm has
formed, so every node's common mode is pulled to 0 V while the units'
common-mode loops have no reference, and the loops then recover from the rail.
With the precharge vcm is within about 0.6 V of its level when the sinks
turn on.

The V_R string (50 mV a segment, 50 uA) is centred on vcm, and the supply
detector drives bias_ok onto vdd_dig as before. With en low every line goes
to its off rail, vcm is precharged, and only the detector and the precharge
divider (about 4 uA) draw current.

Power-down after calibration
----------------------------

``pd`` is ``half`` from its level shifter, high from ``done`` until cal_sar is
reset. While it is high the string's two sources and the slew assist's tail
lose their gates: each gate sits on a local net that a switch joins to its
line (iref, pg or vbs) while ``pd`` is low and another switch pulls to the off
rail while ``pd`` is high. The switches carry no DC current. With the string
off its taps all sit at vcm, and so does its top, which is the gate of the
slew assist. The assist must therefore go off with the string, because at
balance it would take half of its 10 uA from the buffer's ``bo`` and move vcm.
Every line the filter uses stays on. Taking ``en`` low and high again clears
``pd``, so the string is back before the next search.

The copies keep their current. vbp, vbs, vbpr, vbrn, vbpc and vbnc each
carry 2 to 20 pF of gate, and their copies' current sets how fast they settle
at start-up and, for the lines that follow I1, after each DAC step. The two
masters with light loads (pg and vbx) were tried at a half and a quarter of
their current and kept at 20 uA, because a smaller master no longer matches
its mirrors. With pg at 10 uA through a 2 um leg, vbs rose by 0.85 mV and the
filter's fold current by 24 uA, more than the 10 uA saved. With vbx at 5 uA,
vbnc moved from its replica by 58 mV at ss_cold and 37 mV at ff_cold (8 and
14 mV before), for 15 uA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - iref
     - in
     - 20 uA
     - reference current into the block; its node is the comparator's bias line
   * - en
     - in
     - 0 / vdd
     - ``bias_on`` from its level shifter, every line on while high
   * - pd
     - in
     - 0 / vdd
     - ``half`` from its level shifter, string and slew assist off while high
   * - vbn
     - in/out
     - gate line
     - the DAC's line, clamped at start-up only
   * - vbp, vbs, vbx, vbpr, vbrn, vbnc, vbpc
     - out
     - gate lines
     - the units' bias lines
   * - vcm
     - out
     - 1.43 to 2.4 V over the corners
     - common mode of every unit
   * - vrp2, vrp1, vrm1, vrm2
     - out
     - vcm +100, +50, -50, -100 mV
     - V_R string taps, all at vcm while ``pd`` is high
   * - iref_dac
     - out
     - 20 uA
     - reference current drawn out of the DAC's diode
   * - bias_ok
     - out
     - 0 / vdd_dig
     - high once vdd is above about 2.4 V
   * - vdd, vdd_dig, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     - analog supply, level-down supply of bias_ok, ground

Results
-------

``python3 tests/cases/bias_gen/run.py`` runs the block on 25 folded units
with their common-mode feedback, an ideal I1 into a copy of the DAC's master
as the DAC, and an ideal 20 uA iref. The figures are from the schematic,
without mismatch. The case holds the start-up to 0.7 us, which it misses at
ss_cold, ss_hot and ff_cold (the last line is vbpc or vbrn).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - I1
     - 75 uA
     - 77 uA
     - 137 uA
     - 48 uA
   * - vbpc, vbnc against a replica on ideal lines
     - -12.9, +12.4 mV
     - -8.3, +7.7 mV
     - -9.1, +10.2 mV
     - -16.1, +14.4 mV
   * - least headroom of one unit at balance
     - 0.255 V
     - 0.183 V
     - 0.204 V
     - 0.185 V
   * - supply of bias_gen
     - 1.16 mW
     - 1.04 mW
     - 1.28 mW
     - 1.17 mW
   * - the same with ``pd`` high
     - 0.95 mW
     - 0.86 mW
     - 1.09 mW
     - 0.94 mW
   * - supply current with en low
     - 12.4 uA
     - 9.1 uA
     - 10.1 uA
     - 17.1 uA
   * - every line within 5 mV of its final value after en
     - 0.69 us
     - 0.73 us
     - 0.83 us
     - 0.84 us
   * - the same, lines starting from the far rail
     - 0.62 us
     - 0.65 us
     - 0.66 us
     - 0.70 us
   * - vcm buffer margin, 10 pF / 1 pF on vcm
     - 60 / 92 deg
     - 64 / 94 deg
     - 64 / 93 deg
     - 58 / 91 deg

vbpc and vbnc sit 8 to 16 mV from their replicas because vbp and vbx carry
2 to 5% errors from their mirrors' drain voltages.

In the whole circuit the start-up bench (``signoff sim signoff/leapfrog.toml
startup --corner CORNER --samples 0``, schematic, code 32) reads when every
line and node common mode stays within 5 mV of its final value. It starts
from 0 V, from the rail, and once more after bias_on has been low for 200 ns
with the filter running (``reenable``). The times below are after the last
rising edge of bias_on:

.. list-table::
   :header-rows: 1

   * - Start
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - from 0 V
     - 0.93 us
     - 0.78 us
     - 1.14 us
     - 0.82 us
   * - from the rail
     - 0.77 us
     - 0.82 us
     - 1.10 us
     - 0.69 us
   * - re-enable
     - 0.89 us
     - 0.72 us
     - 1.06 us
     - 0.78 us

The last signal to settle is the common mode of node 7 at every corner. Node
7 has one unit's common-mode loop and the inputs of six units on it. The
nodes are still pulled to 0 V for about 200 ns after en, while each unit's
cmo slews through its lag network, and the loops then overshoot, so ss_hot
misses 1 us. The final lines moved by at most 0.4 mV (vbp, ss_hot) and vcm by
0.1 mV against the same bench without the vbp clamp and the precharge.
