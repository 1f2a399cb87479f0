cal_sar through d_cosim, smoke test

* Logic model
* d_cosim opens the library at the first analysis, relative to the working folder,
* so the control section changes to $ROOT before tran.
.model sar d_cosim simulation="build/cosim/cal_sar_cosim.so" delay=0.2n

* Stimulus at vdd_dig
.param vdd_dig=1.2
vclk clk 0 pulse(0 {vdd_dig} 0 0.5n 0.5n 12n 25n)
vbias bias_ok 0 pulse(0 {vdd_dig} 40n 0.5n 0.5n 1 2)
ven en 0 pulse(0 {vdd_dig} 115n 0.5n 0.5n 1 2)

* Target between codes 45 and 46
vtarget target 0 {vdd_dig*45.5/64}

* Bridge into the logic
.model sample adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=0.1n fall_delay=0.1n
.model decide adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n
ain [clk en bias_ok] [dclk den dbias_ok] sample
acomp [%vd(sum target)] [dcomp] decide

* Ports are listed from the vector MSB down
asar [dcomp dbias_ok den dclk]
+ [daz dcal_err ddone dbias_on dstrobe dinteg dpre dhalf dc5 dc4 dc3 dc2 dc1 dc0] sar

* Bridge out at vdd_dig
.model drive dac_bridge out_low=0 out_high={vdd_dig} t_rise=0.5n t_fall=0.5n
aout [daz dcal_err ddone dbias_on dstrobe dinteg dpre dhalf dc5 dc4 dc3 dc2 dc1 dc0]
+ [az cal_err done bias_on strobe integ pre half c5 c4 c3 c2 c1 c0] drive

* Binary-weighted replica of the code, v(sum) = vdd_dig*code/64
r5 c5 sum 2k
r4 c4 sum 4k
r3 c3 sum 8k
r2 c2 sum 16k
r1 c1 sum 32k
r0 c0 sum 64k
rload sum 0 64k

.control
set num_threads=1
cd $ROOT
tran 0.1n 4.4u

* Report the result, with thresholds at vdd_dig/2
meas tran done_time when v(done)=0.6 rise=1
meas tran bias_time when v(bias_on)=0.6 rise=1
meas tran v5 find v(c5) at=4.35u
meas tran v4 find v(c4) at=4.35u
meas tran v3 find v(c3) at=4.35u
meas tran v2 find v(c2) at=4.35u
meas tran v1 find v(c1) at=4.35u
meas tran v0 find v(c0) at=4.35u
meas tran verr find v(cal_err) at=4.35u
meas tran vhalf find v(half) at=4.35u
let code = 32*(v5 gt 0.6) + 16*(v4 gt 0.6) + 8*(v3 gt 0.6) + 4*(v2 gt 0.6) + 2*(v1 gt 0.6) + (v0 gt 0.6)
let error = verr gt 0.6
let halfcell = vhalf gt 0.6
let done_ns = done_time*1e9
let bias_ns = bias_time*1e9
echo "code = $&code"
echo "cal_err = $&error"
echo "half = $&halfcell"
echo "done_ns = $&done_ns"
echo "bias_on_ns = $&bias_ns"
.endc
.end
