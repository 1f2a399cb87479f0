comparator on the replica's own node: trip point, kick and offset
.include ../ip/replica.spice

* The latch's firing stopped a trial with 'timestep too small' at the default reltol.
.option reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}

* code bits, set by the search below
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=1

* logic pins of one search trial, each from a kit buffer on vdd_dig
* Integration opens at 250 ns, strobe closes it at 275 ns, and the decision
* is read at 320 ns, as in the search.
V_bias_on s_bias_on 0 {vdd_dig}
V_half s_half 0 0
V_pre s_pre 0 pwl(0 0 1n 0 1.5n {vdd_dig} 250n {vdd_dig} 250.5n 0)
V_integ s_integ 0 pwl(0 0 250n 0 250.5n {vdd_dig} 300n {vdd_dig} 300.5n 0)
V_strobe s_strobe 0 pwl(0 0 275n 0 275.5n {vdd_dig} 300n {vdd_dig} 300.5n 0)
V_az s_az 0 pwl(0 {vdd_dig} 150n {vdd_dig} 150.5n 0)
V_code0 s_code0 0 {vdd_dig*c0}
V_code1 s_code1 0 {vdd_dig*c1}
V_code2 s_code2 0 {vdd_dig*c2}
V_code3 s_code3 0 {vdd_dig*c3}
V_code4 s_code4 0 {vdd_dig*c4}
V_code5 s_code5 0 {vdd_dig*c5}
XB_bias_on l_bias_on s_bias_on vdd_dig 0 sg13g2_buf_1
XB_half l_half s_half vdd_dig 0 sg13g2_buf_1
XB_pre l_pre s_pre vdd_dig 0 sg13g2_buf_1
XB_integ l_integ s_integ vdd_dig 0 sg13g2_buf_1
XB_strobe l_strobe s_strobe vdd_dig 0 sg13g2_buf_1
XB_az l_az s_az vdd_dig 0 sg13g2_buf_1
XB_code0 l_code0 s_code0 vdd_dig 0 sg13g2_buf_1
XB_code1 l_code1 s_code1 vdd_dig 0 sg13g2_buf_1
XB_code2 l_code2 s_code2 vdd_dig 0 sg13g2_buf_1
XB_code3 l_code3 s_code3 vdd_dig 0 sg13g2_buf_1
XB_code4 l_code4 s_code4 vdd_dig 0 sg13g2_buf_1
XB_code5 l_code5 s_code5 vdd_dig 0 sg13g2_buf_1

* calibration path of the top: shifters, bias, DAC, replica and comparator
XLEN l_bias_on en_hv vdd vdd_dig 0 level_up
XL0 l_code0 c0 vdd vdd_dig 0 level_up
XL1 l_code1 c1 vdd vdd_dig 0 level_up
XL2 l_code2 c2 vdd vdd_dig 0 level_up
XL3 l_code3 c3 vdd vdd_dig 0 level_up
XL4 l_code4 c4 vdd vdd_dig 0 level_up
XL5 l_code5 c5 vdd vdd_dig 0 level_up
XLH l_half half_hv vdd vdd_dig 0 level_up
XLP l_pre pre_hv vdd vdd_dig 0 level_up
XLA l_az az_hv vdd vdd_dig 0 level_up
XLI l_integ integ_hv vdd vdd_dig 0 level_up
XLS l_strobe strobe_hv vdd vdd_dig 0 level_up
XBIAS iref en_hv half_hv vbn vbp vbs vbx vbpr vbrn vcm vbnc vbpc vrp2 vrp1 vrm1 vrm2 iref_dac bias_ok vdd vdd_dig 0 bias_gen
XDAC c0 c1 c2 c3 c4 c5 half_hv iref_dac vbn vdd 0 tune_dac
XREP pre_hv integ_hv strobe_hv az_hv half_hv rep_p rep_n vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vrp1 vrm1 vrp2 vrm2 vdd 0 replica
XCMP rep_p rep_n vrp2 vrm2 strobe_hv az_hv half_hv iref comp vdd vdd_dig 0 strongarm
XLOAD comp_load comp vdd_dig 0 sg13g2_buf_1
CWCOMP comp 0 5f
Iref vdd iref 20u
Ivcm vcm 0 10u

* A trial's operating point was lost under mismatch with the SR latch at its
* balance point; a defined latch state and the replica outputs near
* mid-supply bring it back.
.nodeset v(xcmp.q1)=0 v(xcmp.qb)={vdd} v(xcmp.xp)={vdd} v(xcmp.xq)={vdd} v(rep_p)={vdd/2} v(rep_n)={vdd/2}

* Bench current into the replica outputs, from the window's start to the
* decision. It moves the replica's final voltage in steps finer than a code.
.param ik=0
Ik rep_n rep_p pwl(0 0 250n 0 250.5n {ik} 310n {ik} 310.5n 0)

.control
set num_threads=1
save rep_p rep_n vrp2 vrm2 comp strobe_hv xcmp.clk

* search for the code, MSB first, as cal_sar does
* The state is made before any analysis, in the const plot, so every analysis sees it.
let code = 0
let trial = 32
let test = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let low = 0
let high = 0
let middle = 0
let below = 0
let above = 0
let vbelow = 1
let vabove = -1
let steps = 0
let step = 0
while const.trial >= 1
  let const.test = const.code + const.trial
  let const.b0 = floor(const.test/1) - 2*floor(const.test/2)
  set bit0 = "$&const.b0"
  alterparam c0 = $bit0
  let const.b1 = floor(const.test/2) - 2*floor(const.test/4)
  set bit1 = "$&const.b1"
  alterparam c1 = $bit1
  let const.b2 = floor(const.test/4) - 2*floor(const.test/8)
  set bit2 = "$&const.b2"
  alterparam c2 = $bit2
  let const.b3 = floor(const.test/8) - 2*floor(const.test/16)
  set bit3 = "$&const.b3"
  alterparam c3 = $bit3
  let const.b4 = floor(const.test/16) - 2*floor(const.test/32)
  set bit4 = "$&const.b4"
  alterparam c4 = $bit4
  let const.b5 = floor(const.test/32) - 2*floor(const.test/64)
  set bit5 = "$&const.b5"
  alterparam c5 = $bit5
  reset
  tran 0.2n 325n 0 0.5n
  let vrep = v(rep_p) - v(rep_n)
  let vref = v(vrp2) - v(vrm2)
  let vdiff = vrep - vref
  meas tran fire when v(xcmp.clk)=1.5 rise=1
  meas tran atfire find vdiff at=$&fire
  meas tran decision find v(comp) at=320n
  echo "trial $&const.test replica less taps $&atfire decision $&decision"
  if decision < 0.5
    let const.code = const.test
    let const.vbelow = atfire
  else
    let const.vabove = atfire
  end
  let const.trial = floor(const.trial/2)
  destroy all
end
echo "search ended on code $&const.code"

* bisect the bench current until the decision flips
* Each step reads the replica against the taps when the latch clock rises.
* The search's last trials at the code (below) and at the next code (above)
* already bracket the trip, one code step wide. The bench current then only
* has to span that step at the code, about 47 mV a uA at tt, so six steps
* over 1.2 steps' worth at 40 mV a uA leave a bracket near 0.2 mV. At code 0
* or 63 one side is missing, and ten steps over +-1.5 uA are run instead.
let const.b0 = floor(const.code/1) - 2*floor(const.code/2)
set bit0 = "$&const.b0"
alterparam c0 = $bit0
let const.b1 = floor(const.code/2) - 2*floor(const.code/4)
set bit1 = "$&const.b1"
alterparam c1 = $bit1
let const.b2 = floor(const.code/4) - 2*floor(const.code/8)
set bit2 = "$&const.b2"
alterparam c2 = $bit2
let const.b3 = floor(const.code/8) - 2*floor(const.code/16)
set bit3 = "$&const.b3"
alterparam c3 = $bit3
let const.b4 = floor(const.code/16) - 2*floor(const.code/32)
set bit4 = "$&const.b4"
alterparam c4 = $bit4
let const.b5 = floor(const.code/32) - 2*floor(const.code/64)
set bit5 = "$&const.b5"
alterparam c5 = $bit5
let const.low = -1.5e-6
let const.high = 1.5e-6
let const.middle = 0
let const.below = -1
let const.above = 1
let const.steps = 10
if const.vbelow < 0.5
  if const.vabove > -0.5
    let const.low = 0
    let const.high = 1.2*(const.vabove - const.vbelow)/40e3
    let const.below = const.vbelow
    let const.above = const.vabove
    let const.steps = 6
  end
end
let const.step = 0
while const.step < const.steps
  let const.middle = (const.low + const.high)/2
  set current = "$&const.middle"
  alterparam ik = $current
  reset
  tran 0.2n 325n 0 0.5n
  let vrep = v(rep_p) - v(rep_n)
  let vref = v(vrp2) - v(vrm2)
  let vdiff = vrep - vref
  meas tran fire when v(xcmp.clk)=1.5 rise=1
  meas tran closed when v(strobe_hv)=1.5 rise=1
  meas tran decided find v(comp) at=320n
  meas tran atfire find vdiff at=$&fire
  echo "step $&const.step current $&const.middle replica less taps $&atfire decision $&decided"
  if decided > 0.5
    let const.high = const.middle
    let const.above = atfire
  else
    let const.low = const.middle
    let const.below = atfire
  end
  let const.step = const.step + 1
  if const.step < const.steps
    destroy all
  end
end

* kick: the replica's largest move from its hold in the 10 ns after the latch fires
let hold = fire - 2n
meas tran vhold find vrep at=$&hold
meas tran vfire find vrep at=$&fire
let slope = (vfire - vhold)/2n
let drift = vrep - vfire - slope*(time - fire)
let moved = abs(drift)
let kickend = fire + 10n
meas tran kickmax max moved from=$&fire to=$&kickend

if const.above > 0.5
  echo "the decision never rose over the bench current's range"
end
if const.below < -0.5
  echo "the decision never fell over the bench current's range"
end
let trip = 1000*(const.above + const.below)/2
let bracket = 1000*(const.above - const.below)
let kick = 1000*kickmax
let delay = 1e9*(fire - closed)
echo "code = $&const.code"
echo "trip_mv = $&trip"
echo "bracket_mv = $&bracket"
echo "kick_mv = $&kick"
echo "latch_delay_ns = $&delay"
.endc
.end
