* bias generator

.subckt bias_gen iref en pd vbn vbp vbs vbx vbpr vbrn vcm vbnc vbpc vrp2 vrp1 vrm1 vrm2 iref_dac bias_ok vdd vdd_dig vss

* enable inverter
XENP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
XENN enb en vss vss sg13_hv_nmos w=0.5u l=0.5u

* power-down inverter
XPDP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XPDN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* reference input
* When disabled the reference current is dumped to vss, which also grounds every
* nmos mirror, so iref keeps a path at any supply level.
XMN0 iref iref vss vss sg13_hv_nmos w=4u l=2u           ; master, 20 uA, long L for mirror accuracy
XOFFN iref enb vss vss sg13_hv_nmos w=2u l=0.5u

* nmos mirror legs
XMN1 iref_dac iref vss vss sg13_hv_nmos w=4u l=2u       ; 20 uA into the DAC reference
XMN2 pg iref vss vss sg13_hv_nmos w=4u l=2u             ; 20 uA, pmos master
XMN3 vbx iref vss vss sg13_hv_nmos w=4u l=2u            ; 20 uA, vbx master
XMN5 strb gsb vss vss sg13_hv_nmos w=10u l=2u ng=2      ; 50 uA, V_R string bottom

* pmos master and legs
XMP0 pg pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XOFFP pg en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMP3 strt gst vdd vdd sg13_hv_pmos w=20u l=2u ng=5      ; 50 uA, V_R string top
XMP4 vbs pg vdd vdd sg13_hv_pmos w=14.8u l=2u ng=4      ; 37 uA, half the fold current

* fixed lines
XMPX vbx vbx vdd vdd sg13_hv_pmos w=4.34u l=0.5u        ; the unit's 20 uA source itself
XMNS0 vbs vbs vss vss sg13_hv_nmos w=14u l=1u ng=2      ; half a unit sink at half the fold current
XOFFX vbx en vdd vdd sg13_hv_pmos w=1u l=0.5u
XOFFS vbs enb vss vss sg13_hv_nmos w=1u l=0.5u

* vbp from the DAC line
XMTP vbp vbn vss vss sg13_hv_nmos w=36u l=3u ng=8       ; half a unit tail, I1/2
XMFP vbp vbp vdd vdd sg13_hv_pmos w=16.85u l=1u ng=2    ; half of MFF at I1/2
XOFFB vbn enb vss vss sg13_hv_nmos w=1u l=0.5u          ; the DAC is off as well, so vbn starts from vss
XOFFV vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u

* vbn start-up clamp
* The follower lifts vbn quickly to the level of a tail at about 16 uA, half the
* DAC's lowest current, and the DAC slews the rest. At rest vbn sits above the
* replica, so the follower carries only a small part of its 0.5 uA into vbn.
XVF gvn pg vdd vdd sg13_hv_pmos w=1.6u l=4u             ; about 2 uA
XVR tvn tvn vss vss sg13_hv_nmos w=9u l=3u ng=2         ; two tail fingers at 2 uA
XVD gvn gvn tvn vss sg13_hv_nmos w=32u l=1u ng=4
XVB vdd gvn vbn vss sg13_hv_nmos w=8u l=1u              ; a quarter of XVD
XOFFW gvn enb vss vss sg13_hv_nmos w=1u l=0.5u

* vbp start-up clamp
* XMTP alone slews vbp's 8 pF from vdd in about 200 ns, after vbn, so the tails
* conduct with the fold sources still off. The follower pulls vbp with vbn to
* the level of MFF at a quarter of its density and is cut off at rest.
XPS gp vbn vss vss sg13_hv_nmos w=4.5u l=3u                ; one tail finger, I1/16
XPR pr pr vdd vdd sg13_hv_pmos w=8.425u l=1u               ; one MFF finger at I1/16
XPD gp gp pr pr sg13_hv_pmos w=8u l=0.5u                   ; own well
XPF vss gp vbp vbp sg13_hv_pmos w=4u l=0.5u                ; half of XPD, own well as well
XOFFE gp en vdd vdd sg13_hv_pmos w=1u l=0.5u

* vbpr, an MPR copy driven by a follower
* vbpr and vbrn each carry 25 long gates (about 10 and 20 pF), which a diode slews
* too slowly. Each line is held by a diode copy of its unit device and driven by a
* source follower whose gate sits one Vgs above a small replica of that diode. The
* follower slews the line with a large overdrive and carries the copy's I1/5 at
* rest, because its ratio to the replica's upper device equals the copy's ratio to
* the lower one.
XMTR gpr vbn vss vss sg13_hv_nmos w=3.6u l=3u           ; I1/20, 0.8 of a tail finger
XMRR tpr tpr vdd vdd sg13_hv_pmos w=8u l=8u ng=2        ; two MPR fingers at I1/20
XMRD gpr gpr tpr tpr sg13_hv_pmos w=16u l=2u ng=2      ; own well and low density, so that XMTR keeps its headroom at ss_hot
XMRB vss gpr vbpr vbpr sg13_hv_pmos w=64u l=2u ng=8   ; 4 times XMRD, own well as well
XMRM vbpr vbpr vdd vdd sg13_hv_pmos w=32u l=8u ng=8     ; two MPR at I1/5
XOFFR vbpr en vdd vdd sg13_hv_pmos w=1u l=0.5u
XOFFG gpr en vdd vdd sg13_hv_pmos w=1u l=0.5u

* vbrn, an MRS copy driven by a follower
* The replica's current comes from MPR fingers on vbpr, so MRS returns what MPR gives.
XMSF gsn vbpr vdd vdd sg13_hv_pmos w=8u l=8u ng=2       ; I1/20
XMSR tsn tsn vss vss sg13_hv_nmos w=12u l=12u ng=2      ; two MRS fingers at I1/20
XMSD gsn gsn tsn vss sg13_hv_nmos w=4u l=2u
XMSB vdd gsn vbrn vss sg13_hv_nmos w=16u l=2u ng=4      ; 4 times XMSD
XMSM vbrn vbrn vss vss sg13_hv_nmos w=48u l=12u ng=8    ; two MRS at I1/5
XOFFM vbrn enb vss vss sg13_hv_nmos w=1u l=0.5u
XOFFH gsn enb vss vss sg13_hv_nmos w=1u l=0.5u

* vbpc, fold node one follower above the lower of vbp and vbx
XMPI fx vbp vdd vdd sg13_hv_pmos w=8.425u l=1u           ; I1/4, all of it for the followers
XMPJ fx vbx vdd vdd sg13_hv_pmos w=4.34u l=0.5u          ; 20 uA, returns what MPD takes
XMPF vss vbp fx fx sg13_hv_pmos w=10u l=0.5u            ; own well, so its vgs carries no body effect
XMPG vss vbx fx fx sg13_hv_pmos w=10u l=0.5u            ; takes over where MFC is denser than MFF (ff_cold)
XMPD vbpc vbpc fx vdd sg13_hv_pmos w=1.6u l=0.5u         ; MPC at about 3.5 times its balance density
XMPS vbpc vbs vss vss sg13_hv_nmos w=8u l=1u             ; 21 uA, 8/28 of the fold current
XOFFC vbpc en vdd vdd sg13_hv_pmos w=1u l=0.5u

* vbnc, sink drain one nmos follower below vbs
XMNI vbnc vbx vdd vdd sg13_hv_pmos w=4.34u l=0.5u        ; 20 uA
XMND vbnc vbnc nx vss sg13_hv_nmos w=0.55u l=1u          ; MNC at four times its density
XMNF vdd vbs nx vss sg13_hv_nmos w=8u l=1u
XMNS nx vbs vss vss sg13_hv_nmos w=10u l=1u ng=2         ; 26 uA, the follower keeps 6 uA
XOFFK vbnc enb vss vss sg13_hv_nmos w=1u l=0.5u

* bottom of the vcm window, pair on a tail in triode
XMAI wa vbp vdd vdd sg13_hv_pmos w=2.106u l=1u           ; I1/16
XMAP wa wa wt vss sg13_hv_nmos w=1.6u l=0.5u            ; sets where vcm sits between MRS and the PMOS cascode at ss_hot
XMAT wt vbn vss vss sg13_hv_nmos w=9u l=3u ng=2          ; saturates at I1/8

* top of the vcm window, cascode at low current
XMBI wb vbx vdd vdd sg13_hv_pmos w=1.085u l=0.5u         ; 5 uA
XMBC vss vbpc wb vdd sg13_hv_pmos w=7.4u l=0.5u

* window midpoint
XRWB wb wm vss rhigh w=0.5u l=178u                       ; about 490 kOhm; 12 um shorter than XRWA, to split the ss_hot window evenly between the tails and the PMOS cascode
XRWA wm wa vss rhigh w=0.5u l=190u

* vcm buffer input stage
XBT bt vbs vss vss sg13_hv_nmos w=4u l=1u                ; 10 uA
XBF ba vcm bt vss sg13_hv_nmos w=2u l=2u                 ; feedback side, the loop bench breaks its gate
XBA bo wm bt vss sg13_hv_nmos w=2u l=2u
XBLA ba ba vdd vdd sg13_hv_pmos w=2u l=1u
XBLB bo ba vdd vdd sg13_hv_pmos w=2u l=1u

* vcm buffer output stage
XBO vcm bo vdd vdd sg13_hv_pmos w=12u l=1u ng=2          ; six times XBLB, 30 uA at balance
XBS vcm vbs vss vss sg13_hv_nmos w=12u l=1u ng=2         ; 30 uA, three times the bench load
XRZ bo bz vss rppd w=0.5u l=20u                          ; about 11 kOhm, puts the Miller zero in the left half plane
XCC bz vcm cap_cmim w=40u l=40u                          ; about 2.4 pF, 60 degrees with 10 pF on vcm

* vcm slew assist
* The buffer's output rises at only 4 V/us (10 uA into XCC). While the string top,
* 150 mV above vcm, is below the window midpoint, this pair sinks another 10 uA
* from bo. At rest it is 150 mV plus its 4:1 ratio off balance, but its residue on
* bo still moves vcm by up to 3 mV (ss_hot).
XWT assist_tail gat vss vss sg13_hv_nmos w=4u l=1u      ; 10 uA
XWA bo wm assist_tail vss sg13_hv_nmos w=8u l=1u ng=2
XWB vdd strt assist_tail vss sg13_hv_nmos w=32u l=1u ng=8   ; wide, so that the pair switches fully within 150 mV

* vcm buffer power-down
XOFFO bo en vdd vdd sg13_hv_pmos w=1u l=0.5u

* vcm precharge while disabled
* With en low a follower holds vcm near 0.65 vdd, so that every unit's
* common-mode loop has its reference as soon as the sinks conduct. The divider
* and the follower's gate are cut while en is high.
XZS zt en vdd vdd sg13_hv_pmos w=1u l=0.5u
XRZT zt zg vss rhigh w=0.5u l=112u                       ; about 300 kOhm
XRZB zg vss vss rhigh w=0.5u l=210u                      ; about 560 kOhm
XZG zg en vss vss sg13_hv_nmos w=1u l=0.5u
XZF vdd zg vcm vss sg13_hv_nmos w=10u l=0.5u

* string and slew assist off after calibration
* pd cuts the string's two sources and the assist's tail at their gates. With
* the string off its top falls to vcm, so the assist must go off with it, or it
* would take half its tail from bo and move vcm.
XJSB gsb pdb iref vss sg13_hv_nmos w=1u l=0.5u
XKSB gsb pd vss vss sg13_hv_nmos w=1u l=0.5u
XJST gst pd pg vdd sg13_hv_pmos w=1u l=0.5u
XKST gst pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XJAT gat pdb vbs vss sg13_hv_nmos w=1u l=0.5u
XKAT gat pd vss vss sg13_hv_nmos w=1u l=0.5u

* V_R string, 50 mV a segment, centred on vcm
XS1 strt vrp2 vss rppd w=1u l=3.7u                 ; 1 kOhm each
XS2 vrp2 vrp1 vss rppd w=1u l=3.7u
XS3 vrp1 vcm vss rppd w=1u l=3.7u
XS4 vcm vrm1 vss rppd w=1u l=3.7u
XS5 vrm1 vrm2 vss rppd w=1u l=3.7u
XS6 vrm2 strb vss rppd w=1u l=3.7u

* supply detector, works with the bias off
XRD1 vdd dv vss rhigh w=0.5u l=150u                ; about 400 kOhm
XRD2 dv vss vss rhigh w=0.5u l=75u                 ; about 200 kOhm, trips near 2.4 V
XDN dn dv vss vss sg13_hv_nmos w=2u l=1u
XDP dn vss vdd vdd sg13_hv_pmos w=0.5u l=10u       ; weak load, about 1 uA
XLDP bias_ok dn vdd_dig vdd_dig sg13_hv_pmos w=1u l=0.5u   ; level-down inverter on vdd_dig
XLDN bias_ok dn vss vss sg13_hv_nmos w=0.5u l=0.5u

.ends bias_gen
