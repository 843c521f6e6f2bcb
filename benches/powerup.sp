powerup: calibration and decisions from supplies ramped from 0 V (deck of the powerup command)
* Not run alone: scripts/powerup.py puts signoff's header and cells in front of it and runs it
* twice: ramp = 1, VDD, VSHIFT and the IBIAS source rise from 0 V in 20 ns; ramp = 0, the same
* schedule from a settled operating point. The clock runs from 21 ns; rst_n of the logic rises
* at 23 ns and start at 32 ns, so that ars_cal's first trial is decided 28.5 ns after the ramp
* (at 48.5 ns) and done rises at 101 ns. Then +/-5 mV from a PRBS7 at CM 0.6 V (cycles 17-22),
* mid (23-28) and VDD (29-34), the first cycle after each jump a guard; 15 decisions judged.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground, as in the other whole-macro benches (operating point)
.options rshunt=1e9
.param ramp = 1
.param vcm_mid = {(0.6 + vdd)/2}
.csparam vh = {vdd/2}
.csparam vdd_c = {vdd}
VDD  vdd 0 pwl(0 {vdd*(1 - ramp)} 20n {vdd})
VSH  vshift 0 pwl(0 {vshift*(1 - ramp)} 20n {vshift})
VIB  vib 0 pwl(0 {vdd*(1 - ramp)} 20n {vdd})
IBIAS vib ibias 5u
* clock pin driven by a sg13g2_buf_4 on the ramped supply; rises at 21 ns + 5 ns k
VCLK clk_s 0 pulse(0 {vdd} 21n 50p 50p 2.45n 5n)
XBCK clk clk_s vdd 0 sg13g2_buf_4
VRST rst_n 0 pwl(0 0 23n 0 23.05n {vdd})
VST  start 0 pwl(0 0 32n 0 32.05n {vdd})
* common mode follows VDD's ramp at mid; 0.6 V, mid, VDD from cycles 17, 23, 29
BCM  vcm 0 v = (time < 106n) ? (0.6 + v(vdd))/2 : ((time < 136n) ? 0.6 : ((time < 166n) ? {vcm_mid} : v(vdd)))
BP   inp_s 0 v = v(vcm) + 2.5m*(2*v(dbit_a)/{vdd} - 1)*v(done_a)/{vdd}
BN   inn_s 0 v = v(vcm) - 2.5m*(2*v(dbit_a)/{vdd} - 1)*v(done_a)/{vdd}
RSP  inp_s inp 1k
RSN  inn_s inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
BVD  vdiff 0 v = v(inp) - v(inn)
XTOP vdd 0 vshift ibias inp inn clk cal_a t0_a t1_a t2_a t3_a t4_a t5_a out outb valid ars_top
XLO  out_l out vdd 0 sg13g2_buf_1
XLB  outb_l outb vdd 0 sg13g2_buf_1
XLV  valid_l valid vdd 0 sg13g2_buf_1
AADC [clk rst_n start out] [clk_d rst_d start_d dec_d] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ALOG [clk_d rst_d start_d dec_d] [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d dbit_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ars_decide_logic.vvp"]
ADAC [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d dbit_d] [cal_a t5_a t4_a t3_a t2_a t1_a t0_a done_a dbit_a] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.save v(clk) v(vdiff) v(out) v(valid) v(done_a) v(t5_a) v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a)
.control
* reltol 1e-3, 50 ps step limit and trapezoidal integration, as in offset_trim: the ramped run at
* ss read the same code (48) and wrong decisions (6) as with gear, in 0.75 of the time (CI time)
option reltol=1e-3
option method=trap
tran 50p 196n
meas tran c5 find v(t5_a) at=105n
meas tran c4 find v(t4_a) at=105n
meas tran c3 find v(t3_a) at=105n
meas tran c2 find v(t2_a) at=105n
meas tran c1 find v(t1_a) at=105n
meas tran c0 find v(t0_a) at=105n
meas tran dn find v(done_a) at=105n
let code = (32*(c5 gt vh) + 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh))
let dn = dn gt vh
let wrong = 0
let judged = 0
let k = 18
while k lt 35
  if k ne 23
   if k ne 29
      let tin = 21n + 5n*k + 2.3n
      let tout = 21n + 5n*(k+1) - 0.1n
      meas tran vd find v(vdiff) at=$&tin
      meas tran vo find v(out) at=$&tout
      meas tran vv find v(valid) at=$&tout
      let bad = ((vd gt 0) ne (vo gt vh)) | (vo gt 0.2*vdd_c & vo lt 0.8*vdd_c) | (vv lt vh)
      let wrong = wrong + bad
      let judged = judged + 1
   end
  end
  let k = k + 1
end
echo "search_done = $&dn"
echo "trim_code = $&code"
echo "judged = $&judged"
echo "wrong_decisions = $&wrong"
.endc
.end
