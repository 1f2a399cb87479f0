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
     - The response bench prints ``precharge_error_pct`` (every trial) and
       ``precharge_rail_error_pct`` (a trial started from the rails). Both
       miss 0.1% under mismatch (0.24% to 1.03%), which is listed.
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
