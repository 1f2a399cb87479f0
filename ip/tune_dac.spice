* tuning DAC

.subckt tune_dac code0 code1 code2 code3 code4 code5 half iref_dac vbn vdd vss

* Every current source is built from one finger, 2u/4u at iref/17 (1.18 uA), and an LSB is
* two fingers. The LSB's 16 um2 give about 0.56% sigma of current at tt, so the DNL at the
* 31 to 32 step stays near 0.13 LSB at 3 sigma.

* An idle cell is switched off, not steered to vss: its switch opens and its drain rises to
* vdd. The drain's charge reaches vbn when the switch closes again and settles with vbn.

* reference diode
XMREF iref_dac iref_dac vdd vdd sg13_hv_pmos w=34u l=4u ng=17   ; 17 fingers, so the LSB is 2 iref/17 (2.35 uA)

* fixed part, I_min
XMMIN cmin iref_dac vdd vdd sg13_hv_pmos w=50u l=4u ng=25   ; 25 fingers, 29.4 uA, leaves 4% of gain either way at codes 4 and 59
XSMIN cmin vss vbn vdd sg13_hv_pmos w=8u l=0.5u             ; always on, gives I_min the switch drop of the bits

* half-LSB cell, on with done
XMHALF ch iref_dac vdd vdd sg13_hv_pmos w=2u l=4u   ; one finger
XSHON ch halfb vbn vdd sg13_hv_pmos w=1u l=0.5u
XIHP halfb half vdd vdd sg13_hv_pmos w=1u l=0.5u
XIHN halfb half vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 0, one LSB
XMB0 c0 iref_dac vdd vdd sg13_hv_pmos w=4u l=4u ng=2
XSON0 c0 cb0 vbn vdd sg13_hv_pmos w=1u l=0.5u   ; with the switch open the cell's drain rises to vdd and its current stops
XIP0 cb0 code0 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN0 cb0 code0 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 1, two LSB
XMB1 c1 iref_dac vdd vdd sg13_hv_pmos w=8u l=4u ng=4
XSON1 c1 cb1 vbn vdd sg13_hv_pmos w=1u l=0.5u
XIP1 cb1 code1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN1 cb1 code1 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 2, four LSB
XMB2 c2 iref_dac vdd vdd sg13_hv_pmos w=16u l=4u ng=8
XSON2 c2 cb2 vbn vdd sg13_hv_pmos w=2u l=0.5u   ; switch width follows the bit current above two LSB
XIP2 cb2 code2 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN2 cb2 code2 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 3, eight LSB
XMB3 c3 iref_dac vdd vdd sg13_hv_pmos w=32u l=4u ng=16
XSON3 c3 cb3 vbn vdd sg13_hv_pmos w=4u l=0.5u
XIP3 cb3 code3 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN3 cb3 code3 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 4, 16 LSB
XMB4 c4 iref_dac vdd vdd sg13_hv_pmos w=64u l=4u ng=32
XSON4 c4 cb4 vbn vdd sg13_hv_pmos w=8u l=0.5u
XIP4 cb4 code4 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN4 cb4 code4 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 5, 32 LSB
XMB5 c5 iref_dac vdd vdd sg13_hv_pmos w=128u l=4u ng=64
XSON5 c5 cb5 vbn vdd sg13_hv_pmos w=16u l=0.5u
XIP5 cb5 code5 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN5 cb5 code5 vss vss sg13_hv_nmos w=0.5u l=0.5u

* vbn master
XMVBN vbn vbn vss vss sg13_hv_nmos w=72u l=3u ng=16   ; a copy of one unit tail, so each tail carries I1

.ends tune_dac
