model_preamp: ars_preamp gain, null at mid code and DAC step at its input, for the model's A, vos, step
* Not run alone: scripts/model_bench.py puts signoff's header and cells in front of it. The
* circuit of blk_preamp (ars_bias + ars_preamp + ars_trimdac, gates from bench sources through
* 1 kOhm + 50 fF at VR, a latch-input gate on each output), in operating points only.
* gain_a: d(VOP - VON)/d(VGP - VGN) at code 32 (+/-2 mV); vos_g_mv: the gate differential that
* nulls VOP - VON at code 32; step_g_mv: (null at code 63 - null at code 0)/63, the gate
* differential that one code step takes off (positive: a higher code lowers the threshold).
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u
XBIAS vdd 0 ibias pb vr ars_bias
VDIF dif 0 0
EGP sgp 0 vol='v(vr) + 0.5*v(dif)'
EGN sgn 0 vol='v(vr) - 0.5*v(dif)'
RGP sgp vgp 1k
RGN sgn vgn 1k
CGP vgp 0 50f
CGN vgn 0 50f
XPRE vdd 0 vgp vgn pb vop von ars_preamp
* trim code: Tk = VDD * ck
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VC5 c5 0 1
ET0 t0 0 vol='v(vdd)*v(c0)'
ET1 t1 0 vol='v(vdd)*v(c1)'
ET2 t2 0 vol='v(vdd)*v(c2)'
ET3 t3 0 vol='v(vdd)*v(c3)'
ET4 t4 0 vol='v(vdd)*v(c4)'
ET5 t5 0 vol='v(vdd)*v(c5)'
XDAC vdd 0 pb t0 t1 t2 t3 t4 t5 vop von ars_trimdac
* latch input stand-in, one per side
XLP vdd vop vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1
XLN vdd von vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1
.control
set noaskquit
* each analysis opens a new plot: figures are kept in string variables
alter vdif dc=2e-3
op
let t = v(vop) - v(von)
set vodp = "$&t"
alter vdif dc=-2e-3
op
let t = ($vodp - (v(vop) - v(von)))/4e-3
set gain_a = "$&t"
* nulls: a fine sweep of the gate differential at codes 32, 0 and 63 (1e3 = not found)
dc vdif -0.06 0.06 0.25e-3
let vod = v(vop) - v(von)
let z = 1e3
meas dc z when vod=0
set z32 = "$&z"
alter vc5 dc=0
dc vdif -0.06 0.06 0.25e-3
let vod = v(vop) - v(von)
let z = 1e3
meas dc z when vod=0
set z0 = "$&z"
alter vc0 dc=1
alter vc1 dc=1
alter vc2 dc=1
alter vc3 dc=1
alter vc4 dc=1
alter vc5 dc=1
dc vdif -0.06 0.06 0.25e-3
let vod = v(vop) - v(von)
let z = 1e3
meas dc z when vod=0
set z63 = "$&z"
let bad = ($z32 gt 1) + ($z0 gt 1) + ($z63 gt 1)
if bad gt 0
  echo "ERROR: a null of VOP - VON was not found"
end
let vos = $z32*1e3
let step = ($z0 - $z63)/63*1e3
echo "gain_a = $gain_a"
echo "vos_g_mv = $&vos"
echo "step_g_mv = $&step"
.endc
.end
