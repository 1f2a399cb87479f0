Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. The first review (R1 to R10) is folded into the
plan. The second (S1 to S4) arrived with the first whole circuit. Each finding
is listed with its failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A run named here is a bench of
``signoff/leapfrog.toml`` unless it says otherwise, and its figures are in the
README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The output node's pole adds a delay outside every loop, which the
       cut-off fit reads as a lower cut-off (-3.8% at 8 fc, -7.1% at 4 fc).
     - high
     - The delay is folded into every node capacitor ratio as delta, read
       from the schematic at tt with the ADC load.
     - ``tests/test_measure.py`` fits Ht/(1+s/8) and Ht/(1+s/4) to -3.77%
       and -7.14%. The system bench prints ``fc_error_pct`` with 1 pF and
       ``fc_error_noload_pct`` with the load removed: -0.13% and +6.13% at tt.
   * - R2
     - A linear DAC with g following the square root of I1 cannot span the
       corner spread, and a truncating search errs by a whole step.
     - high
     - I1 spans 40 to 294 uA (7.3 to 1), a half-LSB cell turns on with done,
       and cal_err flags code 0 or 63.
     - ``tests/test_search.py`` replays the search on a square-root law with
       targets at both ends. The system bench prints ``code`` and ``cal_err``
       at every corner.
   * - R3
     - At ff_cold the calibrated I1 is about half of tt, so the pair runs out
       of linear range.
     - high
     - The pair is sized for I1/g near 0.9 V at tt; THD is judged at every
       corner.
     - The unit bench sweeps one unit at each corner's calibrated code and
       prints ``peak_current_ratio`` (0.37 at ff_cold, row unit_linearity).
       The system bench's ``thd_dbc`` at ff_cold still misses (-37.1 dBc).
   * - R4
     - At ss_hot the calibrated I1 doubles and the tail sinks leave
       saturation with vcm at vdd/2.
     - high
     - vcm comes from a replica of the pair and tail, the pmos cascode bias
       is a wide-swing diode that follows I1.
     - The unit bench prints ``headroom_min_v`` over every saturated device
       at the calibrated code with 250 mV swing (row unit_headroom). It fails:
       0.056 V at ss_cold and -0.88 V at ss_hot, where the search ends on code
       63 with the filter dead. The ff, 125 C, 3.0 V crossing with vdd_dig
       at 1.32 V was run once outside CI with the system bench (see S3): code
       32, cut-off -3.45%, shape error 1.64 dB, DC gain -1.28 dB, so the
       function row misses there too.
   * - R5
     - A weak resistor string leaves the replica short of its precharge
       level after two cycles.
     - high
     - The string carries 50 uA, and the replica is precharged through all
       ten settling cycles of every bit.
     - The response bench prints ``precharge_error_pct``, the worst of
       cal_sar's six windows on the calibration path. It misses 0.1% under
       mismatch, which is listed. The case started from the rails
       (``precharge_rail_error_pct``) is not run on the folded build: its
       transient's operating point with the outputs forced to the rails was
       lost, and a start from the solved point by uic stopped at its first
       time point.
   * - R6
     - With 40 dB units the replica's loss shifts the search while the
       filter hardly moves.
     - medium
     - Symmetric replica swing, units of 50 dB or more, shape error judged at
       0 dB gain, ``dc_gain_db`` printed.
     - The system bench prints ``dc_gain_db``. The gout bench replays the
       search, then runs one trial at the calibrated code with a conductance
       across the replica's outputs that doubles and then halves the unit's
       own, and prints the cut-off shift that each swing makes the search
       set (row replica_conductance, at most 0.3%): 0.083% at tt, 0.049%
       at ss_cold and 0.049% at ff_cold, with the offset stored. It misses at
       ss_hot (79.1%), where the unit is out of headroom at code 63, and that
       corner is listed.
   * - R7
     - Group delay ripple budget items add to 4.3 to 4.7%, and mismatch puts
       the 8-sample row at risk.
     - medium
     - Unit gain and excess phase limits, a mismatch line in the budget.
     - ``gd_ripple_mismatch`` on the response bench. The 200-sample run on
       the model waits for the model and is listed.
   * - R8
     - With en high during a slow ramp, cal_sar runs before the replica is
       powered.
     - medium
     - cal_sar is held in reset until en and bias_ok are both high, and
       bias_ok is a supply detector that works with the bias off.
     - The Icarus reset test starts with en high from time 0 (logic bench).
       The ramp bench runs the normal calibration and one with a 10 us vdd
       ramp and en high from time 0, and prints the difference of the codes
       (row ramp_code, at most 1, at tt): code 19 normally, 20 on the ramp,
       a difference of 1, at the limit.
   * - R9
     - Planted faults on the system bench would take CI past 30 minutes.
     - medium
     - Faults go on short benches, the response replay starts each trial
       from an operating point.
     - ``scripts/signoff_all.sh`` prints each check's duration. The faults
       themselves are listed as not built.
   * - R10
     - The CMFB current was missing from the power budget.
     - low
     - Units are budgeted with their CMFB (now I1/2 a unit).
     - The ``power`` row at tt.
   * - S1
     - The replica unit's input offset adds directly to the 100 mV
       reference, about 1% of cut-off per mV.
     - high
     - The response bench confirmed the case: eight fixed-seed draws at tt
       ended on codes 19 to 29 against 19 without mismatch, up to 14.0% high
       in cut-off. A floating cycle between precharge and window had doubled
       the offset's weight and was removed. The replica unit now sits behind
       1 pF series input capacitors. While the DAC settles (six cycles of
       each bit, az from cal_sar) the unit is in unity feedback and its
       offset is stored on them; the precharge follows in the next four
       cycles. C_R was trimmed for the 4% of input that the capacitors lose
       to the gates. Seven draws with transistor mismatch alone (seeds 2 to
       8, passives typical, run by hand outside signoff) had ended on codes
       14 to 31, on both sides of 19, so the offset was the spread's cause;
       the offset's residual is not budgeted separately, because the row
       below measures the whole.
     - ``fc_mismatch`` and ``gd_ripple_mismatch`` on the response bench. With
       the offset stored, ``signoff sim`` of the response bench at tt gave
       codes 19 to 22, cut-off -2.3% to +1.6% and ripple up to 6.99% over
       the eight draws.
   * - S2
     - With en high, a slow supply ramp calibrates near the detector's trip
       point and keeps the wrong code.
     - high
     - bias_ok works with the bias off, and the port table requires en to
       stay low until vdd has reached 3.0 V.
     - The rule is in the README's port table. A ramp case of milliseconds
       is not simulated.
   * - S3
     - The level shifters are never run at 1.08 V against 3.6 V.
     - medium
     - level_up was sized for that pair.
     - ``tests/cases/level_up_delay.sp`` was run at ss, -40 C, 3.6 V with
       1.08 V (rise 553 ps) and at ff, 125 C, 3.0 V with 1.32 V, outside CI.
       The system bench was run once at both pairs outside CI
       (``signoff sim signoff/leapfrog.toml system --corner ss_cold --at
       vdd=3.6 --at vdd_dig=1.08``, and ``--corner ff_cold --at temp=125 --at
       vdd=3.0 --at vdd_dig=1.32``). Both calibrate in 3.0 us without
       cal_err, so the shifters and the calibration path work at both pairs.
       At ss: code 15, cut-off +0.71%, shape error 0.36 dB, THD -40.8 dBc. At
       ff, 125 C, 3.0 V: code 32, cut-off -3.45%, but shape error 1.64 dB
       and DC gain -1.28 dB, from the unit's headroom at 3.0 V and 125 C (R4),
       which is listed.
   * - S4
     - The model agreement row compares cut-offs at one code, and a signed
       figure passes a large negative error.
     - medium
     - The model bench must compare the model's cut-off at its own
       calibrated code with the transistors' at the code that their own
       search finds, and print the absolute difference.
     - The model is not built yet; the rule stands with its pending row.

The first whole circuit was then read and run (R11 to R18), and the plan's
redesign of the unit was read against the specification (R19 to R22). These
findings are folded into the plan, and their fixes land with the redesigned
unit, which is not built yet. Until then the rows they name stay in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - At ss_hot the telescopic stack does not fit 3.0 V, the search runs to
       code 63 and the filter is dead.
     - critical
     - A folded unit, chosen by the budget in ``doc/blocks/ota_unit.rst``.
       A telescopic stack with the NMOS cascode fails the swing by about
       50 mV at every corner, and one without it reaches at most 44.8 dB.
     - unit_headroom at every corner, and the system bench's code at ss_hot
       between 4 and 59. The budget's candidate keeps 0.15 V at ss_hot
       with its biases set freely. Not built yet.
   * - R12
     - The bias lines starve the stack, and the vcm buffer carries a DC load.
     - high
     - Every bias from a replica of what it protects, margins as restated
       after U4, no DC load of the IP's own on vcm.
     - The unit bench's headroom of every device. Not built yet.
   * - R13
     - The peak-current rule passes at ff_cold while one unit's HD3 is
       -40.7 dBc.
     - high
     - A row of one unit's static HD3 at 200 mV, -50 dBc at every corner,
       in place of the peak-current rule.
     - ``leapfrog.measure.static_hd3_dbc``, tested on cubic curves in
       ``tests/test_measure.py``. The candidate gives -51.4 to -59.4 dBc.
       The row comes with the new unit.
   * - R14
     - The CMFB loops have 13 to 21 dB of DC gain and couple between nodes.
     - high
     - 40 dB on every node, the whole filter's common mode shown stable, a
       loops bench.
     - Not started in the product. The candidate's own loop, as a loss unit
       on 300 fF (``scripts/unit/cmfb.py``), reaches 30.5
       to 37.3 dB with 58 degrees or more, 2.7 to 9.5 dB short.
   * - R15
     - The output pole is below 4 fc and delta hides the parasitic error.
     - medium
     - Pole at 4 fc, or the cut-off within 5% for 0.8 to 1.2 pF.
     - The budget puts the pole at 3.6 fc at tt and 3.3 fc at ff_cold, so
       the second form applies, with the residual of U5. Not built yet.
   * - R16
     - The input is an ideal source on the IP's vcm, and the unit bench
       swings its inputs by half its outputs.
     - medium
     - Real input common mode at vcm and vcm -+ 0.1 V, 10 uA on vcm, equal
       swings.
     - The candidate bench swings inputs and outputs by 250 mV in all four
       pairings of sign. The product benches are not changed yet.
   * - R17
     - The StrongARM's offset is 2.95 mV sigma.
     - medium
     - Store the comparator's offset (see R23 and C1 below).
     - The comparator bench over 16 draws at tt (row comparator_offset):
       0.39 mV sigma. The 50-draw response run outside CI is not run yet.
   * - R18
     - The filter tracks the replica 2.5% fast at ff_cold, and node 1's
       parasitics are 51% of it.
     - medium
     - Parasitics within 40% of every node.
     - The budget gives node 1 36%. Not built yet.
   * - R19
     - With MR gated from the inputs the cell has the HD3 of a plain pair,
       and gated from a fixed line g moves 15% for 0.1 V of input common
       mode.
     - critical
     - MR gated one diode above the mean of its own terminals, from a
       reference that follows each unit's source common mode. The port
       keeps vcm -+ 0.1 V.
     - The candidate moves g by at most 1.06% for -+0.1 V of input common
       mode and gives -51.4 dBc or better at every corner. Gated from the
       node between MR1 and MR2 instead, it gave -39.0 dBc at ff_cold.
   * - R20
     - A folded cascode at 90 uS lowers the output pole and node 1 cannot
       stay within 40%.
     - high
     - g at 120 uS, lowered from 130 uS for power.
     - The budget's node sums. Not built yet.
   * - R21
     - A StrongARM pair large enough for 1 mV puts 0.4 pF on C_R.
     - high
     - Store the offset, keep the input capacitance within 5% of C_R.
     - The replica sees 39 to 44 fF a side over the window at the four corners
       (2.5 to 2.8% of C_R), from a transient of the comparator with an ideal
       ramp source; 44 fF is part of C_R's physical trim.
   * - R22
     - Followers and a fold current sized for ss_hot take the power over
       budget.
     - medium
     - Fold current tracks the DAC, power restated.
     - The budget gives 27.1 mW at tt with the fold at 0.9 I1, which covers
       the 1% THD level but not the 0.5 V headroom case at ff_cold (U1, U2).
       Open.

The unit's budget was given with the specification and the plan's unit
constraints to one reviewer who had no part in it. It reproduced the budget's
table, ran its own DC, AC, transient and 40-draw mismatch runs of the
candidate, and worked the rest by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - Calibration holds g/C, so g is 132 uS at ss and 108 uS at ff_cold,
       not 120 uS. I1 then spans 57 to 118 uA, and the fold current of
       0.9 I1 at ff_cold is below the 54 uA that 0.5 V asks for.
     - high
     - The budget's table is recomputed at each corner's cap scale, and the
       DAC range restated. The fold current's sizing is open.
     - ``scripts/unit/budget.py``.
   * - U2
     - At 0.5 V differential the PMOS cascode starves at ff_cold (3.2 uA of
       59 uA), g at 25 MHz falls 27% with 7 degrees of excess phase, and HD3
       at 400 mV is -40 dBc. Vds - Vdsat cannot see a starved cascode.
     - high
     - Fold current above the peak signal current with margin.
     - The candidate bench prints the least cascode current at 0.5 V
       (1.6% of its balance value at ff_cold). The budget now states the
       signal levels (0.42 V differential at the 1% THD level) and proposes
       sizing the fold for them. Open.
   * - U3
     - One unit's g has 2.0% sigma of mismatch at tt, 1.9% from MRD alone,
       against 0.8% at 3 sigma in the cut-off budget.
     - high
     - MRD built from unit devices of MR's area.
     - ``budget.py --mismatch 40`` gives 2.1% sigma for the present
       candidate. A 2/3 um MRD gave 1.3% but lost tracking over the
       corners. The review's own run set ngspice's rndseed, which was found
       not to fix the draws here, so its figures may not repeat exactly.
       budget.py sets the seed with ``.option seed``. Open.
   * - U4
     - The bias rules leave the fold source 0.07 to 0.09 V under swing, and
       the vcm window at ss_hot is narrower than the budget said.
     - medium
     - Fold node 0.2 V above the fold source's Vdsat, window restated.
     - The review's sweep of vcm and vbpc at ss_hot. Restated in the
       budget. Plain wide-swing diodes for vbpc and vbnc, tried on the
       candidate bench, leave the PMOS cascode 0.04 V at ss_hot. Open.
   * - U5
     - With the tt delay folded into delta, the output pole leaves -2.2% at
       ff_cold with 1.2 pF and +1.7% at ss_hot with 0.8 pF.
     - medium
     - Carry the spread in the cut-off budget, or add followers.
     - Restated in the budget. Open.
   * - U6
     - Power at tt is over the plan's 25 mW share before the replicas of the
       bias are counted.
     - medium
     - Restate the share or lower the fold current.
     - Restated in the budget (27.1 mW). Open with U1.
   * - U7
     - The CMFB line has no figure, and with its output diode on cmi the
       loop's DC gain is bounded near 38 to 44 dB at ss_hot by the 45
       degree margin.
     - medium
     - Budget the CMFB current from that bound and show the loop on
       transistors.
     - The candidate's loop: 30.5 to 37.3 dB with 58 degrees or more.
       Open, with R14.
   * - U8
     - The averaging resistors and the lead capacitor were ideal elements.
     - low
     - rhigh and cap_cmim in the candidate.
     - Fixed. The budget's table is from the kit's devices.

The budget was then restated for the fixed fold current, the two-device MR
reference, the replica bias and the common-mode loop on the fixed lines, and
given with the specification to a second reviewer who had no part in it. It
reproduced the budget's runs, then ran its own decks: corner and crossing
runs with iref and g scaled, 30-draw mismatch runs with seeds of its own,
the common-mode loop of three and of ten units on one line, the bias lines
of 25 units starting up with ideal reference steps, and a model of the
ladder with one g a unit drawn 300 times. It did not run the whole circuit,
the response bench, noise, or resistor mismatch. The ripple and cut-off
figures of U9 and U10 come from that ideal-integrator model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U9
     - One unit's g has 1.07% sigma at tt, 1.24% at ff_cold and 1.45% at
       ff_cold on the replica bias. In the ladder model a 1% error in one
       coupling unit adds 0.55 to 1.71% of group delay ripple, and 300
       draws at 1.07% give a median of 5.45% and a 95th percentile of
       10.0%: 23% of filters exceed 7% with every other ripple item at
       zero. The plan's 1.5% for mismatch needs 0.15 to 0.2% sigma a unit.
       10 mV on the MR drive moves g by 2.2% at tt and 3.4% at ff_cold.
     - critical
     - Cut the unit's sigma about fivefold: for example one MR gate line a
       node with the port narrowed to vcm -+ 25 mV, a larger MR overdrive,
       more MR and diode area.
     - ``budget.py --mismatch 40`` at 0.2% or less at tt and ff_cold, and
       a 200-draw run of the model with a 95th percentile of added ripple
       at 1.5% or less. Open.
   * - U10
     - The replica's unit alone gives 3.2% (tt) and 4.4% (ff_cold) of the
       cut-off at 3 sigma, against the plan's 0.8%, and the filter's own
       units 0.41 to 0.60% sigma. At ff_cold the sum reaches 7.4% against
       5%.
     - high
     - U9, and a replica of 4 to 8 repeated units with C_R scaled.
     - The response bench's fc over 50 samples at tt and ff_cold. Open.
   * - U11
     - The fold margin rests on exactly 70 uA. At ss_hot on the replica
       bias the PMOS cascode keeps 4.8 uA with 250 mV on each input, 1.5 uA
       with iref 5% low and none with iref 10% low (headroom -0.108 V).
       Mismatch alone leaves 1.56 uA at ss_cold. No iref tolerance is
       stated.
     - high
     - State the iref tolerance and size the fold for g at its highest
       times 0.5 V with that tolerance and 3 sigma (80 uA or more), or let
       it follow I1 above a floor.
     - Runs with iref at 0.9 and 1.1 at ss_hot, ss_cold and ff_cold, the
       cascode at 10% of its balance current or more over 40 draws. Open.
   * - U12
     - The loop was run on one loss unit only. Three units on one line and
       292 fF on the replica bias give 41.5 to 54 dB but 47.5 degrees at
       ss_cold and 46.0 degrees at ss_cold with 3.6 V, and 44.9 degrees at
       worst over 9 draws there. The output node (ten units, three of them
       loads, 1.26 pF) gives 53.8 to 55.5 degrees.
     - high
     - Bench each node's line as wired, on the replica bias, at ss with
       3.6 V and with mismatch, and raise the least margin to 55 degrees.
     - The cmfb bench per node at every corner and crossing, with draws.
       Open. The same runs put node 1 at 41.5 dB and the output node at
       42.3 dB at ss_hot, so the loss unit's 35.4 dB understates the real
       nodes.
   * - U13
     - The common mode sits +2.4, +39.1, -30.9 and +33.8 mV from vcm at
       tt, ss_cold, ss_hot and ff_cold on the replica bias, and mismatch
       adds 10.7 mV sigma a unit, so the 5 mV rule cannot hold. The effect
       on the unit is small: at -63 to +71 mV the least headroom does not
       change and g moves by about 0.2%.
     - medium
     - Judge start-up against each node's final value, bound the static
       common mode at -+80 mV, and run the headroom there.
     - The startup bench against final values, and the unit bench at
       vcm -+ 80 mV. Open.
   * - U14
     - 25 units' MR drive settles to 0.5 mV only 1.52 to 1.87 us after
       the reference steps, and at 1.0 us it is 11.7 to 26.4 mV high, so g
       is 3 to 4% high at the first decision of the search.
     - high
     - Drive vbpr and vbrn from stronger diodes or a buffer, or lengthen
       bias-up.
     - The startup bench with the real DAC, the MR drive settled before
       the first strobe, and the system bench's code against the replayed
       search. A trial in the whole circuit, with MRS on the tails' line
       and a vbpr master at four times the current, brought the lines
       within 5 mV by 0.94 us from zero at tt (1.27 us from the rail) and
       the calibration to code 21. Open.
   * - U15
     - Power at tt is 28.9 mW against 28 mW, and the bias takes 2.4 mW
       against 1.7 mW budgeted. U11 bars the fold cut proposed for it.
     - medium
     - Halve the DDA and trim its tails to ratio, about 27.7 mW, then run
       U12 again.
     - The power row at tt on the whole circuit (28.93 mW in the trial).
       Open.

The second review found these held: on the replica bias at the crossings
(ss_hot on bcs caps, ff_cold on wcs caps, ff at 125 C and 3.0 V, ss at
-40 C and 3.6 V, ss_hot at 3.6 V) the least headroom was 0.168 V or more,
HD3 -53.8 dBc or better, the DC gain 60.9 dB or more and the excess phase
within 0.41 degrees. Over 30 draws of the cell and its replica bias the
least headroom at ss_hot was 0.1055 V, and HD3 at ff_cold -50.83 dBc at
worst. The DAC range covers iref -+5% with the replica at 3 sigma (codes
4.0 to 57), and node 1's parasitics are 36% of it (37% at ff_cold). With
the 22.6 fF a unit output that the trial's unit showed with its DDA, the
budget now counts 40%.

The budget was restated a third time for the six-device MR reference, the
two-device MR, MRS at 24/12 um, the 74 uA fold with iref within +-5% and the
re-centred vcm window, and given with the specification to a third reviewer
who had no part in it. It reproduced the budget's runs and ran its own: the
replica bias at 14 corners and crossings with iref at 0.95, 1.0 and 1.05,
calibrated draws of the cell and its replica bias together (30 at ss_hot
with iref 0.95, 20 with iref 1.0, 16 at ss 125 C 3.6 V, 30 at ff_cold), the
input and output common mode moved together away from vcm, 16 draws of one
loss unit with its DDA, g against the DAC code with iref +-5%, and a model
of the ladder with one g a unit drawn 400 times, with seeds of its own. It
did not run the whole filter, any product bench, the multi-unit common-mode
loops, start-up, noise, resistor or capacitor mismatch, DAC mismatch or
extracted parasitics. The ladder model has ideal integrators and one g
error a unit, and leaves out capacitor mismatch, output conductance,
excess phase, the output pole and parasitics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At ss_hot with iref 0.95, 6 of 30 calibrated draws of the cell and
       its replica bias keep less than 0.1 V (0.0838 V on MPC1 at worst,
       mean 0.104 V, sigma 8.6 mV), and 1 of 20 at nominal iref
       (0.0982 V). The replica's vcm alone has 10.1 mV sigma. The
       budget's 0.111 to 0.115 V has no mismatch in it.
     - high
     - Widen the ss_hot window to about 0.13 V nominal, with a lower Vdsat
       on the tails or the PMOS cascode, or larger window and buffer
       devices in the replica.
     - The unit bench over 30 draws at ss_hot. Open.
   * - V2
     - The budget holds the outputs exactly at vcm. At ss_hot a node
       common mode 35 mV low leaves 0.087 V (tail) and 35 mV high 0.085 V
       (MPC1); with iref 0.95, +-50 mV leaves 0.080 and 0.059 V. One loss
       unit's common mode has 17.0 mV sigma over 16 draws there (worst
       -38.6 mV). U13's finding that the headroom does not move with the
       common mode no longer holds for this cell.
     - high
     - Carry the common-mode error, nominal plus 3 sigma, in the window,
       and raise the common-mode loop gain at ss_hot from 35 dB.
     - The unit bench at vcm plus and minus the measured common-mode
       error. Open, with R14.
   * - V3
     - With iref 0.95 and mismatch the PMOS cascode keeps 2.9% of its
       balance current at worst at ss, 125 C and 3.6 V (mean 5.4%, 16
       draws), and 3.4% at ss_hot (mean 6.8%, 30 draws), against U11's
       10% line and the budget's 6.6%.
     - medium
     - A fold of about 78 uA, or a fold that follows I1 above a floor,
       against the power of V4. Otherwise show that the 1% THD level
       (about 55 uA of signal) stays clear.
     - The same draws at ss 125 C 3.6 V. Open.
   * - V4
     - The budget counts 1.2 mW for the bias, replicas, string and DAC,
       where the trial of the first form drew 2.4 mW for that share.
       With 2.4 mW, the halved DDA leaves about 28.5 mW at tt.
     - medium
     - Budget the bias share from a run, and find about 0.6 mW more.
     - The power row at tt on the whole circuit. Open.
   * - V5
     - The reviewer's draws give sigma of g 0.387% at tt, 0.533% at
       ff_cold and 0.254% at ss_hot. In the ladder model at 0.43% the
       worst of 8 draws, the row's sample, has a median of 3.87% of group
       delay ripple and a 90th percentile of 5.24%, more than twice the
       plan's 1.5% for mismatch, though most sets stay under 7% with the
       plan's other items added.
     - high
     - Cut the unit's sigma (U9), and until then budget mismatch at 3.5 to
       4% and cut the other ripple items to fit.
     - The response bench's eight draws (gd_ripple_mismatch). Open.
   * - V6
     - The vcm buffer keeps 54.3 degrees with 10 pF at ss 125 C on bcs
       caps and 54.5 degrees at ff 125 C 3.0 V, under the plan's 60.
     - low
     - Size the buffer against the real vcm load, or raise its
       compensation.
     - The loops bench at every corner. Open.

The third review found these held: without mismatch on the replica bias the
least headroom over the 14 corners and crossings and three iref values was
0.1097 V (ss_hot, iref 1.05, tail). HD3 at 200 mV was -51.04 dBc at worst
over 30 draws at ff_cold, and -51.16 dBc at ff, -40 C and 3.0 V. The DC
gain was 59.6 dB or more and the excess phase 0.371 degrees or less, g moved
by 0.49% at most with the input common mode, the calibrated codes ran from
6 (ff_cold, iref 1.05) to 51 (ss_hot, iref 0.95), and the largest half-step
at a reached code was 1.35% (code 6), with no allowance for DAC error.

The folded build was then read and run by one reviewer (R23 to R31 of the
plan's review). R23 is covered here; the others come with the folded unit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - The StrongARM trips 51 to 78 mV above +2 V_R on the replica's 1.33 pF
       node, depending on the corner, because its input devices draw their
       channel charge from the replica at the strobe. The trim of C_R read at
       tt hid it.
     - critical
     - A continuous preamplifier before a small latch, with the offset stored
       at the trip point's bias. C_R's trim from physical loads only, and
       delta from the output pole alone.
     - The comparator bench on the replica's own node (rows comparator_trip,
       comparator_kick, comparator_offset): trip +0.08, +0.32 and +0.41 mV and
       kick 0.015 mV or less at tt, ss_cold and ff_cold. At ss_hot the replica cannot
       reach +2 V_R at code 63, so both rows stand pending there. The system
       bench's fc: -0.44% at tt, +0.11% at ss_cold and -2.30% at ff_cold.

The comparator's budget (``doc/blocks/strongarm.rst``, then two stages) was
given with the specification and the plan to one reviewer who had no part in
it. It ran the comparator with ideal sources and on the real replica at the
four corners and at ff, 125 C, 3.0 V, with 16 fixed-seed draws at tt and at that
crossing, and worked the rest by hand. It did not run the comparator bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At ff, 125 C, 3.0 V the offset is 0.99 mV sigma over 16 draws, against
       the budget's 0.71 mV, because the gain to the latch falls to 3.7.
     - high
     - A third stage. Its first cut saturated on the first stage's stored
       offset (0.28 V at the second stage's output in one draw at tt, 1.37 mV
       sigma), so the first stage's offset is now stored on the second
       stage's inputs too, released about 5 ns before the latch inputs.
     - 16 draws with ideal sources outside CI: 0.26 mV at tt and 0.57 mV at
       the crossing. The comparator bench's 16 draws at tt: 0.39 mV.
   * - C2
     - The precharge gates release channel charge onto C_R at the window's
       start: a step of -2.1 to -3.3 mV over the corners, +0.46 to +0.88% of
       the cut-off, seen by no bench.
     - medium
     - Dummies of three quarters of the gates' size on each output, clocked
       in antiphase, counted in C_R's trim (30 fF a side).
     - The replica with V_R tied to vcm, outside CI: -0.06 mV at tt and
       -0.44 mV at ff_cold, against -3.0 and -3.5 mV.
   * - C3
     - The replica's common mode sits -19 to -24 mV from the taps' at the
       corners, from the unit's CMFB offset, which moves the trip by a fixed
       -0.13 to -0.26 mV, not a random 0.1 mV.
     - low
     - Stated as a fixed shift a corner, outside the offset's sum.
     - The comparator bench's trip point at each corner.
   * - C4
     - The latch fires 4.4 ns after strobe at ff, 125 C, 3.0 V, not 5 ns.
     - low
     - The RC delays gave way to capacitors discharged by mirrors of the bias
       line (they also stopped the whole top's transients at ff_cold): the
       latch fires 8.4 to 8.7 ns after strobe at the four corners. The longer
       hold raises the hold's share of g, estimated at 0.6% at the crossing.
     - The comparator bench prints latch_delay_ns; the gout bench reads the
       hold.
   * - C5
     - The comparator draws 0.53 mW after done (0.66 mW with the third
       stage), which the plan's power budget counts as switched off.
     - low
     - half, which rises with done, now cuts the comparator's tails from
       their gate line, and the SR latch holds comp. The replica and the
       string are powered down with the folded unit.
     - The power row at tt, read after done (met, 27.22 mW).
   * - C6
     - An offset run outside CI drew new mismatch at every bisection step,
       because alterparam and reset draw again.
     - low
     - Step a DC source with alter and no reset. The comparator bench runs
       under signoff, which keeps one draw across reset.
     - The draws of C1.

The review found these held: the preamplifier settles to within 8 uV at the
latch, every preamplifier device keeps 0.168 V or more of headroom at
vdd 3.0 V, the input charge over the window is 38.8 to 44.4 fF over the
corners, the charge drawn from the replica after the window is under 4 uV on
C_R, comp settles 10.6 ns after strobe for 0.2 mV at ss_cold (cal_sar samples it
50 ns after), and the replica pair's switch charge lands while the precharge
holds the outputs.

The other rows of the folded build's review, as far as the build has come on
the schematic (stock ngspice 45, one bench at one corner):

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - 29.53 mW at tt on code 22.
     - high
     - The replica's unit (its gates switched to their off rails), the V_R
       string, the vcm slew assist and the comparator are off after done, and
       the DAC's idle cells are off rather than steered to vss.
     - The system bench at tt: code 18, 26.21 mW after done.
   * - R25
     - The whole filter deck and the search trials lose their operating
       point at ss_cold and ff_cold.
     - high
     - A deck that needs an operating point is first started from 0 V with
       its sources held, its point is then solved from there with 1e8 Ohm on
       every net (the default solver, then KLU), and the deck runs from a
       .nodeset of every net at that point. A bench fails on failed stepping
       or a transient operating point in the deck itself. The unit, gout,
       cmfb and response benches take their code from cal_sar on the
       calibration path and measure at it in a deck of their own.
     - Schematic, stock ngspice, one bench at one corner: the filter deck at
       ff_cold (code 8) and tt, the unit, gout and cmfb benches at tt and
       ss_hot converge; at ff_cold the default solver lost the shunted point
       and KLU found it.
   * - R27
     - The first decision comes before the lines have settled, and a DAC
       step on vbn needs 230 to 350 ns where 250 ns pass.
     - high
     - 48 cycles of bias-up and 10 of offset storage a bit: the first window
       opens 1.55 us after bias_on, and a step has 350 ns.
     - The logic bench and the reset test; cal_time 3.80 us at the four
       corners (system bench). Start-up, with a vbp clamp and a vcm
       precharge added to bias_gen, is 0.93, 0.82, 1.14 and 0.82 us (tt,
       ss_cold, ss_hot, ff_cold; start-up bench): open at ss_hot.
   * - R29
     - The redesign sits as a staged patch beside a candidate copy.
     - medium
     - The folded unit, bias_gen and tune_dac are the product netlists, the
       budget runs are ``make unit-budget`` on them, and the staged copies
       are deleted.
     - ``make unit-budget`` at the four corners.
   * - R30
     - Three times the CPU time a time point.
     - medium
     - The ramp case runs its two calibrations in parallel on the
       calibration path alone. The unit, gout, cmfb and response benches take
       their code from one normal calibration on the same path (about 170 to
       275 CPU s) in place of a search replayed on the whole top (about 800
       CPU s each in CI).
     - The ramp case at tt: 6 min of wall time (524 CPU s) against over 30,
       code 18 in both runs. The path gave code 18 at tt and 41 at ss_hot,
       the whole top's codes.
The budget of the common-mode loop without the lag (the unit's page, the
section of that name) was given with the specification and the plan to one
reviewer who had no part in it. It ran the budget's working copy of the unit
and today's cell with the ideal bias of ``make unit-budget``, node 1's and the
output node's real units on their lines, 30 fixed-seed draws at ss_hot and at
ff_cold, and transients from 0 V and from a 1 V common-mode error, in decks
outside these files. It did not run the whole filter with every loop closed,
bias_gen in the line and transient decks, resistor and plate mismatch, or
extraction. The budget is not built: its fixes below are the points a
restated budget must answer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Nodes 1 and 2 with their real units, node 3 at vcm, powered from 0 V
       at ss_cold: the two lines fall into a rail-to-rail limit cycle
       (2.66 V peak to peak, still running at 10 us) with the real resistor
       and plate, and with the ideal ones after a 1 us ramp. Removing either
       the coupled bleed or the fixed MFX share stops it. Each line alone is
       stable in AC (node 2: 72.6 degrees). Today's cell settles from the
       same start in 0.41 us.
     - critical
     - Open. No AC margin shows this: the redesign needs a start-up run of
       coupled lines, and the coupled bleed is dropped unless a restated
       budget shows why it cannot lock.
     - Transient of two coupled lines outside these files; the start-up
       bench of the whole filter when the loop is built.
   * - W2
     - The proposed triode PMOS (0.3/30 um, gate on vss) measures 1.17 to
       3.73 MOhm over the corners, and its 18 to 20 fF of channel sits on
       MBL's gate. The plate's coupling falls from 0.93 to 0.43 to 0.53, the
       mirror pole from 150 to 212 MHz to 71 to 95 MHz, and node 1's line
       keeps 27.9 to 30.9 degrees (the output node 34.6 to 37.6) against 45.
       At tt an ideal 2 MOhm gives 57.2 degrees and 19 fF added on the gate
       33.5. Leakage at 125 C is 0.81 pA.
     - high
     - Open. The gate's capacitance, not the resistance, sets the loss; a
       DC boost must not hang a capacitive divider on a mirror gate.
     - Unit-level loop runs at the four corners outside these files.
   * - W3
     - One loss unit is not the worst case. With the ideal parts node 1's
       real line crosses at 69 to 91 MHz (3.6 fc at the top) with 57.6 to
       59.8 degrees, and a unit whose inputs sit on another node has 43.8
       degrees at ss_hot on its 89 fF share. Node 1's DC gain at ss_hot is
       44.45 dB, 8.0 dB over the loss unit (the budget took 6), the output
       node 45.1 dB and node 7 56.6 dB; with 250 mV of swing node 1 falls to
       40.3 dB.
     - high
     - The restated budget judges each line with its real units, and the
       non-loss unit on its share, at every corner and with swing.
     - Line decks of node 1 and the output node outside these files; the
       cmfb bench on the whole filter.
   * - W4
     - The static common mode is set by other terms than the budget's. MD
       carries 1.29 to 1.82 uA (not 0.9), MFC to MD is 14.0 to 18.5 (not
       27), the DDA's transconductance into cmo is 16 to 22 uS (not 30). A
       1% change moves the common mode by 2.2 to 3.0 mV for the DDA's tails,
       1.7 to 2.3 mV for MBL, 1.4 to 1.5 mV for MFX, 0.7 mV for MFC and 0.5
       to 0.7 mV for MD. MD at MFC's length widens the corner spread to
       -61.3 to -0.2 mV. On bias_gen the working copy gives -35.5 to -2.3 mV
       and 34.2 dB at ss_hot. The bench's 1e10 Ohm shunt on MBL's gate
       itself adds 2.4 to 2.9 mV.
     - high
     - Open. At about 0.27 V per unit of relative current error, 5 mV asks
       the currents to balance within about 1.8% over corners and
       mismatch (an estimate), which this DDA's gain does not give.
     - Unit-level runs outside these files; the cmfb bench now prints every
       node's common mode (-17.1 mV at tt, -37.5 mV at ff_cold on today's
       cell).
   * - W5
     - With 250 mV on each output the common mode moves by a further -17.7,
       -21.7, +1.6 and -58.8 mV (tt, ss_cold, ss_hot, ff_cold), -105 mV in
       all at ff_cold, and the DC loop gain falls by 4 to 7 dB, because the
       DDA's pairs switch fully. This holds for today's cell too.
     - high
     - Open. The DDA must stay linear over the outputs' swing.
     - Unit-level runs of today's cell outside these files.
   * - W6
     - Mismatch: at ss_hot the common mode has 11.0 mV sigma over 30 draws
       (worst +21.4 mV; 14.9 mV sigma with swing), at ff_cold 12.3 mV
       (worst -76.4 mV, -173.6 mV with swing). MBL alone gives 10.4 mV
       sigma, MD with MFC 4.4 mV and the DDA's tails 3.7 mV.
     - high
     - Open. The largest current ratio of the loop must be the best matched.
     - 30 fixed-seed draws of the working copy outside these files.
   * - W7
     - On 2.09 pF from a 1 V common-mode error, 5 mV takes 459 to 1033 ns
       with the budget's ideal parts, 199 to 925 ns with the real ones and
       213 to 641 ns on today's cell (the budget estimated 0.4 us). From
       +1 V the common mode undershoots by up to 1.2 V, because the plate
       pulls MBL's gate 0.33 V low.
     - medium
     - Open, with W1.
     - Transients of one line at the four corners outside these files.
   * - W8
     - No failing case in headroom or power: MFX and MFC keep 0.175 V or
       more on bias_gen; the least device at ss_hot is MPC1 at 0.111 V, which
       3 sigma of W6 would take under 0.1 V. The unit draws 315.1 uA at tt
       against 317.7 uA today. The unit-level loop script read the crossover
       at the last point above unity, up to 12% low.
     - low
     - The script now interpolates the crossing on log scales.
     - ``tests/test_unit_budget.py``.
