blk_latch: ars_latch decision time against overdrive, its paths to the pin, sign check
* LCLK from a bench pulse with 50 ps edges (falls at 1 ns and 6 ns); VOP/VON at the preamp's
* output common mode (0.2 V) through 2 kOhm (the triode loads' output resistance, estimate).
* The first decision is 10 mV of the other sign, so OUT changes at the second, which has the
* overdrive under test. tdec_* is LCLK fall to VALID, tout_* LCLK fall to the OUT pin (second
* decision). Outputs loaded as in ars_top and the whole-macro benches: OUT, OUTB and VALID each
* through a sg13g2_buf_2 (the macro's pin driver) loaded by a sg13g2_buf_1; VALID also by the
* clkgen's gate on it (two 1u devices). Paths at 1 mV, both signs, worst:
* lclk_to_oab_ps LCLK fall (VDD/2) to |OA - OB| = VDD/2; oab_to_out_ps from there to the OUT pin
* (VDD/2). out_glitches counts OUT pin crossings beyond the one of each decision.
VDD vdd 0 {vdd}
VL lclk 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
VOD vod 0 dc 1m
VSG first 0 pwl(0 1 5n 1 5.05n 0)
BP vp 0 v = 0.2 + 0.5*(v(first) > 0.5 ? -10m*sgn(v(vod)) : v(vod))
BN vn 0 v = 0.2 - 0.5*(v(first) > 0.5 ? -10m*sgn(v(vod)) : v(vod))
RP vp vop 2k
RN vn von 2k
X1 vdd 0 lclk vop von outi outbi validi ars_latch
XBO out outi vdd 0 sg13g2_buf_2
XBB outb outbi vdd 0 sg13g2_buf_2
XBV valid validi vdd 0 sg13g2_buf_2
XLO lo out vdd 0 sg13g2_buf_1
XLB lb outb vdd 0 sg13g2_buf_1
XLV lv valid vdd 0 sg13g2_buf_1
XGP gx validi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGN gx validi 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.options method=gear reltol=1e-4
.csparam vh={vdd/2}
.save v(lclk) v(out) v(outb) v(validi) v(x1.oa) v(x1.ob) i(vdd)
.control
let ods = vector(5)
let ods[0] = 1e-4
let ods[1] = 1e-3
let ods[2] = 1e-2
let ods[3] = -1e-3
let ods[4] = 3e-3
let td = vector(5)
let tq = vector(5)
let tx = vector(5)
let sg = vector(5)
let ng = vector(5)
let i = 0
while i lt 5
  let odv = ods[i]
  alter vod dc = $&odv
  tran 2p 9n
  let dab = abs(v(x1.oa) - v(x1.ob))
* a measure that fails leaves the value set just before it: 0 here, caught below
  let tl = 0
  let tv = 0
  let to = 0
  let tab = 0
  meas tran tl when v(lclk)=$&vh fall=2
  meas tran tv when v(validi)=$&vh rise=2
  meas tran tab when dab=$&vh rise=1 from=5.5n
  meas tran to when v(out)=$&vh cross=1 from=5.5n
* OUT pin crossings after the strobe: one for a decision, more for a glitch
  let sw = v(out) gt vh
  let nt = length(sw)
  let nx = mean(abs(sw[1,nt-1] - sw[0,nt-2]) * (time[1,nt-1] gt 5.5n))*(nt-1)
  meas tran vo find v(out) at=8.5n
  let td[i] = tv - tl + 1*((tl eq 0) + (tv eq 0))
  let tq[i] = to - tl + 1*((tl eq 0) + (to eq 0))
  let tx[i] = tab - tl + 1*((tl eq 0) + (tab eq 0))
  let ng[i] = nx - 1
  let sg[i] = vo - vh
  let i = i + 1
end
let t_01 = td[0]*1e12
let t_1 = td[1]*1e12
let t_10 = td[2]*1e12
let t_3 = td[4]*1e12
let tau = (td[1]-td[2])/ln(10)*1e12
let tq_1p = tq[1]*1e12
let tq_1n = tq[3]*1e12
let lab = (tx[1] + tx[3] + abs(tx[1] - tx[3]))/2
let tqw = (tq[1] + tq[3] + abs(tq[1] - tq[3]))/2
let ab_p = tx[1]*1e12
let ab_n = tx[3]*1e12
let oo_p = (tq[1] - tx[1])*1e12
let oo_n = (tq[3] - tx[3])*1e12
let lab_ps = lab*1e12
let oo_ps = (oo_p + oo_n + abs(oo_p - oo_n))/2
echo "tdec_0p1mv_ps = $&t_01"
echo "tdec_1mv_ps = $&t_1"
echo "tdec_10mv_ps = $&t_10"
echo "tdec_3mv_ps = $&t_3"
echo "tau_ps = $&tau"
echo "tout_1mv_rise_ps = $&tq_1p"
echo "tout_1mv_fall_ps = $&tq_1n"
echo "lclk_to_oab_ps = $&lab_ps"
echo "oab_to_out_ps = $&oo_ps"
let nglt = ng[0] + ng[1] + ng[2] + ng[3] + ng[4]
echo "out_glitches = $&nglt"
let okp = (sg[0] gt 0) + (sg[1] gt 0) + (sg[2] gt 0) + (sg[4] gt 0)
let okn = sg[3] lt 0
let wrong = 5 - okp - okn
echo "sign_errors = $&wrong"
.endc
.end
