blk_latch: ars_latch decision time against overdrive, sign check
* LCLK from a bench pulse with 50 ps edges; VOP/VON at the preamp's output common mode (0.2 V)
* through 2 kOhm (the triode loads' output resistance, estimate). Outputs loaded by a stdcell buffer.
VDD vdd 0 {vdd}
VL lclk 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
VP vp 0 dc 0.2005
VN vn 0 dc 0.1995
RP vp vop 2k
RN vn von 2k
X1 vdd 0 lclk vop von out outb valid ars_latch
XBO bo out vdd 0 sg13g2_buf_1
XBB bb outb vdd 0 sg13g2_buf_1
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
let sg = vector(5)
let i = 0
while i < 5
  let vpv = 0.2 + ods[i]/2
  let vnv = 0.2 - ods[i]/2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  tran 2p 4n
  meas tran tl when v(lclk)=$&vh fall=1
  meas tran tv when v(valid)=$&vh rise=1
  meas tran vo find v(out) at=3.5n
  let td[i] = tv - tl
  let sg[i] = vo - vh
  let i = i + 1
end
let t_01 = td[0]*1e12
let t_1 = td[1]*1e12
let t_10 = td[2]*1e12
let tau = (td[1]-td[2])/ln(10)*1e12
echo "tdec_0p1mv_ps = $&t_01"
echo "tdec_1mv_ps = $&t_1"
echo "tdec_10mv_ps = $&t_10"
let t_3 = td[4]*1e12
echo "tdec_3mv_ps = $&t_3"
echo "tau_ps = $&tau"
let okp = sg[1] gt 0
let okn = sg[3] lt 0
let wrong = 2 - okp - okn
echo "sign_errors = $&wrong"
.endc
.end
