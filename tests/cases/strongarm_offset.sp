* strongarm input-referred offset from fixed-seed mismatch draws
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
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
set half_ref = 0.1
set scm = 1.75
set samples = 16
let offsets = vector($samples)
let outside = 0

let sample = 0
repeat $samples

* draw the devices again from a fixed seed
  let seed = sample + 1
  setseed $&seed
  mc_source
  save out vdd_dig
  set lo = -0.012
  set hi = 0.012

* bisect the overdrive, 12 steps of a 24 mV window
  repeat 12
    let mid = 0.5*($lo + $hi)
    let sp = $scm + $half_ref + 0.5*mid
    let sn = $scm - $half_ref - 0.5*mid
    alter vsigp dc = $&sp
    alter vsign dc = $&sn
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
  let offset = 500*($lo + $hi)
  let offsets[sample] = offset
  echo "sample $&seed offset $&offset mV"
  if abs(offset) > 11.5
    echo "sample $&seed offset outside the search window"
    let outside = outside + 1
  end
  let sample = sample + 1
end

* statistics of the draws
let average = mean(offsets)
let sigma = sqrt(mean((offsets - average)^2)*$samples/($samples - 1))
let worst = vecmax(abs(offsets))
echo "offset_mean_mv = $&average"
echo "offset_sigma_mv = $&sigma"
echo "offset_worst_mv = $&worst"
echo "samples_outside_window = $&outside"
.endc
.end
