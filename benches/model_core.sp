model_core: the core's decision time against overdrive, for the model's comparison
* Not run alone: scripts/model_bench.py puts signoff's header and cells (the drawn leaves
* extracted where they have a layout key) in front of it. The whole macro as transistors with
* the trim pins held at 32 and CAL low (no calibration: the overdrive counts from the core's own
* threshold); benches/ars_model_logic.sv in d_cosim finds the threshold of a 0 -> 1 decision
* after a 0 (its last input plus half a step, 31 uV steps over +/-4 mV), then drives it + 0.1,
* 0.3, 1, 3 and 10 mV at mid common mode, each after a cycle at -8 mV: the comparator remembers
* its last decision, so every decision here follows a 0.
* core_tdec_ps_p{0p1,0p3,1,3,10}: LCLK falling (VDD/2) to the latch's VALID rising (VDD/2), the
* same two nodes as the latch bench's tdec; sign_errors counts an overdrive cycle whose OUT is
* not 1 or a cycle before it whose OUT is not 0.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground, as in the other whole-macro benches (operating point)
.options rshunt=1e9
.param vcm_mid = {(0.6 + vdd)/2}
.csparam vh = {vdd/2}
VDD  vdd 0 {vdd}
VSH  vshift 0 {vshift}
IBIAS vdd ibias 5u
* clock pin driven by a sg13g2_buf_4, as in the other whole-macro benches
VCLK clk_s 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
XBCK clk clk_s vdd 0 sg13g2_buf_4
VRST rst_n 0 pwl(0 0 12n 0 12.05n {vdd})
* the search's input DAC (+/-4 mV, 0 V at code 512); once `after` is high the held code plus
* half a step (4 codes: the threshold) + the overdrive of index odi; -8 mV while rstin is high
BDAC vdac 0 v = 4m*((v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16
+ + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0))/{vdd} - 512)/512
BODI odi 0 v = (4*v(o2) + 2*v(o1) + v(o0))/{vdd}
BOD  od 0 v = 0.1m*(v(odi) < 0.5) + 0.3m*(v(odi) > 0.5)*(v(odi) < 1.5) + 1m*(v(odi) > 1.5)*(v(odi) < 2.5)
+ + 3m*(v(odi) > 2.5)*(v(odi) < 3.5) + 10m*(v(odi) > 3.5)*(v(odi) < 4.5)
BIN  vin 0 v = (v(rsti) > {vdd/2}) ? -8m : v(vdac) + v(after_a)/{vdd}*(4m/256 + v(od))
BP   inp_s 0 v = {vcm_mid} + 0.5*v(vin)
BN   inn_s 0 v = {vcm_mid} - 0.5*v(vin)
RSP  inp_s inp 1k
RSN  inn_s inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
VT5  t5 0 {vdd}
VT4  t4 0 0
VT3  t3 0 0
VT2  t2 0 0
VT1  t1 0 0
VT0  t0 0 0
VCAL cal 0 0
XTOP vdd 0 vshift ibias inp inn clk cal t0 t1 t2 t3 t4 t5 out outb valid ars_top
XLO  out_l out vdd 0 sg13g2_buf_1
XLB  outb_l outb vdd 0 sg13g2_buf_1
XLV  valid_l valid vdd 0 sg13g2_buf_1
AADC [clk rst_n out] [clk_d rst_d dec_d] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ALOG [clk_d rst_d dec_d] [rstin_d after_d o2_d o1_d o0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ars_model_logic.vvp"]
ADAC [rstin_d after_d o2_d o1_d o0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [rsti after_a o2 o1 o0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.save v(out) v(after_a) v(vdac) v(vin) v(rsti) v(xtop.lclk) v(xtop.validi)
.control
* reltol 1e-3 and a 20 ps step limit, as the tcq bench (its decision times agreed with reltol
* 1e-4 and 5 ps within 7 ps)
option reltol=1e-3
tran 20p 152n
meas tran af find v(after_a) at=110n
meas tran vx find v(vdac) at=110n
let vth_mv = (vx + 4m/256)*1e3
let bad = (af lt vh) + (abs(vth_mv) gt 0.98*4)
if bad gt 0
  echo "ERROR: the threshold search did not end inside its +/-4 mV window"
end
echo "core_threshold_mv = $&vth_mv"
set nm = ( p0p1 p0p3 p1 p3 p10 )
let wrong = 0
let miss = 0
let j = 0
while j lt 5
  let c = 19 + 2*j
  let tf = 11n + 5n*c + 2.4n
  let tl = 0
  let tv = 0
  meas tran tl when v(xtop.lclk)=$&vh fall=1 td=$&tf
  meas tran tv when v(xtop.validi)=$&vh rise=1 td=$&tl
  let tout = 11n + 5n*(c + 1) - 0.1n
  meas tran vo find v(out) at=$&tout
  let tpre = tout - 5n
  meas tran vp find v(out) at=$&tpre
  let wrong = wrong + (vo lt vh) + (vp gt vh)
  let miss = miss + (tl eq 0) + (tv eq 0)
  let d = (tv - tl)*1e12
  let jj = j + 1
  echo "core_tdec_ps_$nm[$&jj] = $&d"
  let j = j + 1
end
if miss gt 0
  echo "ERROR: an LCLK or VALID edge of the overdrive cycles was not found"
end
echo "sign_errors = $&wrong"
.endc
.end
