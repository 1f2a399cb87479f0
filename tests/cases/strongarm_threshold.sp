* strongarm threshold against common mode and source imbalance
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

* supplies
Vvdd vdd 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}

* one strobe at 1 ns through a kit buffer and a level_up
Vlogic logic 0 pulse(0 {vdd_dig} 1n 100p 100p 50n 100n)
Xbuf strobe_dig logic vdd_dig 0 sg13g2_buf_1
Xshift strobe_dig clk vdd vdd_dig 0 level_up

* Replica outputs float on 2.1 pF during a decision. Each run starts from an operating
* point, so 1 MOhm (the order of the unit's output resistance) settles them exactly.
Vsigp sigp 0 1.85
Vsign sign 0 1.65
Rsigp sigp inp 1Meg
Rsign sign inn 1Meg
Xcrp inp 0 cap_cmim w=37.4u l=37.4u
Xcrn inn 0 cap_cmim w=37.4u l=37.4u

* reference taps behind the string's source impedance
Vrefp stringp 0 1.85
Vrefn stringn 0 1.65
Xrrefp stringp refp 0 rppd w=1u l=6u
Xrrefn stringn refn 0 rppd w=1u l=6u

* comparator and a logic gate as its load
Xcomp inp inn refp refn clk out vdd vdd_dig 0 strongarm
Xload load out vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4
save out vdd_dig

* cases: signal common mode, reference common mode
set sig_cm = ( 1.5 1.75 2.0 1.8 )
set ref_cm = ( 1.5 1.75 2.0 1.75 )
set half_ref = 0.1

let case = 1
repeat 4
  set scm = $sig_cm[$&case]
  set rcm = $ref_cm[$&case]
  echo "searching the threshold at signal common mode $scm V, reference $rcm V"
  set lo = -0.02
  set hi = 0.02

* bisect the overdrive, 14 steps of a 40 mV window
  repeat 14
    let mid = 0.5*($lo + $hi)
    let sp = $scm + $half_ref + 0.5*mid
    let sn = $scm - $half_ref - 0.5*mid
    let rp = $rcm + $half_ref
    let rn = $rcm - $half_ref
    alter vsigp dc = $&sp
    alter vsign dc = $&sn
    alter vrefp dc = $&rp
    alter vrefn dc = $&rn
    set mid_now = "$&mid"
    tran 10p 6n
    meas tran level find v(out) at=5.5n
    meas tran supply find v(vdd_dig) at=5.5n
    if level > 0.5*supply
      set hi = $mid_now
    else
      set lo = $mid_now
    end
    destroy all
  end
  let threshold = 500*($lo + $hi)
  set th$&case = "$&threshold"
  let case = case + 1
end

echo "threshold_mv_vcm15 = $th1"
echo "threshold_mv_vcm175 = $th2"
echo "threshold_mv_vcm20 = $th3"
let shift = ($th4 - $th2)/5
echo "threshold_shift_mv_per_10mv_cm_difference = $&shift"
.endc
.end
