* calibration replica integrator

.subckt replica pre integ az outp outn vbn vbnc vbpc vcm vrp1 vrm1 vrp2 vrm2 vdd vss cr=1.5625p

* integrating capacitor, C_R less the unit, switch, comparator and wire loads
* The known loads add up to 240 fF (unit 22, comparator input 200, switches and
* wire 18). A further 105 fF was read from the schematic at tt as the gap
* between the calibrated g and the g that C_R asks for. The series input
* capacitors then pass about 96% of the input to the unit's gates, for which C_R
* shrinks by a further 64 fF, read the same way at tt. Both readings are renewed
* with layout.
.param cpar = 409f
.func side(c) '(-0.16e-15+sqrt(0.0256e-30+6e-15*c))/3e-15*1e-6'
XCRP outp vss cap_cmim w={side(cr-cpar)} l={side(cr-cpar)}
XCRN outn vss cap_cmim w={side(cr-cpar)} l={side(cr-cpar)}
CWP outp vss 5f   ; estimated wire load
CWN outn vss 5f

* integrating unit, its inputs on series capacitors that store its offset
XU gp gn outp outn cm cm vbn vbnc vbpc vcm vdd vss ota_unit
XCSP inp gp cap_cmim w=25.5u l=25.5u    ; 1 pF, some 25 times the 40 fF of the pair and MR gates: 4% of g lost, trimmed with C_R
XCSN inn gn cap_cmim w=25.5u l=25.5u

* offset storage: the unit in unity feedback, outputs onto the opposite inputs
* Small switches keep the charge they leave on the 1 pF small.
XAZB azb az vdd vdd sg13_hv_pmos w=2u l=0.5u
XAZC azb az vss vss sg13_hv_nmos w=1u l=0.5u
XAPN gp az outn vss sg13_hv_nmos w=0.5u l=0.5u
XAPP gp azb outn vdd sg13_hv_pmos w=1u l=0.5u
XANN gn az outp vss sg13_hv_nmos w=0.5u l=0.5u
XANP gn azb outp vdd sg13_hv_pmos w=1u l=0.5u

* control gates
* The precharge switches open on integ's rising edge as well as on pre's fall,
* so that the window starts on one rising edge and pre's fall delay is out of it.
* They close only once az has fallen, after the offset is stored.
XIIP integb integ vdd vdd sg13_hv_pmos w=2u l=0.5u
XIIN integb integ vss vss sg13_hv_nmos w=1u l=0.5u
XNAP peb pre vdd vdd sg13_hv_pmos w=2u l=0.5u      ; peb = not(pre and not integ and not az)
XNBP peb integb vdd vdd sg13_hv_pmos w=2u l=0.5u
XNCP peb azb vdd vdd sg13_hv_pmos w=2u l=0.5u
XNAN peb pre nx vss sg13_hv_nmos w=3u l=0.5u       ; three in series, each wider
XNBN nx integb ny vss sg13_hv_nmos w=3u l=0.5u
XNCN ny azb vss vss sg13_hv_nmos w=3u l=0.5u
XPEP pe peb vdd vdd sg13_hv_pmos w=4u l=0.5u       ; drives the four precharge gates
XPEN pe peb vss vss sg13_hv_nmos w=2u l=0.5u

* input plates zeroed outside the window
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
