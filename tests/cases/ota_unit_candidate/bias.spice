* unit bias replicas

.subckt bias_replica vbn vbp vbs vbx vcm vbpc vbnc vdd vss

* vbpc, fold node one follower above the lower of vbp and vbx
XMPI fx vbp vdd vdd sg13_hv_pmos w=8.425u l=1u           ; I1/4, all of it for the followers
XMPJ fx vbx vdd vdd sg13_hv_pmos w=4.34u l=0.5u          ; 20 uA, returns what MPD takes
XMPF vss vbp fx fx sg13_hv_pmos w=10u l=0.5u            ; own well, so its vgs carries no body effect
XMPG vss vbx fx fx sg13_hv_pmos w=10u l=0.5u            ; takes over where MFC is denser than MFF (ff_cold)
XMPD vbpc vbpc fx vdd sg13_hv_pmos w=1.6u l=0.5u         ; MPC at about 3.5 times its balance density
XMPS vbpc vbs vss vss sg13_hv_nmos w=8u l=1u             ; 21 uA, 8/28 of the fold current

* vbnc, sink drain one nmos follower below vbs
XMNI vbnc vbx vdd vdd sg13_hv_pmos w=4.34u l=0.5u        ; 20 uA
XMND vbnc vbnc nx vss sg13_hv_nmos w=0.55u l=1u          ; MNC at four times its density
XMNF vdd vbs nx vss sg13_hv_nmos w=8u l=1u
XMNS nx vbs vss vss sg13_hv_nmos w=10u l=1u ng=2         ; 26 uA, the follower keeps 6 uA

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

.ends bias_replica
