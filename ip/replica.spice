* calibration replica integrator

.subckt replica pre integ outp outn vbn vbnc vbpc vcm vrp1 vrm1 vrp2 vrm2 vdd vss cr=1.5625p

* integrating capacitor, C_R less the unit, switch, comparator and wire loads
* The known loads add up to 240 fF (unit 22, comparator input 200, switches and
* wire 18). The further 105 fF was read from the schematic at tt as the gap
* between the calibrated g and the g that C_R asks for; it is renewed with layout.
.param cpar = 345f
.func side(c) '(-0.16e-15+sqrt(0.0256e-30+6e-15*c))/3e-15*1e-6'
XCRP outp vss cap_cmim w={side(cr-cpar)} l={side(cr-cpar)}
XCRN outn vss cap_cmim w={side(cr-cpar)} l={side(cr-cpar)}
CWP outp vss 5f   ; estimated wire load
CWN outn vss 5f

* integrating unit
XU inp inn outp outn cm cm vbn vbnc vbpc vcm vdd vss ota_unit

* control gates
* The precharge switches open on integ's rising edge as well as on pre's fall,
* so that the window starts on one rising edge and pre's fall delay is out of it.
XIIP integb integ vdd vdd sg13_hv_pmos w=2u l=0.5u
XIIN integb integ vss vss sg13_hv_nmos w=1u l=0.5u
XNAP peb pre vdd vdd sg13_hv_pmos w=2u l=0.5u      ; peb = not(pre and not integ)
XNBP peb integb vdd vdd sg13_hv_pmos w=2u l=0.5u
XNAN peb pre nx vss sg13_hv_nmos w=2u l=0.5u
XNBN nx integb vss vss sg13_hv_nmos w=2u l=0.5u
XPEP pe peb vdd vdd sg13_hv_pmos w=4u l=0.5u       ; drives the four precharge gates
XPEN pe peb vss vss sg13_hv_nmos w=2u l=0.5u

* input zeroed outside the window
XZPN inp integb vcm vss sg13_hv_nmos w=1u l=0.5u
XZPP inp integ vcm vdd sg13_hv_pmos w=2u l=0.5u
XZNN inn integb vcm vss sg13_hv_nmos w=1u l=0.5u
XZNP inn integ vcm vdd sg13_hv_pmos w=2u l=0.5u

* V_R applied in the window
XVPN inp integ vrp1 vss sg13_hv_nmos w=1u l=0.5u
XVPP inp integb vrp1 vdd sg13_hv_pmos w=2u l=0.5u
XVNN inn integ vrm1 vss sg13_hv_nmos w=1u l=0.5u
XVNP inn integb vrm1 vdd sg13_hv_pmos w=2u l=0.5u

* precharge to -2 V_R
XPPN outp pe vrm2 vss sg13_hv_nmos w=4u l=0.5u    ; about 1 kOhm, settles 1.5 pF well inside ten cycles
XPPP outp peb vrm2 vdd sg13_hv_pmos w=8u l=0.5u
XPNN outn pe vrp2 vss sg13_hv_nmos w=4u l=0.5u
XPNP outn peb vrp2 vdd sg13_hv_pmos w=8u l=0.5u

.ends replica
