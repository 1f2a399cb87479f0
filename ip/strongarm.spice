* strongarm: two-pair preamplifier, output offset storage, StrongARM latch

.subckt strongarm inp inn refp refn strobe az pd vbc out vdd vdd_dig vss

* control phases
* The storages are released in the middle of the precharge, once the taps
* have recovered from it: the second stage's inputs about 40 ns after az falls,
* the latch inputs 9 ns later, once that charge has passed the stages behind,
* and the replica pair leaves the taps 9 ns after that. Released at az's edge,
* the taps still sagged 21 mV under the precharge, which the pairs' gain
* difference turned into 1 to 2 mV of offset. Each delay is a capacitor
* discharged by a mirror of the bias line and reset at once by a pmos. RC
* delays of rhigh stopped the whole top's transients at ff_cold.
XAZ0N azb az vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ0P azb az vdd vdd sg13_hv_pmos w=1u l=0.5u
XY1S y1 azb dm1 vss sg13_hv_nmos w=1u l=0.5u
XY1I dm1 vbl vss vss sg13_hv_nmos w=1u l=2u         ; 5 uA
XY1R y1 azb vdd vdd sg13_hv_pmos w=1u l=0.5u
XY1C y1 vss cap_cmim w=8.6u l=8.6u                 ; 110 fF, about 40 ns
XAZ1N az1b y1 vss vss sg13_hv_nmos w=0.5u l=1u
XAZ1P az1b y1 vdd vdd sg13_hv_pmos w=1u l=1u
XAZ2N az1 az1b vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ2P az1 az1b vdd vdd sg13_hv_pmos w=1u l=0.5u
XY2S y2 az1b dm2 vss sg13_hv_nmos w=1u l=0.5u
XY2I dm2 vbl vss vss sg13_hv_nmos w=4u l=2u         ; 20 uA
XY2R y2 az1b vdd vdd sg13_hv_pmos w=1u l=0.5u
XY2C y2 vss cap_cmim w=7.2u l=7.2u                 ; 80 fF, about 9 ns
XAZ3N azsb y2 vss vss sg13_hv_nmos w=0.5u l=1u
XAZ3P azsb y2 vdd vdd sg13_hv_pmos w=1u l=1u
XAZ4N azs azsb vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ4P azs azsb vdd vdd sg13_hv_pmos w=1u l=0.5u
XY3S y3 azsb dm3 vss sg13_hv_nmos w=1u l=0.5u
XY3I dm3 vbl vss vss sg13_hv_nmos w=4u l=2u
XY3R y3 azsb vdd vdd sg13_hv_pmos w=1u l=0.5u
XY3C y3 vss cap_cmim w=7.2u l=7.2u
XAZ5N azdb y3 vss vss sg13_hv_nmos w=0.5u l=1u
XAZ5P azdb y3 vdd vdd sg13_hv_pmos w=1u l=1u
XAZ6N azd azdb vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ6P azd azdb vdd vdd sg13_hv_pmos w=1u l=0.5u

* power-down, tails cut from vbc while pd is high
XPDIN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u
XPDIP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XPSN vbl pdb vbc vss sg13_hv_nmos w=1u l=0.5u
XPSP vbl pd vbc vdd sg13_hv_pmos w=2u l=0.5u
XPDN vbl pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* latch clock, strobe delayed by about 8.5 ns
* The replica holds from strobe's rising edge; the preamplifier settles before
* the latch fires, and the hold stays short against the unit's output
* conductance.
XY4S y4 strobe dm4 vss sg13_hv_nmos w=1u l=0.5u
XY4I dm4 vbl vss vss sg13_hv_nmos w=4u l=2u
XY4R y4 strobe vdd vdd sg13_hv_pmos w=1u l=0.5u
XY4C y4 vss cap_cmim w=7.2u l=7.2u
XD1N c1 y4 vss vss sg13_hv_nmos w=0.5u l=1u
XD1P c1 y4 vdd vdd sg13_hv_pmos w=1u l=1u
XD2N c2 c1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XD2P c2 c1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XD3N clk c2 vss vss sg13_hv_nmos w=2u l=0.5u
XD3P clk c2 vdd vdd sg13_hv_pmos w=4u l=0.5u

* replica pair gates, on the taps while the offset is stored
* Both pairs then see the same 200 mV, so the stored output holds their gain
* difference and curvature at the trip point as well as their offset.
XGPN gp azdb inp vss sg13_hv_nmos w=1u l=0.5u
XGPP gp azd inp vdd sg13_hv_pmos w=2u l=0.5u
XGNN gn azdb inn vss sg13_hv_nmos w=1u l=0.5u
XGNP gn azd inn vdd sg13_hv_pmos w=2u l=0.5u
XTPN gp azd refp vss sg13_hv_nmos w=1u l=0.5u
XTPP gp azdb refp vdd sg13_hv_pmos w=2u l=0.5u
XTNN gn azd refn vss sg13_hv_nmos w=1u l=0.5u
XTNP gn azdb refn vdd sg13_hv_pmos w=2u l=0.5u

* first stage, replica pair and crossed reference pair into one load
* 0.35 V overdrive keeps each pair's gain at 200 mV within 15% of its gain at zero.
XT1R sr vbl vss vss sg13_hv_nmos w=12u l=2u ng=3   ; 60 uA
XT1F sf vbl vss vss sg13_hv_nmos w=12u l=2u ng=3
XM1RP op1n gp sr vss sg13_hv_nmos w=3u l=0.5u       ; short, so the replica sees little gate and overlap
XM1RN op1p gn sr vss sg13_hv_nmos w=3u l=0.5u
XM1FP op1p refp sf vss sg13_hv_nmos w=3u l=0.5u
XM1FN op1n refn sf vss sg13_hv_nmos w=3u l=0.5u

* first-stage load, pmos sources whose gates sense the output mean
XL1P op1p x1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2
XL1N op1n x1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2
XR1P op1p x1 vss rppd w=1u l=90u                   ; 25 kOhm, gain near 3.5
XR1N op1n x1 vss rppd w=1u l=90u

* first output offset storage, on the second stage's inputs
* The first stage's offset, up to 100 mV at its output, would otherwise
* saturate the third stage.
XC1P op1p g2p cap_cmim w=8.2u l=8.2u                ; 100 fF, ten times the second stage's gate
XC1N op1n g2n cap_cmim w=8.2u l=8.2u
XS1PN g2p az1 x1 vss sg13_hv_nmos w=0.5u l=0.5u
XS1PP g2p az1b x1 vdd sg13_hv_pmos w=1u l=0.5u
XS1NN g2n az1 x1 vss sg13_hv_nmos w=0.5u l=0.5u
XS1NP g2n az1b x1 vdd sg13_hv_pmos w=1u l=0.5u

* second stage
XT2 s2 vbl vss vss sg13_hv_nmos w=8u l=2u ng=2      ; 40 uA
XM2P op2n g2p s2 vss sg13_hv_nmos w=4u l=0.5u
XM2N op2p g2n s2 vss sg13_hv_nmos w=4u l=0.5u
XL2P op2p x2 vdd vdd sg13_hv_pmos w=8u l=1u
XL2N op2n x2 vdd vdd sg13_hv_pmos w=8u l=1u
XR2P op2p x2 vss rppd w=1u l=72u                   ; 20 kOhm
XR2N op2n x2 vss rppd w=1u l=72u

* third stage, as the second
* With two stages the latch offset reached 1 mV at the ff, 125 C, 3.0 V crossing.
XT3 s3 vbl vss vss sg13_hv_nmos w=8u l=2u ng=2
XM3P op3n op2p s3 vss sg13_hv_nmos w=4u l=0.5u
XM3N op3p op2n s3 vss sg13_hv_nmos w=4u l=0.5u
XL3P op3p x3 vdd vdd sg13_hv_pmos w=8u l=1u
XL3N op3n x3 vdd vdd sg13_hv_pmos w=8u l=1u
XR3P op3p x3 vss rppd w=1u l=72u
XR3N op3n x3 vss rppd w=1u l=72u

* second output offset storage, on the latch inputs
XCSP op3p lp cap_cmim w=10u l=10u                  ; 150 fF, five times the latch input
XCSN op3n ln cap_cmim w=10u l=10u
XSPN lp azs x3 vss sg13_hv_nmos w=0.5u l=0.5u
XSPP lp azsb x3 vdd sg13_hv_pmos w=1u l=0.5u
XSNN ln azs x3 vss sg13_hv_nmos w=0.5u l=0.5u
XSNP ln azsb x3 vdd sg13_hv_pmos w=1u l=0.5u

* StrongARM latch
XTL sl clk vss vss sg13_hv_nmos w=4u l=0.45u
XIP p lp sl vss sg13_hv_nmos w=8u l=1u              ; 8 um2, about 3.5 mV of latch offset
XIN q ln sl vss sg13_hv_nmos w=8u l=1u
XLNP xp xq p vss sg13_hv_nmos w=2u l=0.5u
XLNQ xq xp q vss sg13_hv_nmos w=2u l=0.5u
XLPP xp xq vdd vdd sg13_hv_pmos w=2u l=0.5u
XLPQ xq xp vdd vdd sg13_hv_pmos w=2u l=0.5u
XRXP xp clk vdd vdd sg13_hv_pmos w=1u l=0.4u
XRXQ xq clk vdd vdd sg13_hv_pmos w=1u l=0.4u
XRP p clk vdd vdd sg13_hv_pmos w=1u l=0.4u
XRQ q clk vdd vdd sg13_hv_pmos w=1u l=0.4u

* inverters isolate xp and xq from the latch's stored state
XSENSN xps xp vss vss sg13_hv_nmos w=1u l=0.45u
XSENSP xps xp vdd vdd sg13_hv_pmos w=2u l=0.4u
XSENQN xqs xq vss vss sg13_hv_nmos w=1u l=0.45u
XSENQP xqs xq vdd vdd sg13_hv_pmos w=2u l=0.4u

* NOR SR latch, set by xps high
XSETN1 q1 xqs vss vss sg13_hv_nmos w=1u l=0.45u
XSETN2 q1 qb vss vss sg13_hv_nmos w=1u l=0.45u
XSETP1 m1 xqs vdd vdd sg13_hv_pmos w=4u l=0.4u
XSETP2 q1 qb m1 vdd sg13_hv_pmos w=4u l=0.4u
XRSEN1 qb xps vss vss sg13_hv_nmos w=1u l=0.45u
XRSEN2 qb q1 vss vss sg13_hv_nmos w=1u l=0.45u
XRSEP1 m2 xps vdd vdd sg13_hv_pmos w=4u l=0.4u
XRSEP2 qb q1 m2 vdd sg13_hv_pmos w=4u l=0.4u

* level-down on vdd_dig, with a matching dummy on qb
XDNN ob q1 vss vss sg13_hv_nmos w=1u l=0.45u
XDNP ob q1 vdd_dig vdd_dig sg13_hv_pmos w=3u l=0.4u
XDMN obd qb vss vss sg13_hv_nmos w=1u l=0.45u
XDMP obd qb vdd_dig vdd_dig sg13_hv_pmos w=3u l=0.4u

* 1.2 V output driver
XOUTN out ob vss vss sg13_lv_nmos w=1u l=0.13u
XOUTP out ob vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u

.ends strongarm
