* bias_gen testbench loads

* tune_dac stand-in and reference input
Iref vdd iref {iref}
XMREF iref_dac iref_dac vdd vdd sg13_hv_pmos w=10u l=2u ng=5
Ii1 vdd vbn {i1}
XMVBN vbn vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16

* unit inputs and outputs held at vcm
Ecm cmx 0 vcm 0 1

* 25 units, each with its own cmo and cmi joined as in the filter
.subckt unit_load cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd
XU cmx cmx cmx cmx cm cm vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd 0 ota_unit
.ends unit_load
XL1 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL2 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL3 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL4 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL5 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL6 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL7 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL8 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL9 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL10 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL11 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL12 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL13 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL14 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL15 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL16 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL17 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL18 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL19 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL20 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL21 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL22 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL23 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL24 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
XL25 cmx vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd unit_load
