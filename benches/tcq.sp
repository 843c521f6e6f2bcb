tcq: CLK pin fall to OUT at 1 mV overdrive, both signs, after calibration
* The whole macro as transistors (ars_top) with benches/ars_tcq_logic.sv in d_cosim: ars_cal,
* then a search of the trimmed comparator's threshold (its last input plus half a step), then
* the bench drives the threshold +/-1 mV at mid common mode, the sign alternating each cycle, so
* OUT toggles at every decision. tcq_ns is the largest delay from the CLK pin crossing VDD/2
* falling to OUT crossing VDD/2, over ten decisions (five of each sign, cycles 42 to 51); a
* decision that does not toggle OUT reads as more than 5 ns. (d_cosim's Icarus image runs once a
* process, so the threshold and the overdrive share one transient.)
* Paths of the decision that sets tcq_ns (they add up to it): clk_to_trk_ps CLK pin to TRK falling
* (VDD/2); trk_to_bst_ps to TRKB_BST rising through half its swing (from its level at the CLK
* edge to VDD); bst_to_lclk_ps to LCLK falling (VDD/2); lclk_to_oab_ps to |OA - OB| = VDD/2 in
* the latch; oab_to_out_ps from there to the OUT pin (VDD/2).
* The row wants the extracted core; until the core is drawn this is the schematic.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground: the operating point of the whole macro (floating plates,
* SR latch) failed to converge at ss -40 C without it; it leaks 1 nA/V, nothing against the
* bias currents and a 1 ms time constant on the 0.6 pF gate nodes
.options rshunt=1e9
.param vcm_mid = {(0.6 + vdd)/2}
.csparam vh = {vdd/2}
VDD  vdd 0 {vdd}
VSH  vshift 0 {vshift}
IBIAS vdd ibias 5u
* clock pin driven by a sg13g2_buf_4 (tcq counts from the pin, the buffer's output)
VCLK clk_s 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
XBCK clk clk_s vdd 0 sg13g2_buf_4
VRST rst_n 0 pwl(0 0 12n 0 12.05n {vdd})
* the search's input DAC (+/-16 mV, 0 V at code 512); once `after` is high the held code plus
* half a step (the threshold) +/-1 mV
BDAC vdac 0 v = 16m*((v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16
+ + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0))/{vdd} - 512)/512
BIN  vin 0 v = v(vdac) + v(after_a)/{vdd}*(16m/1024 + 1m*(2*v(sgn_a)/{vdd} - 1))
BP   inp_s 0 v = {vcm_mid} + 0.5*v(vin)
BN   inn_s 0 v = {vcm_mid} - 0.5*v(vin)
RSP  inp_s inp 1k
RSN  inn_s inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
XTOP vdd 0 vshift ibias inp inn clk cal_a t0_a t1_a t2_a t3_a t4_a t5_a out outb valid ars_top
XLO  out_l out vdd 0 sg13g2_buf_1
XLB  outb_l outb vdd 0 sg13g2_buf_1
XLV  valid_l valid vdd 0 sg13g2_buf_1
AADC [clk rst_n out] [clk_d rst_d dec_d] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ALOG [clk_d rst_d dec_d] [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d after_d sgn_d
+ c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ars_tcq_logic.vvp"]
ADAC [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d after_d sgn_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [cal_a t5_a t4_a t3_a t2_a t1_a t0_a done_a after_a sgn_a c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.save v(clk) v(out) v(valid) v(done_a) v(after_a) v(vdac) v(vin)
.save v(xtop.trk) v(xtop.trkb_bst) v(xtop.lclk) v(xtop.xcore.xlat.oa) v(xtop.xcore.xlat.ob)
.control
* reltol 1e-3 and a 20 ps step limit: at ss -40 C tcq_ns read 1.2677 ns against 1.2746 ns with
* reltol 1e-4 and 5 ps, in 0.42 of the time (doc/failures.md, CI time)
option reltol=1e-3
tran 20p 271n
meas tran dn find v(done_a) at=95n
meas tran af find v(after_a) at=220n
meas tran vx find v(vdac) at=220n
let vth_mv = (vx + 16m/1024)*1e3
let bad = (dn lt vh) + (af lt vh)
if bad gt 0
  echo "search not done, or the overdrive never started"
end
let dab = abs(v(xtop.xcore.xlat.oa) - v(xtop.xcore.xlat.ob))
let worst = 0
let pth = vector(5)
let miss = 0
let k = 42
while k lt 52
  let tf = 11n + 5n*k + 2.4n
* a measure that fails keeps its old value: each is cleared first and checked after
  let tc = 0
  let tt = 0
  let tb = 0
  let tl = 0
  let tab = 0
  let to = 0
  meas tran tc when v(clk)=$&vh fall=1 td=$&tf
  meas tran to when v(out)=$&vh cross=1 td=$&tf
  meas tran tt when v(xtop.trk)=$&vh fall=1 td=$&tf
  meas tran vbl find v(xtop.trkb_bst) at=$&tc
  let vbh = (vbl + vh*2)/2
  meas tran tb when v(xtop.trkb_bst)=$&vbh rise=1 td=$&tc
  meas tran tl when v(xtop.lclk)=$&vh fall=1 td=$&tc
  meas tran tab when dab=$&vh rise=1 td=$&tl
  let d = to - tc + 10n*(to eq 0)
  if d gt worst
    let worst = d
    let pth[0] = tt - tc
    let pth[1] = tb - tt
    let pth[2] = tl - tb
    let pth[3] = tab - tl
    let pth[4] = to - tab
    let miss = (tc eq 0) + (tt eq 0) + (tb eq 0) + (tl eq 0) + (tab eq 0) + (to eq 0)
  end
  let k = k + 1
end
let tcq_ns = worst*1e9 + 10*bad
echo "threshold_mv = $&vth_mv"
echo "tcq_ns = $&tcq_ns"
if miss gt 0
  echo "a path edge of the worst decision was not found"
else
  let p_ps = pth*1e12
  let p0 = p_ps[0]
  let p1 = p_ps[1]
  let p2 = p_ps[2]
  let p3 = p_ps[3]
  let p4 = p_ps[4]
  echo "clk_to_trk_ps = $&p0"
  echo "trk_to_bst_ps = $&p1"
  echo "bst_to_lclk_ps = $&p2"
  echo "lclk_to_oab_ps = $&p3"
  echo "oab_to_out_ps = $&p4"
end
.endc
.end
