* strongarm: two-pair preamplifier, output offset storage, StrongARM latch

.subckt strongarm inp inn refp refn strobe az pd vbc out vdd vdd_dig vss

* control phases
* The storages are released in the middle of the precharge, once the taps
* have recovered from it: the second stage's inputs about 30 ns after az falls,
* the latch inputs 5 ns later, once that charge has passed the stages behind,
* and the replica pair leaves the taps 5 ns after that. Released at az's edge,
* the taps still sagged 21 mV under the precharge, which the pairs' gain
* difference turned into 1 to 2 mV of offset.
XRA az ar vss rhigh w=0.5u l=68u                  ; about 180 kOhm
XCA ar vss cap_cmim w=11.5u l=11.5u               ; 200 fF
XAZ1N arb ar vss vss sg13_hv_nmos w=0.5u l=1u
XAZ1P arb ar vdd vdd sg13_hv_pmos w=1u l=1u
XAZ2N az1 arb vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ2P az1 arb vdd vdd sg13_hv_pmos w=1u l=0.5u
XAZ3N az1b az1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ3P az1b az1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XRB az1 br vss rhigh w=0.5u l=23u                 ; about 60 kOhm
XCB br vss cap_cmim w=8.2u l=8.2u                 ; 100 fF
XAZ4N brb br vss vss sg13_hv_nmos w=0.5u l=1u
XAZ4P brb br vdd vdd sg13_hv_pmos w=1u l=1u
XAZ5N azs brb vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ5P azs brb vdd vdd sg13_hv_pmos w=1u l=0.5u
XAZ6N azsb azs vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ6P azsb azs vdd vdd sg13_hv_pmos w=1u l=0.5u
XRC azs cr vss rhigh w=0.5u l=23u
XCC cr vss cap_cmim w=8.2u l=8.2u
XAZ7N crb cr vss vss sg13_hv_nmos w=0.5u l=1u
XAZ7P crb cr vdd vdd sg13_hv_pmos w=1u l=1u
XAZ8N azd crb vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ8P azd crb vdd vdd sg13_hv_pmos w=1u l=0.5u
XAZ9N azdb azd vss vss sg13_hv_nmos w=0.5u l=0.5u
XAZ9P azdb azd vdd vdd sg13_hv_pmos w=1u l=0.5u

* power-down, tails cut from vbc while pd is high
XPDIN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u
XPDIP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XPSN vbl pdb vbc vss sg13_hv_nmos w=1u l=0.5u
XPSP vbl pd vbc vdd sg13_hv_pmos w=2u l=0.5u
XPDN vbl pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* latch clock, strobe delayed by 4.4 to 9.7 ns
* The replica holds from strobe's rising edge; the preamplifier settles to
* 0.1 mV before the latch fires, and the hold stays short against the unit's
* output conductance.
XRD strobe sd vss rhigh w=0.5u l=23u              ; about 60 kOhm
XCD sd vss cap_cmim w=8.2u l=8.2u                 ; 100 fF
XD1N sdb sd vss vss sg13_hv_nmos w=0.5u l=1u
XD1P sdb sd vdd vdd sg13_hv_pmos w=1u l=1u
XD2N clk sdb vss vss sg13_hv_nmos w=2u l=0.5u
XD2P clk sdb vdd vdd sg13_hv_pmos w=4u l=0.5u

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
