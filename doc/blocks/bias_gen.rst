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
current from MPR copies on vbpr, so MRS returns what MPR gives. At start-up
a follower lifts vbn to the level of a tail at about 16 uA, and a pair
sinks another 10 uA from the buffer while vcm is more than about 150 mV
below its target.

The V_R string (50 mV a segment, 50 uA) is centred on vcm, and the supply
detector drives bias_ok onto vdd_dig as before. With en low every line goes
to its off rail and only the detector draws current.

Results
-------

``python3 tests/cases/bias_gen/run.py`` runs the block on 25 folded units
with their common-mode feedback, an ideal I1 into a copy of the DAC's master
as the DAC, and an ideal 20 uA iref. The figures are from the schematic,
without mismatch.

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
     - 1.14 mW
     - 1.03 mW
     - 1.25 mW
     - 1.16 mW
   * - every line within 5 mV of its final value after en
     - 0.75 us
     - 0.73 us
     - 0.82 us
     - 0.76 us
   * - the same, lines starting from the far rail
     - 0.62 us
     - 0.56 us
     - 0.58 us
     - 0.70 us
   * - vcm buffer margin, 10 pF / 1 pF on vcm
     - 60 / 92 deg
     - 64 / 94 deg
     - 64 / 93 deg
     - 58 / 91 deg

vbpc and vbnc sit 8 to 16 mV from their replicas because vbp and vbx carry
2 to 5% errors from their mirrors' drain voltages. In the whole circuit at
tt (startup bench) the lines settle within 5 mV only 1.09 us after bias_on,
because vbpc rings by about 60 mV while the filter's common-mode loops
settle.
