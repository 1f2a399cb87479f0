* OTA unit

.subckt ota_unit inp inn outp outn cmo cmi vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss

* tails
XMT1 s1 vbn vss vss sg13_hv_nmos w=72u l=3u ng=16   ; 3 um, because their conductance loads the common mode; longer loads vbn
XMT2 s2 vbn vss vss sg13_hv_nmos w=72u l=3u ng=16

* input pair
XM1 f1 inp s1 vss sg13_hv_nmos w=16u l=0.5u ng=4    ; gm1 near 6 g at 75 uA
XM2 f2 inn s2 vss sg13_hv_nmos w=16u l=0.5u ng=4

* triode degeneration, two 1 um devices in series a side
* One 2 um device spreads I1 from mobility loss; one 1 um device adds its own lateral-field
* distortion, which two in series halve (about 6 dB of HD3 at ff_cold at the same I1).
XMR1A s1 vgr m1 vss sg13_hv_nmos w=15u l=1u       ; 30 um of 1 um gate a side sets MR's share of g near 0.65
XMR1B m1 vgr sm vss sg13_hv_nmos w=15u l=1u
XMR2A s2 vgr m2 vss sg13_hv_nmos w=15u l=1u
XMR2B m2 vgr sm vss sg13_hv_nmos w=15u l=1u

* MR gate reference, one diode above the mean of the two sources
* The diode is a chain of six 1 um devices: their threshold mismatch falls on MR's overdrive,
* and a longer chain averages it. A single long device does not track the 1 um MR over
* temperature, and more than six spread I1 further through the body effect of the upper ones.
XMRDA vgr vgr ra vss sg13_hv_nmos w=4.8u l=1u     ; the top one saturates
XMRDB ra vgr rb vss sg13_hv_nmos w=4.8u l=1u
XMRDC rb vgr rc vss sg13_hv_nmos w=4.8u l=1u
XMRDD rc vgr rd vss sg13_hv_nmos w=4.8u l=1u
XMRDE rd vgr re vss sg13_hv_nmos w=4.8u l=1u
XMRDF re vgr c vss sg13_hv_nmos w=4.8u l=1u
XMPR vgr vbpr vdd vdd sg13_hv_pmos w=16u l=8u ng=4  ; Ir = I1/10, 128 um2 so that its error on Ir stays near 0.2% of g
XMRS c vbrn vss vss sg13_hv_nmos w=24u l=12u ng=4   ; returns Ir, at half the density of 16/16 um for 0.2 V of headroom at ss_hot; its error shifts c
XRC1 s1 c vss rhigh w=0.5u l=14.5u                ; about 40 kOhm
XRC2 s2 c vss rhigh w=0.5u l=14.5u

* No lead capacitor across the degeneration. Two 4 fF plates cancelled the fold
* pole's lag in the unit alone, but in the filter the unit's lag offsets part of
* the output node's droop: without them the shape error with the 1 pF load fell
* from 0.74, 0.52 and 1.06 dB to 0.58, 0.41 and 0.86 dB (tt, ss_hot, ff_cold).

* fold sources, a fixed part and a part under cmfb
XMFF1 f1 vbp vdd vdd sg13_hv_pmos w=33.7u l=1u ng=4    ; I1
XMFF2 f2 vbp vdd vdd sg13_hv_pmos w=33.7u l=1u ng=4
XMFC1 f1 cmi vdd vdd sg13_hv_pmos w=15.2u l=0.5u ng=2  ; the fold current, short to keep cmi fast
XMFC2 f2 cmi vdd vdd sg13_hv_pmos w=15.2u l=0.5u ng=2

* pmos cascodes
XMPC1 outn vbpc f1 vdd sg13_hv_pmos w=32u l=0.5u ng=4
XMPC2 outp vbpc f2 vdd sg13_hv_pmos w=32u l=0.5u ng=4

* nmos cascodes and sinks
* The sinks carry a fixed fold current of 74 uA from the reference, not a share of I1.
* A unit must deliver g times 0.5 V, 66 uA at 132 uS, and g is held by calibration
* while I1 spreads over 2.85 to 1. 74 uA keeps about 4 uA in the PMOS cascode with iref 5% low.
XMNC1 outn vbnc n1 vss sg13_hv_nmos w=8u l=1u ng=2
XMNC2 outp vbnc n2 vss sg13_hv_nmos w=8u l=1u ng=2
XMNS1 n1 vbs vss vss sg13_hv_nmos w=28u l=1u ng=4
XMNS2 n2 vbs vss vss sg13_hv_nmos w=28u l=1u ng=4

* differential-difference amplifier
XMA1 dump outp sa1 vss sg13_hv_nmos w=2u l=2u
XMA2 cmo vcm sa2 vss sg13_hv_nmos w=2u l=2u
XMB1 dump outn sb1 vss sg13_hv_nmos w=2u l=2u
XMB2 cmo vcm sb2 vss sg13_hv_nmos w=2u l=2u
XRA sa1 sa2 vss rhigh w=0.5u l=1.09u                ; about 3 kOhm, the loop's back path is set by the pairs' own gm
XRB sb1 sb2 vss rhigh w=0.5u l=1.09u

* tails from the fold current's line, so that the mirror's balance does not move with I1
XMTA1 sa1 vbs vss vss sg13_hv_nmos w=1.75u l=2u     ; an eighth of a sink finger, 2.3 uA, long so its current follows the ratio
XMTA2 sa2 vbs vss vss sg13_hv_nmos w=1.75u l=2u
XMTB1 sb1 vbs vss vss sg13_hv_nmos w=1.75u l=2u
XMTB2 sb2 vbs vss vss sg13_hv_nmos w=1.75u l=2u

* dump side load
* A copy of the cmo load keeps both sides of each pair at the same drain voltage.
XMDD dump dump vdd vdd sg13_hv_pmos w=0.95u l=0.5u

* cmfb mirror master and bleed
* The bleed supplies 0.4 of the cmo current, which raises the mirror's DC gain.
XMD cmo cmo vdd vdd sg13_hv_pmos w=0.63u l=0.5u      ; 0.6 of 4.6 uA, 10% over the density of XMFC to centre the offset
XMBL cmo vbx vdd vdd sg13_hv_pmos w=0.38u l=0.5u     ; 0.4 of 4.6 uA from the fixed line

* lag on cmo
* The network halves the loop gain above a few MHz and adds 1/R to the node
* conductance, so the mirror pole stays above the crossover.
XRL cmo lag vss rhigh w=0.5u l=3.64u                 ; about 10 kOhm
XCLG lag vdd cap_cmim w=32u l=32u                    ; about 1.5 pF, bottom plate on vdd

.ends ota_unit
