Design failures
===============

Each failure met while the circuit was built, with its cause and its fix. Open
failures are listed in ``signoff/pending`` as well.

Fixed
-----

No DAC current
   vbn sat at 0.13 V. The reference diode of ``tune_dac`` had its drain on an
   internal net instead of the ``iref_dac`` port, so the 20 uA from
   ``bias_gen`` found no path. The diode now sits on the port.

vcm 0.3 V too high
   The pair replica in ``bias_gen`` was drawn at L = 4 um to scale its W/L,
   and its threshold differed from the 1 um pair's. The replica now has the
   pair's L and takes I1/10, and the tail replica resistor was cut to 6 kOhm,
   which puts vcm at 1.76 V at tt.

Reference current with no path
   A series switch on ``iref`` opened the only path of an external current
   source when the bias was off. The disable now dumps ``iref`` to vss through
   a shunt nmos, which also grounds every nmos mirror.

Operating point lost at some codes
   From a fresh reset, ngspice found no DC solution at code 15 at tt, nor at
   code 32 with the replica precharged at ss_cold. The
   configuration adds ``rshunt=1e10`` (0.1 nA/V on every node), which converges
   at every code tried.

CMFB phase margin of 6 degrees at node 1
   The load master carried only I1/8, so the mirror pole on cmo sat near
   30 MHz at the lowest code, close to the loop's crossover on the 0.3 pF of
   node 1. The master now carries I1/4 (load ratio 4), and each DDA pair is
   split into two tails with 110 kOhm of rhigh between the sources. Node 1
   reads 67.3 degrees at the calibrated code at tt.

Long DDA devices pulled the node common modes
   Devices of 1 um by 4 um cut the DDA's gain but left its tails in triode,
   and node common modes moved up to 0.34 V from vcm. The DDA went back to
   2 um by 2 um with the resistive degeneration above.

Common-mode loop dead at high codes
   With a fixed pmos cascode bias the loads went into triode above code 40 at
   tt, and the loop gain fell below unity. The cascode bias is now a
   wide-swing diode at six times the cascode's current density, fed with
   I1/8 from vbn.

Loop gain misread above a few MHz
   A series voltage source between cmo and cmi reads the loop correctly only
   while the load gates are a far higher impedance than the diode. Above a
   few MHz they are not, and the reading turned back up. The cmfb bench now
   injects voltage and current and combines the two runs.

Precharge released with the window opening
   pre fell on the same clock edge as integ rose, so the fall delay of one
   level shifter against the rise delay of another set the window's start.
   Moving pre one cycle earlier left the replica floating for a cycle, and
   under mismatch its offset then drifted the output by up to 40 mV before the
   window, which doubled the offset's weight. pre is back on integ's edge, and
   the replica's precharge switches now open on integ's rising edge as well.

Calibrated g 6.7% high at tt
   The replica's parasitic estimate of 240 fF left out part of the
   comparator's load. 345 fF, read from the schematic at tt, brought the
   calibrated code to 19 and the cut-off to within 0.2%. Most of it was the
   StrongARM's kick, and the reading has since given way to a trim from the
   physical loads alone (below).

THD read 7 dB worse than it was
   The first THD figure took every whole period of the record, including the
   start of the tone. The system bench now reads the last four periods, which
   gives -44.8 dBc at tt.

Calibration moved under mismatch
   Eight fixed-seed draws at tt ended the search on codes 19 to 29, against 19
   without mismatch, and the cut-off landed 0.5% low to 14.0% high. Seven of
   the eight landed high, which looked like a systematic term. Runs by hand
   with transistor mismatch alone (seeds 2 to 8, passives typical) ended on
   codes 14 to 31, on both sides, and one with passive mismatch alone ended
   on 19. So the replica unit's own offset, adding to V_R (S1 in the design
   review), was the cause, and the one-sided look came from eight draws. The
   unit now stores its offset on 1 pF series input capacitors in unity
   feedback while the DAC settles, before the precharge, and C_R was trimmed
   for the capacitors' 4% loss. A trim the wrong way (cpar 301 fF) first sent
   the draws to codes 22 to 25; then 389 fF left tt on code 20 (+1.4%) and
   ff_cold on code 8 (+7.2%, outside 5%); 409 fF puts every corner back on its
   code from before the change. The response bench at tt then gave codes 19
   to 22 and -2.3% to +1.6%, and the precharge error fell from 0.24%-1.03%
   to 0.07%-0.33%. Read on the way: the kit's resistor mismatch models draw
   their number of standard deviations from gauss(1, 1, 1), whose mean is 1,
   not 0; the string's 2 V_R averaged 213.5 mV over the eight draws against
   207.8 mV without mismatch. The search compares V_R with 2 V_R from one
   string, so a common scale of the string cancels to first order.

System bench out of time in CI
   CI's ngspice build runs these decks about three times slower than the one
   used while designing (startup at tt: 70 s against 23 s). The calibration run
   then took about 10 minutes at tt alone, close to a 12-minute wall-clock
   limit that each bench set on its own ngspice runs, and in CI, with the
   benches sharing the cores, the system bench gave no figure at any corner.
   Two causes were fixed. The benches no
   longer set a wall-clock limit of their own: each bench's ``minutes`` in the
   configuration bound it, and every ngspice run prints its CPU seconds. And
   with the d_cosim and bridge devices in the circuit, ngspice lowers trtol
   from 7 to 1, which took 2.5 times the time steps; ``set xtrtol=7`` keeps the
   default of the other benches. At tt the calibration run fell from about
   210 to 85 CPU seconds on the faster build, with the same code and the
   replica's voltage at each strobe within 0.25 mV. With reltol 3e-4 in place
   of 1e-4 it took 66 seconds, the voltage at the deciding strobes within
   0.5 mV at tt, ss_cold and ff_cold.

MR gates on the node between MR1 and MR2
   In the first candidate of the folded unit the MR gates were referred to
   the node between MR1 and MR2. That node drifts from the mean of the two
   sources by a term in the square of the signal, and one unit's HD3 at
   200 mV was -39.0 dBc at ff_cold and -44.8 dBc at tt. The reference diode
   now sits on the average of the sources, taken by two 40 kOhm resistors,
   with the diode's current returned by a sink, and the same sizes give
   -52.3 and -53.2 dBc.

Unit budget at one g for every corner
   The unit's first budget set I1 for 120 uS at every corner. Calibration
   holds g/C, and cap_cmim moves 10% with the cap corner, so the calibrated
   g is 132 uS at ss and 108 uS at ff. The budget understated the I1 spread
   (1.46 to 1 against 2.07 to 1) and missed that the fold current is too
   small at ff_cold. The table is now computed at each corner's cap scale.

Mismatch draws that did not repeat
   The candidate's mismatch runs first set the seed with ngspice's rndseed in
   the start-up file. Two runs of the same six draws gave 1.4% and 2.7%
   sigma of g. The kit's mismatch models take their draws from the seed of
   ``.option seed``, which the runs now set for each draw, and repeated runs
   agree.

StrongARM kickback on the replica
   When strobe rose, the StrongARM's tails pulled its sources down from vdd,
   and its 200 um2 input devices drew their channel charge from the replica
   outputs, about 46 mV differential before the latch decided. Part of C_R's
   trim, read at tt, absorbed it, but it moved with corner and mismatch. A
   two-stage preamplifier now sits between the replica and a small latch, and
   the comparator bench reads the kick on the replica's own node.

StrongARM offset of 2.95 mV
   Sixteen draws at tt against a 1 mV target, because a gain difference between
   the two input pairs scaled the 200 mV reference. The preamplifier's output
   offset is now stored while both of its pairs sit on the taps, at the trip
   point's own bias, so the pairs' gain difference is stored with it.

Window ending on a lagging preamplifier
   A continuous preamplifier lags the replica's ramp (16 mV/ns at the window's
   end) by its time constant, so a latch fired on strobe's edge would have
   compared the replica as it was about 1 ns earlier, 4% of the period. strobe
   now ends the window inside the replica, the replica holds, and the latch
   fires 5 to 10 ns later through an RC delay.

Comparator input of 80 fF
   With 6/1 um devices in the first stage the replica saw 80 to 88 fF a side
   over the window, a third of it the gate-drain overlap times the first
   stage's output swing. Devices of 3/0.5 um at the same current give 40 to
   45 fF over the four corners.

Latch clock of the wrong sense
   The first delay line had three inverters after its RC, so the latch sat in
   evaluation whenever strobe was low. It has two.

Comparator trial stopped at the latch's firing
   At the default reltol a trial at tt stopped with 'timestep too small' at
   the instant the latch fired. The comparator bench runs at reltol 1e-4, as
   the other benches do.

Cut-off -8.3% at tt with a physical C_R trim
   With the kick gone and C_R trimmed from its physical loads, the search ended
   on code 14 at tt and the cut-off read -8.28% with the ADC load, -2.55%
   without it. delta had been 0.003, because the kick's share of the old trim
   cancelled the output node's delay. delta now comes from the output pole
   alone (6 g/C_out with the 1 pF load and the node's estimated parasitics),
   computed by ``python3 -m leapfrog.delta``: 0.0872 at C_R 1.5625 pF, which
   brought the cut-off to -0.48% at tt.

THD of -39.0 dBc at ss_cold at the nominal g
   Without the kick the search calibrated g to the 125 uS that C_R of
   1.5625 pF asks for, where the first circuit had run about 11% higher. At
   ss_cold the code fell from 16 to 11 and THD from -41.0 to -39.0 dBc.
   C_R is now 1.75 pF (140 uS, delta 0.0783), which brings ss_cold back to
   code 17 and -41.3 dBc.

Power of 27.87 mW at tt
   At 140 uS the search ended on code 21 at tt, and with the comparator's
   0.66 mW the whole circuit drew 27.87 mW against 28. half, which rises with
   done, now cuts the comparator's tails.

Third comparator stage saturated
   A third stage behind the first two, with one storage on the latch inputs,
   took the first stage's offset at a gain of six: 280 mV at the second
   stage's output in one draw at tt, which saturated the third stage and
   left 1.37 mV of offset over 16 draws. The first stage's offset is now
   stored on the second stage's inputs as well.

Comparator offset of 1 to 2 mV on the replica's node
   With ideal sources the comparator gave 0.26 mV sigma, but on the replica's
   own node 0.89 mV with two stages and 1.11 mV with three. Both storages
   ended as az fell, while the precharge pulled 0.17 pC a side through the
   taps and they sagged 21 mV. The pairs' gain difference, a few percent for
   3/0.5 um devices, turned the sag into offset. The storages now end 40 ns
   into the precharge, once the taps are back within 0.4 mV.

Trials stopped in the whole top at ff_cold
   With the comparator's delays made of rhigh RC sections (3.6 V across
   23 um at ff_cold), the search replays of the cmfb, unit and gout benches
   and the ramp case stopped with 'timestep too small' or a lost operating
   point, mostly as the latch fired, and reltol 1e-4 did not help. The same
   cmfb deck with ideal resistors in their place ran through. The delays are
   now capacitors discharged by mirrors of the bias line.

Operating point of a trial lost under mismatch
   One mismatch draw of the comparator bench lost a trial's operating point
   (gmin and source stepping failed) with the comparator's SR latch at its
   balance point. A .nodeset of the latch's state and of the replica outputs
   near mid-supply brought it back. The search replays carry the same
   .nodeset and reset the circuit before each trial, so each trial starts its
   operating point from scratch.

Ramp case past its 30 minutes
   With the folded unit the ramp case ran two calibrations of the whole
   circuit one after the other. At tt the normal run took 657 CPU seconds,
   and the bench reached its 30-minute limit during the ramp run. At ss_cold
   the two took 604 and 1173 seconds. Both calibrations now run at once, each in
   its own folder, on the calibration path alone. The path is the top with
   its filter core replaced by the capacitance that each bias line sees into
   the core's 24 units (34.5 pF on vbn at tt), measured on one unit at the
   corner's operating point. From the schematic, in the ramp bench's runs at
   tt, the path ended on code 18 as the whole top did, and the runs took 155
   and 334 CPU seconds, 6 minutes of wall-clock time with the line loads.
   The largest time step stayed at 0.5 ns, because 1 and 2 ns saved no CPU
   time and 2 ns stopped the ramp run on 'timestep too small'.

Open
----

ss_hot calibrates to code 63 with the filter dead
   At 3.0 V and 125 C the unit cannot reach the target g within the DAC's
   range, and at 294 uA the stack leaves saturation (DC gain -38 dB). The
   unit's g saturates with I1 through mobility degradation and the
   self-linearising degeneration, so the corner needs more g per current, a
   lower target g, or more headroom.

THD of -37.1 dBc at ff_cold
   At ff_cold the calibration settles on code 7 (I1 near 68 uA), and the
   pair runs closer to the end of its linear range.

Startup of 1.98 us at ss_cold
   During bias-up cal_sar holds code 32 (I1 near 168 uA). At 3.0 V and -40 C
   the unit is out of headroom at that code, so the output common mode sits
   near 2.5 V, 0.6 V above vcm, and wanders with the pmos cascode bias.

Node common modes off vcm with the folded unit
   The folded candidate was tried in the whole circuit, outside CI. At
   ss_cold every node's common mode sat near 2.54 V against a vcm of 1.65 V,
   with the PMOS cascodes in triode. The fold sources were a fixed 1.6 I1
   plus 0.3 I1 under common-mode feedback, and the DDA's narrow tails
   (0.75 um against the tail's 6 um fingers) carried 60% more than their
   share. A degenerated DDA of a few uS needs a large common-mode error to
   correct a few uA, so the loop settled far off vcm. With whole-finger DDA
   tails one unit settled 0.65 V below vcm instead. The nominal currents of
   the unit must match to about 1%, or the loop needs another form, before
   the cell is built.

Unit bench did not finish with the folded unit
   In the same trial, the unit bench at tt and ff_cold did not finish within
   10 minutes, where the first circuit takes about 3 minutes. The cause has
   not been analysed.

Mismatch of the MR reference diode
   With one 0.667/1 um diode (MRD) at I1/10, and MPR and MRS at 8/1 um and
   2/2 um, one unit's g had 2.08% sigma at tt, 1.89% from the diode and
   1.18% from MPR and MRS. The diode's threshold error falls directly on MR's
   overdrive, and the difference between MPR's and MRS's currents flows
   through the 40 kOhm averaging resistors and shifts the MR gates. The
   diode became two 1.33/1 um devices in series and MPR and MRS long devices
   (16/4 um and 16/8 um), which gave 1.07%.

Three-device MR reference lost the I1 spread
   Three 2/1 um devices in series for the diode cut its share of g's
   mismatch to 0.55%, but raised the stack's voltage at the cold corners
   more than at ss_hot. I1 then spread from 43.7 uA at ff_cold to 118 uA at
   ss_hot, and HD3 at ff_cold fell to -46.4 dBc. Two devices were kept.

Resistor in series with the MR reference
   A 25 kOhm rhigh in series with the diode was meant to make g more linear
   in I1 and cut the diode's share of mismatch. It lowered I1 everywhere,
   raised the pair's share of 1/g, and HD3 fell to -42.5 dBc at ff_cold.
   It was removed.

Fold current as a share of I1
   With the fold current at 0.9 I1, the PMOS cascode starved in the 0.5 V
   case at ff_cold (I1 57 uA) and the sinks spent 110 uA at ss_hot. The
   current that a unit must deliver follows g, which calibration holds,
   not I1. The fold current is now a fixed 70 uA from the reference.

Candidate runs sharing one start-up file
   Parallel mismatch draws of the candidate rewrote the shared ngspice
   start-up file while other runs were reading it, and one run found it
   empty and failed to load the kit's models. The file is now written once,
   aside, and moved into place.

Eight-micron tails loaded vbn
   Tails of 192/8 um, chosen to raise the common-mode loop gain at ss_hot,
   put about 190 pF of gate on vbn across 25 units, and in a trial of the
   whole circuit vbn took 1.9 us to settle after bias-up. The tails went
   back to 72/3 um.

Bias lines slow after bias-up
   In the same trial vbpr and vbrn each drove 25 long devices (64 and
   128 um2 of gate a unit) from a diode at I1/10, so they slewed at about
   1 V/us and vbrn took 1.41 us to settle. The first decision of the
   search came before the replica had settled, and the calibration ended on
   code 32, 5.3% high in cut-off. A second trial took MRS's gate from the
   tails' line and gave the vbpr master four times the current, and the
   lines settled in 0.94 us from zero.

Power over 28 mW with the folded unit
   The second trial drew 28.93 mW at tt on code 21. The core of a unit
   takes 2 (I1 + 70 uA), the DDA's tails run 20% over their ratio to the
   vbs master, and the bias and replicas take 2.4 mW.

Operating point of the whole circuit with the folded unit
   In the trial, the filter run's operating point failed at ss_hot and
   ss_cold (gmin and source stepping both failed) with reltol 1e-4, and at
   tt with the response bench's first mismatch draw every search trial but
   two failed the same way, so that search ended on a wrong code. At the
   default reltol the ss_hot point converged after about 2300 iterations of
   gmin stepping, and a .nodeset from it let reltol 1e-4 converge in 12.
   Under mismatch the filter with the bias, and the replica with the bias,
   converged alone but not together, with more iterations and stepping
   either. The cause is not found yet. The build of the present form, with its new bias
   generator, converges at tt and ss_hot but fails the same way at ss_cold
   and ff_cold, at ff_cold also with the default reltol.

Operating point lost at the cold corners
   With the folded unit the filter run found no DC operating point at
   ss_cold and ff_cold, and at tt a trial of the search lost its point at
   code 16. Dynamic and true gmin stepping and source stepping all failed,
   and ngspice went on silently from a transient operating point, which
   stopped with 'timestep too small' or left the comparator's SR latch
   metastable. The cause is numerical, because the start-ups from 0 V and
   from the rail reach one point. Every deck that needs an operating point
   now sets the filter's fourteen nodes, its outputs and the replica
   outputs at vcm by ``.nodeset``, with the latch reset, and the benches
   stop ngspice and fail when it reports failed stepping or a transient
   operating point. On the schematic the filter run (the system bench's
   filter deck alone, at codes 22, 22, 43 and 16) now converges at every
   corner, through dynamic gmin stepping. The search trials, with the
   comparator's tails on, still fail: the unit and cmfb benches stop at
   ss_cold and ff_cold. Note that gmin stepping loads every node to ground
   and so clears the latch's state. In the trial's state at ff_cold with the
   comparator's tails off, the point reached that way had q1 and qb both at
   1.75 V.

MR's reference stack spread g by 1.07% a unit
   The first form of the folded cell referred MR's gates through a diode of
   two 1.33/1 um devices, whose threshold mismatch falls straight on MR's
   overdrive: 0.92% of the unit's 1.07% sigma of g at tt. Longer diodes of
   2 um devices cut it but spread I1 through mobility loss and lost up to
   3.7 dB of HD3 at ff_cold. A chain of six 4.8/1 um devices, MR as two
   15/1 um devices in series a side, and longer MPR and MRS brought it to
   0.43%, which is still over the plan's line.

MRS at 16/16 um out of headroom at ss_hot
   Lengthened to 16 um for its share of mismatch, MRS kept 0.095 V at ss_hot
   on the replica bias with 10 uA on vcm. At 24/12 um in four fingers, half
   the density at slightly more area, it keeps 0.21 V.

The vcm window split unevenly with a larger fold current
   Raising the fold current from 70 to 74 uA for the iref tolerance lowered
   vbpc and with it the top of the vcm window, and the tails kept 0.095 V
   at ss_hot with iref 5% high. The window's top resistor is now 12 um
   shorter than its bottom one, which leaves 0.11 V on the tails and the
   PMOS cascode alike.

The folded build over 28 mW at tt
   Built into the whole circuit, the folded unit drew 29.5 mW at tt after
   calibration, on code 22. The calibrated I1 is 82 uA, not the 75.5 uA of
   the one-unit budget, so each unit takes 335 uA with its DDA, and the
   replica, bias and DAC take 2.9 mW between them; the DAC steers its whole
   200 uA to vss whatever the code. The build stays out of ``ip/`` until
   about 2 mW is found. With the replica's unit, the V_R string and the
   comparator off after done and the DAC's idle cells off, the whole circuit
   draws 26.21 mW at tt on code 18 (system bench, schematic).

Three times the simulation time with the folded build
   The folded unit has 37 devices against 21, and each time point of the
   whole circuit cost about three times as much: the calibration runs took
   891 to 1008 CPU seconds against 275 to 350, and the system bench ran past
   its 20 minutes at tt. In a 300 ns transient of the filter with its bias
   (``rusage all``), loading the matrix, that is evaluating the devices,
   took 26.5 of the 34.2 seconds, and the KLU solver was far slower than
   SPARSE. The unit, gout and cmfb benches therefore take their code from a
   normal calibration by cal_sar on the calibration path (the ramp case's
   circuit, about 240 to 275 CPU seconds at tt) rather than from the
   search replayed on the whole top, which took about 800 CPU seconds each
   in CI; at tt all three found code 18, the system bench's. CI still took
   53 minutes on 8 cores (spec 3135 s) against 45: the comparator bench's 16
   draws ran last, behind the four gout runs of about 13 minutes each, whose
   three case transients ran on the whole top. The gout bench now runs its
   cases on the calibration path with the core's line loads, which the
   search sees as it sees the core (12.2 against 5.7 minutes at tt, the
   cut-off shift 0.069% against 0.050%, the swing within 0.2 mV). The
   comparator bench bisected its bench current in ten steps over +-1.5 uA
   after the six trials of its search; the search's last trials at the code
   and at the next one already bracket the trip within one code step, so six
   steps over that step now give a bracket of 0.16 mV against 0.14 mV (4.85
   against 3.25 minutes a run at tt, trip 0.81 against 0.71 mV).

A trial's operating point lost with the comparator running
   Each trial of the replayed search took its own operating point with the
   replica integrating and the comparator on. At ss_cold and ff_cold that
   point was lost at some codes (ff_cold: 32 and 48 converged, 16 and 24 did
   not), with every form of stepping failing, whatever the node settings: the
   filter's nodes, the bias lines and the V_R taps by ``.nodeset``, the SR
   latch and then every analog node of the comparator held by ``.ic``, or a
   smaller shunt conductance. Each setting fixed some trials and lost others,
   at tt too. With the comparator off the same points converged. The search
   now takes one operating point with half high (the replica's unit, the
   comparator and the string off, as after done), lets them start for 30
   cycles, and runs cal_sar's six bits in one transient, which stops at each
   decision while the code sources are altered. At ss_cold the whole search
   ran this way; the operating point after it, for the AC runs at the found
   code, was still lost. The benches' AC runs now take place in a deck of
   their own at the found code, which starts as the next entries describe.

A test unit with forced outputs and no operating point
   The unit and gout benches hang a test unit on the top's bias lines, its
   outputs held at vcm by sources. With it, the top's operating point at tt
   was lost in the held state, where the same deck without it converges.
   Setting the test unit's inner nets by ``.nodeset`` fixed it, and setting
   every unit's inner nets as well lost it again, so node guesses were not a
   cure. Fixed by the start described next.

Operating points found from a start-up, not from guesses
   With the node, line and unit settings of the entries above, the filter
   deck at tt and ff_cold, the unit deck at tt and the cmfb deck at tt still
   lost their points, and KLU (``.option klu``) lost the cmfb deck's where the
   default solver kept the unit deck's. The solver's trouble is twofold: the
   PSP devices' inner nodes give singular pivots on the way (KLU passes
   them, the default solver does not always), and in the held state the
   powered-down replica and comparator have nets that only leakage defines
   (the replica's outputs sit at 0.017 V in DC but at 0.77 V 2 us after a
   start). A deck that needs an operating point now runs three times: a
   start from 0 V with the supplies ramped over 100 ns and every other
   source held at its value at time zero (2 us, 2 ns steps), then the
   operating point from the end of that start with a shunt on every net,
   at 1e8 Ohm or, where both solvers lose it there, at 1e7 and then 1e6
   Ohm, each by the default solver and then KLU, then carried up a decade at
   a time to 1e9 Ohm, and then the deck itself at its own 1e10 Ohm from a
   ``.nodeset`` of every net at that point, where it converges at once.
   Failed stepping in the deck itself still fails the bench. The guesses of
   the entries above never reached a started deck, so they were dropped;
   the line-load deck of the calibration path starts the same way, and only
   the SR latch's ``.ic`` stays in the decks. 1e8 Ohm served
   most decks, but both solvers lost the response bench's filter there on
   one mismatch draw (found at 1e7 Ohm) and the cmfb deck at ff_cold. Every
   deck started at 1e6 Ohm instead failed in CI: at ss_cold the cmfb deck's
   point at 1e6 Ohm had the filter's nodes at 2.95 V, from which no weaker
   shunt converged, and the unit deck at tt and the filter deck at ss_hot
   failed the same way. Schematic, stock ngspice:
   the unit deck at tt converged in 7 s from a shunted point (the replica's
   outputs moved from 0.40 to 0.017 V in it), and the filter deck at ff_cold
   gave code 8 with fc +2.09%, shape 0.86 dB and THD -42.7 dBc. KLU takes
   about ten times as long as the default solver in a transient (the start-up
   deck at tt ran 12 min for 0.43 us of its 2.2 us), so it only ever finds
   an operating point.

The search stopped after an altered code step
   The search alters the code sources while its transient is stopped at each
   decision. At tt the run resumed after the second decision stopped on
   'timestep too small' at 1.595 us, at a logic buffer's input with a bare
   step and at the DAC's reference node with a 100 ps RC between the source
   and the buffer (unit and response benches). With a 2 ns RC on the code
   pins the response bench's search stopped the same way at the same time,
   at another node, and the gout bench, which alters no code pin but only a
   conductance, stopped there too at ff_cold: the first resume of a stopped
   transient ran, the second failed at once. No bench now resumes a
   transient. The code comes from cal_sar on the calibration path, and the
   gout bench runs each of its three cases in a transient of its own.

The unit's lead capacitors against the output node's droop
   Two 4 fF plates across the degeneration cancelled the fold pole's lag in
   one unit, but in the filter the 1 pF ADC load's pole droops the response
   and the lead added to it: the shape error at ff_cold was 1.06 dB against
   1 dB. Without the plates the excess phase of one unit is -0.13, -0.09,
   -0.39 and +0.13 degrees (tt, ss_cold, ss_hot, ff_cold; ``make
   unit-budget``) and the shape error 0.58, 0.41 and 0.86 dB at tt, ss_hot and
   ff_cold (AC of the system bench's filter deck at the calibrated codes).

Start-up past 1 us with the folded unit
   From bias_on every line and node settled in 1.06 us at tt, 1.22 us at
   ff_cold and 1.28 us at ss_hot (start-up bench, schematic). vcm forms only
   once vbn and vbp have formed, the node common modes swing rail to rail
   while the common-mode loops (with their lag on cmo) recover, and the
   MR reference lines form last. Held at its final value from 0.3 us in, vcm
   alone brought tt to 0.72 us and ss_hot to 0.95 us (scratch runs). These
   attempts followed, each from 0 V at ss_hot first:

   - A clamp on iref_dac and one on vbp at a quarter of MFF's density, and
     then both at half density: no gain over the vbp clamp alone (1.12 us at
     ss_hot), with vbn 4.4 mV and vbp 6.6 mV off at rest at half density.
     The iref_dac clamp was dropped.
   - A switched precharge of vcm to about 0.65 vdd while en is low, in
     place of the pull-down, with the vbp clamp at a quarter density: kept.
     The start-up bench gives 0.934, 0.821, 1.135 and 0.824 us (tt, ss_cold,
     ss_hot, ff_cold; the worst of the starts from 0 V, from the rail and
     after a re-enable), with every line at rest within 0.4 mV of before.
     An always-on vcm floor instead of the switch gained nothing.
   - The vbp clamp at half and at 0.625 of MFF's density, and 5 and 10 pF
     more on vcm: 1.06 us at best at ss_hot on a 1.3 us record, with vbp
     2 to 4 mV off at rest or a deeper dip of vcm after en. Not kept.

   At ss_hot the row stays missed at 1.135 us. There each unit's DDA pulls
   cmo down at about 3.5 V/us through its lag network while the nodes sit
   at 0 V, node 6 turns on node 7's input pair before vbp has formed so that
   node 7 stalls at 0.35 V, and the node swings carry vcm from 1.04 to
   1.85 V through the 52 DDA gates on it. The fix belongs to the
   common-mode loop without its lag network.

A common-mode loop without the lag that locks into a limit cycle
   The first budget for a loop without the lag on cmo gave MFC a third of
   the fold, with the rest fixed on vbx, and coupled the bleed MBL's gate to
   cmo by a 20 fF plate over a 5 MOhm bias resistor, so that the DC gain
   rose by about 10 dB below 1.6 MHz. Each line was stable alone, but its
   review powered nodes 1 and 2 together at ss_cold and they fell into a
   rail-to-rail limit cycle; the real triode resistor's channel on MBL's
   gate also took node 1's margin to 28 to 31 degrees, and the static common
   mode missed 5 mV by up to 47 mV. The cause is a DC boost built from a
   capacitive divider on a mirror gate, judged on one line in AC. The
   budget is not built; a restated one must be shown on coupled lines in a
   start-up run (design review, W1 to W8).
