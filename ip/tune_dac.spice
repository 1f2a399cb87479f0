* tuning DAC

.subckt tune_dac code0 code1 code2 code3 code4 code5 half iref_dac vbn vdd vss

* reference diode, five unit cells for the 20 uA from bias_gen
XMREF iref_dac iref_dac vdd vdd sg13_hv_pmos w=10u l=2u ng=5   ; 4 uA a finger, the LSB

* fixed part, I_min of 40 uA
XMMIN vbn iref_dac vdd vdd sg13_hv_pmos w=20u l=2u ng=10  ; sets the bottom of the range at ff_cold

* half-LSB cell, on with done
XMHALF ch iref_dac vdd vdd sg13_hv_pmos w=2u l=4u        ; 2 uA, a unit finger at twice the length
XSHON ch halfb vbn vdd sg13_hv_pmos w=1u l=0.5u
XSHOFF ch half vss vdd sg13_hv_pmos w=1u l=0.5u
XIHP halfb half vdd vdd sg13_hv_pmos w=1u l=0.5u
XIHN halfb half vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 0, 1 unit
XMB0 c0 iref_dac vdd vdd sg13_hv_pmos w=2u l=2u ng=1   ; unit cell, 2u/2u at 4 uA
XSON0 c0 cb0 vbn vdd sg13_hv_pmos w=1u l=0.5u   ; steering pair, cell stays in saturation when off
XSOFF0 c0 code0 vss vdd sg13_hv_pmos w=1u l=0.5u
XIP0 cb0 code0 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN0 cb0 code0 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 1, 2 units
XMB1 c1 iref_dac vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XSON1 c1 cb1 vbn vdd sg13_hv_pmos w=1u l=0.5u
XSOFF1 c1 code1 vss vdd sg13_hv_pmos w=1u l=0.5u
XIP1 cb1 code1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN1 cb1 code1 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 2, 4 units
XMB2 c2 iref_dac vdd vdd sg13_hv_pmos w=8u l=2u ng=4
XSON2 c2 cb2 vbn vdd sg13_hv_pmos w=2u l=0.5u
XSOFF2 c2 code2 vss vdd sg13_hv_pmos w=2u l=0.5u
XIP2 cb2 code2 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN2 cb2 code2 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 3, 8 units
XMB3 c3 iref_dac vdd vdd sg13_hv_pmos w=16u l=2u ng=8
XSON3 c3 cb3 vbn vdd sg13_hv_pmos w=4u l=0.5u
XSOFF3 c3 code3 vss vdd sg13_hv_pmos w=4u l=0.5u
XIP3 cb3 code3 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN3 cb3 code3 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 4, 16 units
XMB4 c4 iref_dac vdd vdd sg13_hv_pmos w=32u l=2u ng=16
XSON4 c4 cb4 vbn vdd sg13_hv_pmos w=8u l=0.5u
XSOFF4 c4 code4 vss vdd sg13_hv_pmos w=8u l=0.5u
XIP4 cb4 code4 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN4 cb4 code4 vss vss sg13_hv_nmos w=0.5u l=0.5u

* bit 5, 32 units
XMB5 c5 iref_dac vdd vdd sg13_hv_pmos w=64u l=2u ng=32
XSON5 c5 cb5 vbn vdd sg13_hv_pmos w=16u l=0.5u
XSOFF5 c5 code5 vss vdd sg13_hv_pmos w=16u l=0.5u
XIP5 cb5 code5 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN5 cb5 code5 vss vss sg13_hv_nmos w=0.5u l=0.5u

* vbn master, one tail of the unit
XMVBN vbn vbn vss vss sg13_hv_nmos w=32u l=1u ng=8

.ends tune_dac
