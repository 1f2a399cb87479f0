* molar-leapfrog analog top

.subckt molar_leapfrog inp inn outp outn vcm iref bias_on code0 code1 code2 code3 code4 code5 half pre integ strobe az
+ comp bias_ok vdd vdd_dig vss

* logic into the 3.3 V domain
XLEN bias_on en_hv vdd vdd_dig vss level_up
XL0 code0 c0 vdd vdd_dig vss level_up
XL1 code1 c1 vdd vdd_dig vss level_up
XL2 code2 c2 vdd vdd_dig vss level_up
XL3 code3 c3 vdd vdd_dig vss level_up
XL4 code4 c4 vdd vdd_dig vss level_up
XL5 code5 c5 vdd vdd_dig vss level_up
XLH half half_hv vdd vdd_dig vss level_up
XLP pre pre_hv vdd vdd_dig vss level_up
XLA az az_hv vdd vdd_dig vss level_up
* integ and strobe bound the integration window with their rising edges, so they pass identical shifters
XLI integ integ_hv vdd vdd_dig vss level_up
XLS strobe strobe_hv vdd vdd_dig vss level_up

* bias and tuning
XBIAS iref en_hv half_hv vbn vbp vbs vbx vbpr vbrn vcm vbnc vbpc vrp2 vrp1 vrm1 vrm2 iref_dac bias_ok vdd vdd_dig vss bias_gen
XDAC c0 c1 c2 c3 c4 c5 half_hv iref_dac vbn vdd vss tune_dac

* replica and comparator
XREP pre_hv integ_hv strobe_hv az_hv half_hv rep_p rep_n vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vrp1 vrm1 vrp2 vrm2 vdd vss replica
* The comparator's tails mirror the 20 uA iref master, so it is off with the
* bias. half rises with done and powers down the comparator, the replica's unit
* and the V_R string once the search has ended; it falls when cal_sar is reset.
XCMP rep_p rep_n vrp2 vrm2 strobe_hv az_hv half_hv iref comp vdd vdd_dig vss strongarm
CWCOMP comp vss 5f   ; estimated wire to cal_sar

* filter
XCORE inp inn outp outn vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd vss filter_core

.ends molar_leapfrog
