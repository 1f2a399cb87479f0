* folded ota unit candidate with its cmfb

.subckt ota_candidate_cmfb inp inn outp outn cmo cmi vbp vbn vbs vbnc vbpc vbpr vbrn vcm vdd vss
XCORE inp inn outp outn cmi vbp vbn vbs vbnc vbpc vbpr vbrn vdd vss ota_candidate

* differential-difference amplifier, I1/8 a pair
XMA1 vdd outp sa1 vss sg13_hv_nmos w=2u l=2u
XMA2 cmo vcm sa2 vss sg13_hv_nmos w=2u l=2u
XMB1 vdd outn sb1 vss sg13_hv_nmos w=2u l=2u
XMB2 cmo vcm sb2 vss sg13_hv_nmos w=2u l=2u
XRA sa1 sa2 vss rhigh w=0.5u l={degeneration}
XRB sb1 sb2 vss rhigh w=0.5u l={degeneration}
XMTA1 sa1 vbn vss vss sg13_hv_nmos w=4.5u l=3u       ; I1/16, one tail finger
XMTA2 sa2 vbn vss vss sg13_hv_nmos w=4.5u l=3u
XMTB1 sb1 vbn vss vss sg13_hv_nmos w=4.5u l=3u
XMTB2 sb2 vbn vss vss sg13_hv_nmos w=4.5u l=3u

* cmfb mirror master
XMD cmo cmo vdd vdd sg13_hv_pmos w=2.1u l=0.5u       ; I1/8, at the density of XMFC

.ends ota_candidate_cmfb
