* folded ota unit candidate with its cmfb

.subckt ota_candidate_cmfb inp inn outp outn cmo cmi vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss
XCORE inp inn outp outn cmi vbp vbn vbs vbnc vbpc vbpr vbrn vdd vss ota_candidate

* differential-difference amplifier
XMA1 dump outp sa1 vss sg13_hv_nmos w=2u l=2u
XMA2 cmo vcm sa2 vss sg13_hv_nmos w=2u l=2u
XMB1 dump outn sb1 vss sg13_hv_nmos w=2u l=2u
XMB2 cmo vcm sb2 vss sg13_hv_nmos w=2u l=2u
XRA sa1 sa2 vss rhigh w=0.5u l={degeneration}
XRB sb1 sb2 vss rhigh w=0.5u l={degeneration}

* tails from the fold current's line, so that the mirror's balance does not move with I1
XMTA1 sa1 vbs vss vss sg13_hv_nmos w=1.75u l=1u     ; a quarter of a sink finger, 4.6 uA
XMTA2 sa2 vbs vss vss sg13_hv_nmos w=1.75u l=1u
XMTB1 sb1 vbs vss vss sg13_hv_nmos w=1.75u l=1u
XMTB2 sb2 vbs vss vss sg13_hv_nmos w=1.75u l=1u

* dump side load
* A copy of the cmo load keeps both sides of each pair at the same drain voltage.
XMDD dump dump vdd vdd sg13_hv_pmos w=1.9u l=0.5u

* cmfb mirror master and bleed
* The bleed supplies 0.4 of the cmo current, which raises the mirror's DC gain.
XMD cmo cmo vdd vdd sg13_hv_pmos w=1.26u l=0.5u      ; 0.6 of 9.25 uA, 10% over the density of XMFC to centre the offset
XMBL cmo vbx vdd vdd sg13_hv_pmos w=0.76u l=0.5u     ; 0.4 of 9.25 uA from the fixed line

* lag on cmo
* The network halves the loop gain above a few MHz and adds 1/R to the node
* conductance, so the mirror pole stays above the crossover.
XRL cmo lag vss rhigh w=0.5u l=3.64u                 ; about 10 kOhm
XCLG lag vdd cap_cmim w=32u l=32u                    ; about 1.5 pF, bottom plate on vdd

.ends ota_candidate_cmfb
