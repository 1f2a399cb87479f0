* calibration replica integrator

.subckt replica pre integ strobe az pd outp outn vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vrp1 vrm1 vrp2 vrm2 vdd vss cr=1.5p

* integrating capacitor, C_R less the physical loads on each output
* The loads are the unit's output (22.6 fF), the comparator's input (44 fF,
* its charge over the window at tt, Miller share included), the switches in
* their window state (37 fF: precharge gate off, its dummy on, offset-storage
* gate off, from a 1 MHz AC run of each at tt) and the wire below. The series
* input capacitors (cs) pass cs/(cs+cgate) of the input to the unit's gates
* (17.7 fF of unit input and 1 fF of offset-storage gate), so C_R shrinks by
* the same share. Every figure is renewed with layout.
.param cunit_out = 22.6f ccmp = 44f cswitch = 37f cwire = 5f
.param cs = 979f cgate = 18.7f
.param cpar = 'cunit_out+ccmp+cswitch+cwire+cr*cgate/(cs+cgate)'
.func side(c) '(-0.16e-15+sqrt(0.0256e-30+6e-15*c))/3e-15*1e-6'
XCRP outp vss cap_cmim w={side(cr-cpar)} l={side(cr-cpar)}
XCRN outn vss cap_cmim w={side(cr-cpar)} l={side(cr-cpar)}
CWP outp vss {cwire}   ; estimated wire load
CWN outn vss {cwire}

* integrating unit, its inputs on series capacitors that store its offset
XU gp gn outp outn cm cm ubp ubn ubs ubx ubnc ubpc ubpr ubrn vcm vdd vss ota_unit
XCSP inp gp cap_cmim w=25.5u l=25.5u    ; cs, some 50 times the 19 fF of the unit input and switch
XCSN inn gn cap_cmim w=25.5u l=25.5u

* unit's bias lines, joined to the shared lines while calibrating
* Once pd rises the unit's gates go to their off rails and the unit draws no
* current. The switches sit on gates only, so they carry no DC current and
* leave the unit's operating point and matching as they were; a switch in the
* unit's stack would take headroom it does not have at ss_hot.
XPDP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XPDN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u
XJBN ubn pdb vbn vss sg13_hv_nmos w=4u l=0.5u       ; about 1 kOhm on the two tails' 2 pF
XJBS ubs pdb vbs vss sg13_hv_nmos w=2u l=0.5u
XJNC ubnc pdb vbnc vss sg13_hv_nmos w=2u l=0.5u
XJRN ubrn pdb vbrn vss sg13_hv_nmos w=2u l=0.5u
XJBP ubp pd vbp vdd sg13_hv_pmos w=4u l=0.5u
XJBX ubx pd vbx vdd sg13_hv_pmos w=2u l=0.5u
XJPC ubpc pd vbpc vdd sg13_hv_pmos w=4u l=0.5u
XJPR ubpr pd vbpr vdd sg13_hv_pmos w=2u l=0.5u
XKBN ubn pd vss vss sg13_hv_nmos w=1u l=0.5u
XKBS ubs pd vss vss sg13_hv_nmos w=1u l=0.5u
XKNC ubnc pd vss vss sg13_hv_nmos w=1u l=0.5u
XKRN ubrn pd vss vss sg13_hv_nmos w=1u l=0.5u
XKBP ubp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XKBX ubx pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XKPC ubpc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XKPR ubpr pdb vdd vdd sg13_hv_pmos w=1u l=0.5u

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

* window, from integ's rising edge to strobe's
* Each edge passes one inverter and turns one transmission gate on and one off,
* so the two edges match. The V_R path has two gates in series, each twice the
* width of a zeroing gate, so the plates charge and discharge with one time
* constant.
XSTP strobeb strobe vdd vdd sg13_hv_pmos w=2u l=0.5u
XSTN strobeb strobe vss vss sg13_hv_nmos w=1u l=0.5u

* input plates zeroed outside the window
XZPN inp integb vcm vss sg13_hv_nmos w=1u l=0.5u
XZPP inp integ vcm vdd sg13_hv_pmos w=2u l=0.5u
XZNN inn integb vcm vss sg13_hv_nmos w=1u l=0.5u
XZNP inn integ vcm vdd sg13_hv_pmos w=2u l=0.5u
XYPN inp strobe vcm vss sg13_hv_nmos w=1u l=0.5u
XYPP inp strobeb vcm vdd sg13_hv_pmos w=2u l=0.5u
XYNN inn strobe vcm vss sg13_hv_nmos w=1u l=0.5u
XYNP inn strobeb vcm vdd sg13_hv_pmos w=2u l=0.5u

* V_R applied in the window
XVPN inp integ wp vss sg13_hv_nmos w=2u l=0.5u
XVPP inp integb wp vdd sg13_hv_pmos w=4u l=0.5u
XWPN wp strobeb vrp1 vss sg13_hv_nmos w=2u l=0.5u
XWPP wp strobe vrp1 vdd sg13_hv_pmos w=4u l=0.5u
XVNN inn integ wn vss sg13_hv_nmos w=2u l=0.5u
XVNP inn integb wn vdd sg13_hv_pmos w=4u l=0.5u
XWNN wn strobeb vrm1 vss sg13_hv_nmos w=2u l=0.5u
XWNP wn strobe vrm1 vdd sg13_hv_pmos w=4u l=0.5u

* precharge to -2 V_R
XPPN outp pe vrm2 vss sg13_hv_nmos w=4u l=0.5u    ; about 1 kOhm, settles 1.5 pF well inside four cycles
XPPP outp peb vrm2 vdd sg13_hv_pmos w=8u l=0.5u
XPNN outn pe vrp2 vss sg13_hv_nmos w=4u l=0.5u
XPNP outn peb vrp2 vdd sg13_hv_pmos w=8u l=0.5u

* dummies that take back the precharge gates' channel charge at the window's start
* Three quarters of the gate's size cancels it best, because C_R takes more than
* half of the charge: the step on C_R fell from -3.0 mV to -0.06 mV at tt.
XDPN outp peb outp vss sg13_hv_nmos w=3u l=0.5u
XDPP outp pe outp vdd sg13_hv_pmos w=6u l=0.5u
XDNN outn peb outn vss sg13_hv_nmos w=3u l=0.5u
XDNP outn pe outn vdd sg13_hv_pmos w=6u l=0.5u

.ends replica
