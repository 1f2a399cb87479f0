* folded ota unit candidate with its cmfb

.subckt ota_candidate_cmfb inp inn outp outn cmo cmi vbn vbs vbnc vbpc vbpr vbrn vbp vcm vdd vss

* tails
XMT1 s1 vbn vss vss sg13_hv_nmos w=24u l=1u ng=16   ; 1.5 um fingers, so a dda tail is one finger
XMT2 s2 vbn vss vss sg13_hv_nmos w=24u l=1u ng=16

* input pair
XM1 f1 inp s1 vss sg13_hv_nmos w=16u l=0.5u ng=4    ; gm1 near 6 g at 70 uA
XM2 f2 inn s2 vss sg13_hv_nmos w=16u l=0.5u ng=4

* triode degeneration
XMR1 s1 vgr sm vss sg13_hv_nmos w=8u l=1u
XMR2 s2 vgr sm vss sg13_hv_nmos w=8u l=1u

* MR gate reference, one diode above the mean of the two sources
XMRD vgr vgr c vss sg13_hv_nmos w=0.667u l=1u       ; MR width over 12 at I1/10
XMPR vgr vbpr vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XMRS c vbrn vss vss sg13_hv_nmos w=2u l=2u          ; returns Ir, so the averaging resistors carry none
XRC1 s1 c vss rhigh w=0.5u l=14.5u                ; about 40 kOhm
XRC2 s2 c vss rhigh w=0.5u l=14.5u

* phase lead for the fold pole, two plates each way
XCL1 s1 s2 cap_cmim w=3.6u l=3.6u                 ; 20 fF
XCL2 s2 s1 cap_cmim w=3.6u l=3.6u

* pmos cascodes
XMPC1 outn vbpc f1 vdd sg13_hv_pmos w=32u l=0.5u ng=4
XMPC2 outp vbpc f2 vdd sg13_hv_pmos w=32u l=0.5u ng=4

* nmos cascodes and sinks, 0.9 I1
XMNC1 outn vbnc n1 vss sg13_hv_nmos w=8u l=1u ng=2
XMNC2 outp vbnc n2 vss sg13_hv_nmos w=8u l=1u ng=2
XMNS1 n1 vbs vss vss sg13_hv_nmos w=28u l=1u ng=4
XMNS2 n2 vbs vss vss sg13_hv_nmos w=28u l=1u ng=4

* fold sources, a fixed part and a part under cmfb
XMFF1 f1 vbp vdd vdd sg13_hv_pmos w=54u l=1u ng=6    ; 1.6 I1
XMFF2 f2 vbp vdd vdd sg13_hv_pmos w=54u l=1u ng=6
XMFC1 f1 cmi vdd vdd sg13_hv_pmos w=10.1u l=1u ng=2  ; 0.3 I1 at balance
XMFC2 f2 cmi vdd vdd sg13_hv_pmos w=10.1u l=1u ng=2

* differential-difference amplifier, I1/8 a pair
XMA1 vdd outp sa1 vss sg13_hv_nmos w=2u l=2u
XMA2 cmo vcm sa2 vss sg13_hv_nmos w=2u l=2u
XMB1 vdd outn sb1 vss sg13_hv_nmos w=2u l=2u
XMB2 cmo vcm sb2 vss sg13_hv_nmos w=2u l=2u
XRA sa1 sa2 vss rhigh w=0.5u l={degeneration}
XRB sb1 sb2 vss rhigh w=0.5u l={degeneration}
XMTA1 sa1 vbn vss vss sg13_hv_nmos w=1.5u l=1u       ; I1/16, one tail finger
XMTA2 sa2 vbn vss vss sg13_hv_nmos w=1.5u l=1u
XMTB1 sb1 vbn vss vss sg13_hv_nmos w=1.5u l=1u
XMTB2 sb2 vbn vss vss sg13_hv_nmos w=1.5u l=1u

* cmfb mirror master
XMD cmo cmo vdd vdd sg13_hv_pmos w=4.2u l=1u         ; I1/8, at the fold sources' density

.ends ota_candidate_cmfb
