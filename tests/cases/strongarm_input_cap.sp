* strongarm input capacitance in reset and after a decision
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

* strobe held at a static level through a kit buffer and a level_up
Vlogic logic 0 0
Xbuf strobe_dig logic vdd_dig 0 sg13g2_buf_1
Xshift strobe_dig clk vdd vdd_dig 0 level_up

* ports driven directly, the probed one carries the AC source
Vinp inp 0 1.85 ac 1
Vinn inn 0 1.65
Vrefp refp 0 1.85
Vrefn refn 0 1.65

Xcomp inp inn refp refn clk out vdd vdd_dig 0 strongarm
Xload load out vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
set vcm_list = ( 1.5 2.0 )
set diff_list = ( -0.3 0 0.3 )
let cmin = 1e6
let cmax = 0

* reset phase: every common mode and differential
foreach vcm $vcm_list
  foreach diff $diff_list
    let sp = $vcm + 0.5*$diff
    let sn = $vcm - 0.5*$diff
    alter vinp dc = $&sp
    alter vinn dc = $&sn
    ac lin 1 1meg 1meg
    let cap = -imag(i(vinp))/(2*pi*1e6)
    let cap_ff = 1e15*cap
    echo "reset phase vcm $vcm differential $diff: inp $&cap_ff fF"
    if cap_ff < cmin
      let cmin = cap_ff
    end
    if cap_ff > cmax
      let cmax = cap_ff
    end
    destroy all
  end
end
echo "input_cap_reset_min_ff = $&cmin"
echo "input_cap_reset_max_ff = $&cmax"

* reference port behind its isolation resistor
alter vinp ac = 0
alter vrefp ac = 1
ac lin 1 10k 10k
let cref = 1e15*(-imag(i(vrefp))/(2*pi*1e4))
echo "ref_port_cap_ff = $&cref"
destroy all

* after a decision, strobe held high
alter vrefp ac = 0
alter vinp ac = 1
alter vinp dc = 1.85
alter vinn dc = 1.65
op
let supply = v(vdd_dig)
set logic_high = "$&supply"
destroy all
alter vlogic dc = $logic_high
ac lin 1 1meg 1meg
let cap_high = 1e15*(-imag(i(vinp))/(2*pi*1e6))
echo "input_cap_decided_ff = $&cap_high"
.endc
.end
