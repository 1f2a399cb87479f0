* strongarm: two-pair StrongARM comparator with SR latch and level-down

.subckt strongarm inp inn refp refn clk out vdd vdd_dig vss

* One tail and one source node for both pairs. Separate tails mismatched the pairs'
* currents and start times, which scales the 200 mV reference into several mV of offset.
Xtail s clk vss vss sg13_hv_nmos w=20u l=0.45u ng=4

* signal pair, 200 um2 per device, so the four input devices give 1.0 mV offset (7 mV um each)
Xsigp p inp s vss sg13_hv_nmos w=60u l=3.3u ng=12
Xsign q inn s vss sg13_hv_nmos w=60u l=3.3u ng=12

* reference pair, crossed so that the comparison is (inp - inn) - (refp - refn)
Xrefn p rn s vss sg13_hv_nmos w=60u l=3.3u ng=12
Xrefp q rp s vss sg13_hv_nmos w=60u l=3.3u ng=12

* regeneration, minimum-length class for speed
Xlatnp xp xq p vss sg13_hv_nmos w=8u l=0.6u ng=2
Xlatnq xq xp q vss sg13_hv_nmos w=8u l=0.6u ng=2
Xlatpp xp xq vdd vdd sg13_hv_pmos w=8u l=0.6u ng=2
Xlatpq xq xp vdd vdd sg13_hv_pmos w=8u l=0.6u ng=2

* reset to vdd while clk is low, small to keep clock load and injection low
Xrstxp xp clk vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
Xrstxq xq clk vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
Xrstp p clk vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
Xrstq q clk vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* Sources are reset to vdd so that the input devices are fully off between decisions.
* Their gate capacitance then stays small and nearly constant while the replica integrates.
Xrsts s clk vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

* Reference gates see the same 2.1 pF as the replica outputs, behind 20 kOhm, so that
* kickback attenuates and recovers alike on both pairs during a decision. A stiff tap
* would leave the reference pair unattenuated and move the threshold by several mV.
Xisop refp rp vss rppd w=1u l=55u
Xison refn rn vss rppd w=1u l=55u
Xcrefp rp vss cap_cmim w=37.4u l=37.4u
Xcrefn rn vss cap_cmim w=37.4u l=37.4u

* Inverters isolate xp and xq from the latch, whose NAND or NOR inputs would load
* them unequally by its stored state and give the comparator hysteresis.
Xsensn xps xp vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsensp xps xp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
Xsenqn xqs xq vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsenqp xqs xq vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* NOR SR latch, set by xps high
Xsetn1 q1 xqs vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsetn2 q1 qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsetp1 m1 xqs vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
Xsetp2 q1 qb m1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
Xrsen1 qb xps vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrsen2 qb q1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrsep1 m2 xps vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
Xrsep2 qb q1 m2 vdd sg13_hv_pmos w=4u l=0.4u ng=1

* level-down on vdd_dig, with a matching dummy on qb
Xdnn ob q1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xdnp ob q1 vdd_dig vdd_dig sg13_hv_pmos w=3u l=0.4u ng=1
Xdmn obd qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xdmp obd qb vdd_dig vdd_dig sg13_hv_pmos w=3u l=0.4u ng=1

* 1.2 V output driver
Xoutn out ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xoutp out ob vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1

.ends strongarm
