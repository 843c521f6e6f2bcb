blk_latch: ars_latch decision time against overdrive, sign check
* LCLK from a bench pulse with 50 ps edges (falls at 1 ns and 6 ns); VOP/VON at the preamp's
* output common mode (0.2 V) through 2 kOhm (the triode loads' output resistance, estimate).
* The first decision is 10 mV of the other sign, so OUT changes at the second, which has the
* overdrive under test. tdec_* is LCLK fall to VALID, tout_* LCLK fall to OUT (second decision).
* Outputs loaded as in ars_top: OUT and OUTB by sg13g2_buf_2, VALID by a buffer.
VDD vdd 0 {vdd}
VL lclk 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
VOD vod 0 dc 1m
VSG first 0 pwl(0 1 5n 1 5.05n 0)
BP vp 0 v = 0.2 + 0.5*(v(first) > 0.5 ? -10m*sgn(v(vod)) : v(vod))
BN vn 0 v = 0.2 - 0.5*(v(first) > 0.5 ? -10m*sgn(v(vod)) : v(vod))
RP vp vop 2k
RN vn von 2k
X1 vdd 0 lclk vop von out outb valid ars_latch
XBO bo out vdd 0 sg13g2_buf_2
XBB bb outb vdd 0 sg13g2_buf_2
XBV bv valid vdd 0 sg13g2_buf_1
.options method=gear reltol=1e-4
.csparam vh={vdd/2}
.save v(lclk) v(out) v(outb) v(valid) i(vdd)
.control
let ods = vector(5)
let ods[0] = 1e-4
let ods[1] = 1e-3
let ods[2] = 1e-2
let ods[3] = -1e-3
let ods[4] = 3e-3
let td = vector(5)
let tq = vector(5)
let sg = vector(5)
let i = 0
while i lt 5
  let odv = ods[i]
  alter vod dc = $&odv
  tran 2p 9n
  meas tran tl when v(lclk)=$&vh fall=2
  meas tran tv when v(valid)=$&vh rise=2
  meas tran to when v(out)=$&vh cross=last
  meas tran vo find v(out) at=8.5n
  let td[i] = tv - tl
  let tq[i] = to - tl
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
echo "tdec_0p1mv_ps = $&t_01"
echo "tdec_1mv_ps = $&t_1"
echo "tdec_10mv_ps = $&t_10"
echo "tdec_3mv_ps = $&t_3"
echo "tau_ps = $&tau"
echo "tout_1mv_rise_ps = $&tq_1p"
echo "tout_1mv_fall_ps = $&tq_1n"
let okp = (sg[0] gt 0) + (sg[1] gt 0) + (sg[2] gt 0) + (sg[4] gt 0)
let okn = sg[3] lt 0
let wrong = 5 - okp - okn
echo "sign_errors = $&wrong"
.endc
.end
