* leap-frog filter core

.subckt filter_core inp inn outp outn vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss cr=1.5p delta=0.0873

* node capacitance
* Every node's total per side is 1.0186*tau_k*C_R*(1-delta); the cmim is that
* total less the estimated unit and wire parasitics. delta folds in the output
* node's delay alone: its pole, 6 g/C_out with the 1 pF ADC load and the
* estimates below, sits near 3.5 fc. python3 -m leapfrog.delta computes it
* from this file, and it is renewed after extraction.
.param kc = '1.0186*cr*(1-delta)'
.param cunit_out = 22.6f cunit_in = 17.7f
.param cp1 = '3*cunit_out+2*cunit_in+cw1' cw1 = 15f
.param cp2 = '2*cunit_out+2*cunit_in+cw2' cw2 = 13f
.param cp3 = '2*cunit_out+2*cunit_in+cw3' cw3 = 13f
.param cp4 = '2*cunit_out+2*cunit_in+cw4' cw4 = 13f
.param cp5 = '2*cunit_out+4*cunit_in+cw5' cw5 = 17f
.param cp6 = '2*cunit_out+2*cunit_in+cw6' cw6 = 13f
.param cp7 = '1*cunit_out+6*cunit_in+cw7' cw7 = 19f
.param cwo = 31f
.param cmim1 = 'kc*0.19106-cp1' cmim2 = 'kc*0.47905-cp2' cmim3 = 'kc*0.64409-cp3'
.param cmim4 = 'kc*0.74214-cp4' cmim5 = 'kc*0.84224-cp5' cmim6 = 'kc*1.00706-cp6'
.param cmim7 = 'kc*1.49877-cp7'

* square cmim side in um for a given capacitance, 1.5 fF/um2 and 40 aF/um edge
.func side(c) '(-0.16e-15+sqrt(0.0256e-30+6e-15*c))/3e-15*1e-6'

* node 1: input, loss, feedback from node 2
XU1I inp inn n1p n1n cm1 cm1 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU1L n1n n1p n1p n1n cm1 cm1 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU1F n2n n2p n1p n1n cm1 cm1 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit

* nodes 2 to 6: previous node in, next node back
XU2F n1p n1n n2p n2n cm2 cm2 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU2B n3n n3p n2p n2n cm2 cm2 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU3F n2p n2n n3p n3n cm3 cm3 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU3B n4n n4p n3p n3n cm3 cm3 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU4F n3p n3n n4p n4n cm4 cm4 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU4B n5n n5p n4p n4n cm4 cm4 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU5F n4p n4n n5p n5n cm5 cm5 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU5B n6n n6p n5p n5n cm5 cm5 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU6F n5p n5n n6p n6n cm6 cm6 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XU6B n7n n7p n6p n6n cm6 cm6 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit

* node 7
XU7F n6p n6n n7p n7n cm7 cm7 vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit

* output summer, +2 V5 and -5 V7 into three unit loads
* The summer inverts, so its positive current goes to outn and the DC gain is +1.
XO5A n5p n5n outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XO5B n5p n5n outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XO7A n7n n7p outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XO7B n7n n7p outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XO7C n7n n7p outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XO7D n7n n7p outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XO7E n7n n7p outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XOLA outp outn outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XOLB outp outn outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit
XOLC outp outn outn outp cmo cmo vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss ota_unit

* node capacitors, one per side
XC1P n1p vss cap_cmim w={side(cmim1)} l={side(cmim1)}
XC1N n1n vss cap_cmim w={side(cmim1)} l={side(cmim1)}
XC2P n2p vss cap_cmim w={side(cmim2)} l={side(cmim2)}
XC2N n2n vss cap_cmim w={side(cmim2)} l={side(cmim2)}
XC3P n3p vss cap_cmim w={side(cmim3)} l={side(cmim3)}
XC3N n3n vss cap_cmim w={side(cmim3)} l={side(cmim3)}
XC4P n4p vss cap_cmim w={side(cmim4)} l={side(cmim4)}
XC4N n4n vss cap_cmim w={side(cmim4)} l={side(cmim4)}
XC5P n5p vss cap_cmim w={side(cmim5)} l={side(cmim5)}
XC5N n5n vss cap_cmim w={side(cmim5)} l={side(cmim5)}
XC6P n6p vss cap_cmim w={side(cmim6)} l={side(cmim6)}
XC6N n6n vss cap_cmim w={side(cmim6)} l={side(cmim6)}
XC7P n7p vss cap_cmim w={side(cmim7)} l={side(cmim7)}
XC7N n7n vss cap_cmim w={side(cmim7)} l={side(cmim7)}

* estimated wire loads
CW1P n1p vss {cw1}
CW1N n1n vss {cw1}
CW2P n2p vss {cw2}
CW2N n2n vss {cw2}
CW3P n3p vss {cw3}
CW3N n3n vss {cw3}
CW4P n4p vss {cw4}
CW4N n4n vss {cw4}
CW5P n5p vss {cw5}
CW5N n5n vss {cw5}
CW6P n6p vss {cw6}
CW6N n6n vss {cw6}
CW7P n7p vss {cw7}
CW7N n7n vss {cw7}
CWON outn vss {cwo}
CWOP outp vss {cwo}

.ends filter_core
