* level_up delay and idle current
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

* supplies
Vvdd vdd 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}
Vdrv vdrv 0 {vdd_dig}

* logic edges through kit buffers on their own supply
Vlogic logic 0 pulse(0 {vdd_dig} 5n 100p 100p 40n 80n)
Xbufa ina logic vdrv 0 sg13g2_buf_1
Xbufb inb logic vdrv 0 sg13g2_buf_1

* integ and strobe shifters
Xinteg ina outa vdd vdd_dig 0 level_up
Xstrobe inb outb vdd vdd_dig 0 level_up

* 100 fF of next-stage load on each output
Xcapa outa 0 cap_cmim w=8u l=8u
Xcapb outb 0 cap_cmim w=8u l=8u
Xnexta nexta outa 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
Xnextpa nexta outa vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
Xnextb nextb outb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
Xnextpb nextb outb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

.control
set num_threads=1
option method=gear reltol=1e-4
save ina outa outb vdd_dig vdd i(Vvdd) i(Vdig)
tran 5p 170n

* read supplies
let vh = 0.5*v(vdd)[0]
let vl = 0.5*v(vdd_dig)[0]
echo "measuring delays at vdd = $&v(vdd)[0] and vdd_dig = $&v(vdd_dig)[0]"

* delays of the second cycle, input at the buffer output
meas tran rise_a trig v(ina) val=vl rise=2 targ v(outa) val=vh rise=2
meas tran fall_a trig v(ina) val=vl fall=2 targ v(outa) val=vh fall=2
meas tran rise_b trig v(ina) val=vl rise=2 targ v(outb) val=vh rise=2
meas tran tr_a trig v(outa) val=0.1*v(vdd)[0] rise=2 targ v(outa) val=0.9*v(vdd)[0] rise=2

* idle current in the last 10 ns of each settled half cycle
meas tran ivdd_high avg i(Vvdd) from=120n to=125n
meas tran ivdd_low avg i(Vvdd) from=160n to=165n
meas tran idig_high avg i(Vdig) from=120n to=125n
meas tran idig_low avg i(Vdig) from=160n to=165n
meas tran out_high min v(outa) from=110n to=125n
meas tran out_low max v(outa) from=150n to=165n

let rise_ps = rise_a*1e12
let fall_ps = fall_a*1e12
let mismatch_ps = (rise_b - rise_a)*1e12
let rise_time_ps = tr_a*1e12
let idle_high_na = -ivdd_high*1e9/2
let idle_low_na = -ivdd_low*1e9/2
let idle_dig_high_na = -idig_high*1e9/2
let idle_dig_low_na = -idig_low*1e9/2
let swing_high_v = out_high
let swing_low_v = out_low
echo "rise_delay_ps = $&rise_ps"
echo "fall_delay_ps = $&fall_ps"
echo "rise_time_ps = $&rise_time_ps"
echo "pair_rise_difference_ps = $&mismatch_ps"
echo "idle_vdd_high_na = $&idle_high_na"
echo "idle_vdd_low_na = $&idle_low_na"
echo "idle_vdd_dig_high_na = $&idle_dig_high_na"
echo "idle_vdd_dig_low_na = $&idle_dig_low_na"
echo "out_high_v = $&swing_high_v"
echo "out_low_v = $&swing_low_v"
.endc
.end
