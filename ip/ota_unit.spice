* OTA unit

.subckt ota_unit inp inn outp outn cmo cmi vbn vbnc vbpc vcm vdd vss

* input pair
XM1 d1 inp s1 vss sg13_hv_nmos w=5u l=1u ng=2   ; 0.6 V overdrive at 125 uA for linearity, L for output resistance
XM2 d2 inn s2 vss sg13_hv_nmos w=5u l=1u ng=2

* triode degeneration
* Gates sit on the inputs, so each MR conducts more as its side's pair device
* conducts less; g then follows the square root of I1.
XMR1 s1 inp sm vss sg13_hv_nmos w=8u l=0.5u     ; W/L 16 against 5 of the pair, flattest g over +-0.2 V
XMR2 s2 inn sm vss sg13_hv_nmos w=8u l=0.5u

* tail sinks
XMT1 s1 vbn vss vss sg13_hv_nmos w=32u l=1u ng=8   ; same size as the vbn master, Vdsat under 0.35 V at 250 uA
XMT2 s2 vbn vss vss sg13_hv_nmos w=32u l=1u ng=8

* nmos cascodes
XMC1 outn vbnc d1 vss sg13_hv_nmos w=10u l=0.5u ng=2   ; short L keeps the drain pole above 1 GHz
XMC2 outp vbnc d2 vss sg13_hv_nmos w=10u l=0.5u ng=2

* pmos loads and cascodes
XMP1 p1 cmi vdd vdd sg13_hv_pmos w=32u l=1u ng=8     ; 4 times the diode MD, so I1 at balance
XMP2 p2 cmi vdd vdd sg13_hv_pmos w=32u l=1u ng=8
XMPC1 outn vbpc p1 vdd sg13_hv_pmos w=24u l=0.5u ng=4 ; about 0.3 V Vdsat at 250 uA
XMPC2 outp vbpc p2 vdd sg13_hv_pmos w=24u l=0.5u ng=4

* differential-difference cmfb amplifier, I1/4 a pair
* Each pair is split into two tails with rhigh between the sources. The
* degeneration cuts the loop's crossover to suit the 0.3 pF of node 1 and keeps
* the sensing linear over the full swing.
XMA1 vdd outp sa1 vss sg13_hv_nmos w=2u l=2u    ; 0.3 V overdrive, tail headroom at the lowest vcm
XMA2 cmo vcm sa2 vss sg13_hv_nmos w=2u l=2u
XMB1 vdd outn sb1 vss sg13_hv_nmos w=2u l=2u
XMB2 cmo vcm sb2 vss sg13_hv_nmos w=2u l=2u
XRA sa1 sa2 vss rhigh w=0.5u l=40u              ; about 110 kOhm, gm down by five
XRB sb1 sb2 vss rhigh w=0.5u l=40u
XMTA1 sa1 vbn vss vss sg13_hv_nmos w=4u l=1u    ; one tail finger each, I1/8
XMTA2 sa2 vbn vss vss sg13_hv_nmos w=4u l=1u
XMTB1 sb1 vbn vss vss sg13_hv_nmos w=4u l=1u
XMTB2 sb2 vbn vss vss sg13_hv_nmos w=4u l=1u

* load master
* Two load fingers at I1/4 keep the mirror pole near 100 MHz at the lowest code.
XMD cmo cmo vdd vdd sg13_hv_pmos w=8u l=1u ng=2 ; takes I1/4 from the two DDA halves

.ends ota_unit
