* level_up: 1.2 V to 3.3 V level shifter

.subckt level_up in out vdd vdd_dig vss

* input complement on the 1.2 V side
Xinvn inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xinvp inb in vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1

* pull-downs, wide because their gate sees only 1.08 V at ss_cold against a 3.6 V PMOS
Xpdn xb in vss vss sg13_hv_nmos w=8u l=0.45u ng=4
Xpdp x inb vss vss sg13_hv_nmos w=8u l=0.45u ng=4

* cross-coupled loads, long and narrow so that the pull-downs win by about five to one
Xldn xb x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
Xldp x xb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* output buffer, taken from xb because its falling edge leads every rising output
Xb1n y1 xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xb1p y1 xb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
Xb2n y2 y1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Xb2p y2 y1 vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2
Xb3n out y2 vss vss sg13_hv_nmos w=5u l=0.45u ng=2
Xb3p out y2 vdd vdd sg13_hv_pmos w=10u l=0.4u ng=4

.ends level_up
