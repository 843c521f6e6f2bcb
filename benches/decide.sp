decide: AwareRailSlicer decides a PRBS of +/-5 mV at CM 0.6 V, (0.6 V + VDD)/2 and VDD, 200 MS/s
* The whole macro as transistors (ars_top); ars_cal runs in d_cosim on Icarus and its trim code
* reaches the DAC through the macro's stdcell input buffers. Calibration first, with an idle line
* (equal sources) at mid common mode; then 10 cycles at each common mode. The first cycle after
* each common-mode jump is a guard cycle and is not judged (the jump is not a case of the
* specification); the other 27 decisions are judged: wrong_decisions counts a sign unlike the
* input's, an OUT level between 20 % and 80 % of VDD, or VALID low when it is read.
* Also printed: tail Vsd at the strobe at VIN = VDD (review R5), the pair's Vsd minus a
* weak-inversion Vdsat of 4 kT/q at VIN = 0.6 V (R6), and the largest fraction of the previous
* differential left on the plates when the next track starts (R3): at each common mode the
* plate differential at the next track start is fitted as isi * VD + offset over the nine judged
* cycles (least squares), so the static part (the precharge switches' charge injection, which the
* trim takes out) is printed apart as plate_offset_mv. min and max are written
* (a + b -/+ |a - b|)/2: the control language has no two-argument min.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground: the operating point of the whole macro (floating plates,
* SR latch) failed to converge at ss -40 C without it; it leaks 1 nA/V, nothing against the
* bias currents and a 1 ms time constant on the 0.6 pF gate nodes
.options rshunt=1e9
.param vcm_mid = {(0.6 + vdd)/2}
.csparam vh = {vdd/2}
.csparam vdd_c = {vdd}
VDD  vdd 0 {vdd}
VSH  vsh 0 {vshift}
VMSH vsh vshift 0
IBIAS vdd ibias 5u
* clock pin: 5 ns period, 50 ps edges, rises at 1 ns + 5 ns k
* clock pin driven by a sg13g2_buf_4 (tcq counts from the pin, the buffer's output)
VCLK clk_s 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
XBCK clk clk_s vdd 0 sg13g2_buf_4
VRST rst_n 0 pwl(0 0 12n 0 12.05n {vdd})
VST  start 0 pwl(0 0 16n 0 16.05n {vdd})
* common mode: mid during calibration, then 0.6 V, mid, VDD (jumps at clock rises 21, 31, 41)
VCM  vcm 0 pwl(0 {vcm_mid} 106n {vcm_mid} 106.05n 0.6 156n 0.6 156.05n {vcm_mid} 206n {vcm_mid} 206.05n {vdd})
* line sources: +/-2.5 mV each side from the PRBS bit once the search is done; idle before
BP   inp_s 0 v = v(vcm) + 2.5m*(2*v(dbit_a)/{vdd} - 1)*v(done_a)/{vdd}
BN   inn_s 0 v = v(vcm) - 2.5m*(2*v(dbit_a)/{vdd} - 1)*v(done_a)/{vdd}
RSP  inp_s inp 1k
RSN  inn_s inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
* temperature in kelvin, for the weak-inversion Vdsat estimate 4 kT/q
BTK  tk 0 v = temper + 273.15
* differences the control section reads (its meas takes no v(a,b))
BVD  vdiff 0 v = v(inp) - v(inn)
BVPL vplate 0 v = v(xtop.xcore.xsh.pp) - v(xtop.xcore.xsh.pn)
XTOP vdd 0 vshift ibias inp inn clk cal_a t0_a t1_a t2_a t3_a t4_a t5_a out outb valid ars_top
* load on the outputs: a stdcell input each
XLO  out_l out vdd 0 sg13g2_buf_1
XLB  outb_l outb vdd 0 sg13g2_buf_1
XLV  valid_l valid vdd 0 sg13g2_buf_1
* logic: ars_cal and the PRBS bit in d_cosim; bridges with explicit 1 ps delays and 50 ps edges
AADC [clk rst_n start out] [clk_d rst_d start_d dec_d] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ALOG [clk_d rst_d start_d dec_d] [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d dbit_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ars_decide_logic.vvp"]
ADAC [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d dbit_d] [cal_a t5_a t4_a t3_a t2_a t1_a t0_a done_a dbit_a] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.options method=gear reltol=1e-4
.save v(clk) v(inp) v(inn) v(vdiff) v(vplate) v(xtop.pre) v(xtop.preb) v(xtop.validi) v(out) v(valid) v(cal_a) v(done_a) v(t5_a) v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a)
+ v(xtop.xcore.vgp) v(xtop.xcore.vgn) v(xtop.lclk) v(xtop.trk) v(xtop.pb) v(tk)
+ v(xtop.xcore.xsh.pp) v(xtop.xcore.xsh.pn) v(xtop.xcore.xpre.cs) v(xtop.vop) v(xtop.von)
+ i(vdd) i(vmsh)
.control
* reltol 1e-3, 50 ps step limit: at tt the code, decisions, Vsd figures and isi_pct (0.013 against
* 0.011 %) agreed with reltol 1e-4 and 5 ps, in 0.4 of the time (doc/failures.md, CI time)
option reltol=1e-3
* to 257 ns: the last cycle's next TRK rise (its track start, for isi_pct) is inside the run
tran 50p 257n
* the code the search left, read in the idle cycle before the PRBS starts
meas tran c5 find v(t5_a) at=105n
meas tran c4 find v(t4_a) at=105n
meas tran c3 find v(t3_a) at=105n
meas tran c2 find v(t2_a) at=105n
meas tran c1 find v(t1_a) at=105n
meas tran c0 find v(t0_a) at=105n
meas tran dn find v(done_a) at=105n
let code = (32*c5 + 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0)/vdd_c
let wrong = 0
let judged = 0
if dn lt vh
  let wrong = 27
  echo "search not done before the PRBS"
end
meas tran tkel find v(tk) at=1n
let vdsat = 4*1.380649e-23*tkel/1.602177e-19
let tail_vsd = 9
let pair_vsd = 9
let isi = 0
let poff = 0
let sn = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 21
while k lt 51
  if k ne 21
   if k ne 31
    if k ne 41
      let tin = 1n + 5n*k + 2.3n
      let tout = 1n + 5n*(k+1) - 0.1n
      meas tran vd find v(vdiff) at=$&tin
      meas tran vo find v(out) at=$&tout
      meas tran vv find v(valid) at=$&tout
      let want = vd gt 0
      let got = vo gt vh
      let bad = (want ne got) | (vo gt 0.2*vdd_c & vo lt 0.8*vdd_c) | (vv lt vh)
      let wrong = wrong + bad
      let judged = judged + 1
      * the strobe: LCLK falling after this cycle's CLK fall
      let tfl = 1n + 5n*k + 2.4n
      meas tran tst when v(xtop.lclk)=$&vh fall=1 td=$&tfl
      meas tran vcs find v(xtop.xcore.xpre.cs) at=$&tst
      meas tran vop find v(xtop.vop) at=$&tst
      meas tran von find v(xtop.von) at=$&tst
      if k gt 41
        let x = vdd_c - vcs
        let tail_vsd = (tail_vsd + x - abs(tail_vsd - x))/2
      end
      if k lt 31
        let x = vcs - (vop + von + abs(vop - von))/2
        let pair_vsd = (pair_vsd + x - abs(pair_vsd - x))/2
      end
      * plate differential when the next track starts (TRK up through 0.3 V, before either
      * switch of the TG conducts; PRE is off by then), against this cycle's input
      let tnx = 1n + 5n*(k+1)
      meas tran tpl when v(xtop.trk)=0.3 rise=1 td=$&tnx
      meas tran vpl find v(vplate) at=$&tpl
      let sn = sn + 1
      let sx = sx + vd
      let sy = sy + vpl
      let sxx = sxx + vd*vd
      let sxy = sxy + vd*vpl
      let xp = 1000*vpl
      echo "cycle $&k plate_mv $&xp"
      if (k eq 30) | (k eq 40) | (k eq 50)
        let a = (sn*sxy - sx*sy)/(sn*sxx - sx*sx)
        let b = (sy - a*sx)/sn
        let x = abs(a)
        let isi = (isi + x + abs(isi - x))/2
        let x = abs(b)
        let poff = (poff + x + abs(poff - x))/2
        let xp = 100*a
        let xo = 1000*b
        echo "window to cycle $&k isi_pct $&xp plate_offset_mv $&xo"
        let sn = 0
        let sx = 0
        let sy = 0
        let sxx = 0
        let sxy = 0
      end

    end
   end
  end
  let k = k + 1
end
echo "cal_code = $&code"
echo "judged = $&judged"
echo "wrong_decisions = $&wrong"
let pair_margin = pair_vsd - vdsat
let isi_pct = 100*isi
echo "tail_vsd_v = $&tail_vsd"
echo "pair_vsd_v = $&pair_vsd"
echo "pair_margin_v = $&pair_margin"
echo "isi_pct = $&isi_pct"
let poff_mv = 1000*poff
echo "plate_offset_mv = $&poff_mv"
.endc
.end
