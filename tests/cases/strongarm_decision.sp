* strongarm decision time and kickback
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.param vdd_dig=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../ip/level_up.spice
.include ../../ip/strongarm.spice

* common mode and the 1 mV overdrive around the 200 mV reference
.param vcm=1.5
.param half_ref=0.1
.param over=0.001

* supplies
Vvdd vdd 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}

* strobe, 25 ns high once per 13 clock periods as in the search, through a kit buffer and a level_up
Vlogic logic 0 pulse(0 {vdd_dig} 20n 100p 100p 25n 325n)
Xbuf strobe_dig logic vdd_dig 0 sg13g2_buf_1
Xshift strobe_dig clk vdd vdd_dig 0 level_up

* Replica outputs on 2.1 pF per side. The bench switch stands in for the replica's
* precharge and opens 5 ns before each strobe, so the outputs float while deciding.
Vsigp sigp 0 pwl(0 {vcm+0.15} 50n {vcm+0.15} 50.1n {vcm+half_ref-over/2} 375n {vcm+half_ref-over/2}
+ 375.1n {vcm-0.15} 700n {vcm-0.15} 700.1n {vcm+half_ref+over/2} 1025n {vcm+half_ref+over/2}
+ 1025.1n {vcm+half_ref-over/2} 1350n {vcm+half_ref-over/2} 1350.1n {vcm+half_ref+over/2})
Vsign sign 0 pwl(0 {vcm-0.15} 50n {vcm-0.15} 50.1n {vcm-half_ref+over/2} 375n {vcm-half_ref+over/2}
+ 375.1n {vcm+0.15} 700n {vcm+0.15} 700.1n {vcm-half_ref-over/2} 1025n {vcm-half_ref-over/2}
+ 1025.1n {vcm-half_ref+over/2} 1350n {vcm-half_ref+over/2} 1350.1n {vcm-half_ref-over/2})
Xrsigp sigp sigp_r 0 rppd w=1u l=9u
Xrsign sign sign_r 0 rppd w=1u l=9u
Vhold hold 0 pulse(1 0 15n 100p 100p 32n 325n)
Sholdp sigp_r inp hold 0 bench_switch
Sholdn sign_r inn hold 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=10 roff=1e13
Xcrp inp 0 cap_cmim w=37.4u l=37.4u
Xcrn inn 0 cap_cmim w=37.4u l=37.4u

* reference taps behind the string's source impedance
Vrefp stringp 0 {vcm+half_ref}
Vrefn stringn 0 {vcm-half_ref}
Xrrefp stringp refp 0 rppd w=1u l=6u
Xrrefn stringn refn 0 rppd w=1u l=6u

* comparator and a logic gate as its load
Xcomp inp inn refp refn clk out vdd vdd_dig 0 strongarm
Xload load out vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4
save clk out inp inn refp refn
let vcm_list = vector(2)
let vcm_list[0] = 1.5
let vcm_list[1] = 2.0
let index = 0
repeat 2
  let vcm_now = vcm_list[index]
  alterparam vcm = $&vcm_now
  reset
  echo "running decisions at vcm = $&vcm_now"
  tran 20p 1700n
  let vh = 0.5*vecmax(v(clk))
  let vl = 0.5*vecmax(v(out))
  let vdiff = v(inp) - v(inn)

* clk to out for the four 1 mV decisions
  meas tran d_fall_a trig v(clk) val=vh rise=2 targ v(out) val=vl td=340n fall=1
  meas tran d_rise_a trig v(clk) val=vh rise=4 targ v(out) val=vl td=990n rise=1
  meas tran d_fall_b trig v(clk) val=vh rise=5 targ v(out) val=vl td=1315n fall=1
  meas tran d_rise_b trig v(clk) val=vh rise=6 targ v(out) val=vl td=1640n rise=1
  let delays = vector(4)
  let delays[0] = d_fall_a
  let delays[1] = d_rise_a
  let delays[2] = d_fall_b
  let delays[3] = d_rise_b
  let worst_ns = 1e9*vecmax(delays)

* decisions read in the following reset phase
  meas tran o1 find v(out) at=344n
  meas tran o2 find v(out) at=669n
  meas tran o3 find v(out) at=994n
  meas tran o4 find v(out) at=1319n
  meas tran o5 find v(out) at=1644n
  meas tran o6 find v(out) at=1690n
  let expect = vector(6)
  let expect[0] = 1
  let expect[1] = 0
  let expect[2] = 0
  let expect[3] = 1
  let expect[4] = 0
  let expect[5] = 1
  let got = vector(6)
  let got[0] = o1
  let got[1] = o2
  let got[2] = o3
  let got[3] = o4
  let got[4] = o5
  let got[5] = o6
  let wrong = 6*mean(abs((got gt vl) - expect))

* kickback on the +1 mV decision
  meas tran cm_before find v(inp) at=994.5n
  meas tran cm_min min v(inp) from=995n to=1005n
  meas tran cm_max max v(inp) from=995n to=1005n
  meas tran diff_before find vdiff at=994.5n
  meas tran diff_min min vdiff from=995n to=1020n
  meas tran diff_max max vdiff from=995n to=1020n
  meas tran ref_before find v(refp) at=994.5n
  meas tran ref_min min v(refp) from=995n to=1005n
  let kick_cm_mv = 1e3*(cm_min - cm_before)
  let kick_cm_up_mv = 1e3*(cm_max - cm_before)
  let kick_diff_mv = 1e3*max(abs(diff_min - diff_before), abs(diff_max - diff_before))
  let kick_ref_mv = 1e3*(ref_min - ref_before)

  let fa = 1e9*d_fall_a
  let ra = 1e9*d_rise_a
  let fb = 1e9*d_fall_b
  let rb = 1e9*d_rise_b
  let tag = 10*vcm_now
  echo "decision_fall_ns_vcm$&tag = $&fa"
  echo "decision_rise_ns_vcm$&tag = $&ra"
  echo "decision_fall2_ns_vcm$&tag = $&fb"
  echo "decision_rise2_ns_vcm$&tag = $&rb"
  echo "decision_worst_ns_vcm$&tag = $&worst_ns"
  echo "wrong_decisions_vcm$&tag = $&wrong"
  echo "kickback_cm_mv_vcm$&tag = $&kick_cm_mv"
  echo "kickback_cm_up_mv_vcm$&tag = $&kick_cm_up_mv"
  echo "kickback_diff_mv_vcm$&tag = $&kick_diff_mv"
  echo "kickback_ref_mv_vcm$&tag = $&kick_ref_mv"
  let index = index + 1
end
.endc
.end
