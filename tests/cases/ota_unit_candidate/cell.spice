* folded ota unit candidate

.subckt ota_candidate inp inn outp outn cmi vbp vbn vbs vbnc vbpc vbpr vbrn vdd vss

* tails
XMT1 s1 vbn vss vss sg13_hv_nmos w=72u l=3u ng=16   ; 3 um, because their conductance loads the common mode; longer loads vbn
XMT2 s2 vbn vss vss sg13_hv_nmos w=72u l=3u ng=16

* input pair
XM1 f1 inp s1 vss sg13_hv_nmos w=16u l=0.5u ng=4    ; gm1 near 6 g at 70 uA
XM2 f2 inn s2 vss sg13_hv_nmos w=16u l=0.5u ng=4

* triode degeneration
XMR1 s1 vgr sm vss sg13_hv_nmos w=7.5u l=1u      ; narrower than the 8 um of the first sizing, to raise I1 at ff_cold for HD3
XMR2 s2 vgr sm vss sg13_hv_nmos w=7.5u l=1u

* MR gate reference, one diode above the mean of the two sources
* The diode is two 1 um devices in series. Their threshold mismatch falls on MR's overdrive,
* so the stack has four times the area of one device of the same ratio. A single 3 um
* device does not track the 1 um MR over temperature.
XMRDA vgr vgr ra vss sg13_hv_nmos w=1.33u l=1u
XMRDB ra vgr c vss sg13_hv_nmos w=1.33u l=1u
XMPR vgr vbpr vdd vdd sg13_hv_pmos w=16u l=4u ng=4  ; Ir = I1/10, long for matching
XMRS c vbrn vss vss sg13_hv_nmos w=16u l=8u ng=2          ; returns Ir; its error flows through the resistors and shifts c
XRC1 s1 c vss rhigh w=0.5u l=14.5u                ; about 40 kOhm
XRC2 s2 c vss rhigh w=0.5u l=14.5u

* phase lead for the fold pole, two plates each way
XCL1 s1 s2 cap_cmim w=2.78u l=2.78u               ; 12 fF, the tails add the rest
XCL2 s2 s1 cap_cmim w=2.78u l=2.78u

* fold sources, a fixed part and a part under cmfb
XMFF1 f1 vbp vdd vdd sg13_hv_pmos w=33.7u l=1u ng=4    ; I1
XMFF2 f2 vbp vdd vdd sg13_hv_pmos w=33.7u l=1u ng=4
XMFC1 f1 cmi vdd vdd sg13_hv_pmos w=15.2u l=0.5u ng=2  ; the fold current, short to keep cmi fast
XMFC2 f2 cmi vdd vdd sg13_hv_pmos w=15.2u l=0.5u ng=2

* pmos cascodes
XMPC1 outn vbpc f1 vdd sg13_hv_pmos w=32u l=0.5u ng=4
XMPC2 outp vbpc f2 vdd sg13_hv_pmos w=32u l=0.5u ng=4

* nmos cascodes and sinks
* The sinks carry a fixed fold current of 70 uA from the reference, not a share of I1.
* A unit must deliver g times 0.5 V, 66 uA at 132 uS, and g is held by calibration
* while I1 spreads over 2.2 to 1.
XMNC1 outn vbnc n1 vss sg13_hv_nmos w=8u l=1u ng=2
XMNC2 outp vbnc n2 vss sg13_hv_nmos w=8u l=1u ng=2
XMNS1 n1 vbs vss vss sg13_hv_nmos w=28u l=1u ng=4
XMNS2 n2 vbs vss vss sg13_hv_nmos w=28u l=1u ng=4

.ends ota_candidate
