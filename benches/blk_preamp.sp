blk_preamp: ars_bias + ars_preamp + ars_trimdac, pair gates from bench sources
* The shifters are stood in for by bench sources through 1 kOhm + 50 fF that put each gate at
* VR + a fixed offset (the shifter output is VR + a (VIN - VSHIFT)). Each output carries the
* latch-input stand-in (sg13_lv_pmos gate w=4u l=0.4u) and the DAC. a_DM = 0.8 is assumed for
* the DAC figures at the pins (the shifter's measured figure is not yet taken over).
* Correction of a code at the pins = - (gate differential that nulls VOP - VON) / a_DM.
.options method=gear reltol=1e-4

.param ibias_bench=5u

VDD vdd 0 {vdd}
* bench bias current, from a source tied to VDD
IBIAS vdd ibias {ibias_bench}
XBIAS vdd 0 ibias pb vr ars_bias

* gate drive: gate = VR + ofs +/- dif/2 (ofs, dif set in the control section)
VOFS ofs 0 0
VDIF dif 0 0
EGP sgp 0 vol='v(vr) + v(ofs) + 0.5*v(dif)'
EGN sgn 0 vol='v(vr) + v(ofs) - 0.5*v(dif)'
RGP sgp vgp 1k
RGN sgn vgn 1k
CGP vgp 0 50f
CGN vgn 0 50f
XPRE vdd 0 vgp vgn pb vop von ars_preamp

* trim code: Tk = VDD * ck (ck = 0 or 1)
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VC5 c5 0 0
ET0 t0 0 vol='v(vdd)*v(c0)'
ET1 t1 0 vol='v(vdd)*v(c1)'
ET2 t2 0 vol='v(vdd)*v(c2)'
ET3 t3 0 vol='v(vdd)*v(c3)'
ET4 t4 0 vol='v(vdd)*v(c4)'
ET5 t5 0 vol='v(vdd)*v(c5)'
XDAC vdd 0 pb t0 t1 t2 t3 t4 t5 vop von ars_trimdac

* latch input stand-in, one per side: pMOS gate on the output, channel at VDD (latch reset)
XLP vdd vop vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1
XLN vdd von vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1

* replicas of the tail and the pair devices on copies of their terminal voltages: Id, gm and
* Vdsat read as the devices' own without naming a device inside the leaf, which extraction renumbers
ERTD rtd 0 vol='v(xpre.cs)'
ERTG rtg 0 vol='v(pb)'
ERTS rts 0 vol='v(vdd)'
XRTAIL rtd rtg rts rts sg13_lv_pmos w=208u l=0.5u ng=52
ERPD rpd 0 vol='v(von)'
ERPG rpg 0 vol='v(vgp)'
ERPS rps 0 vol='v(xpre.cs)'
XRINP rpd rpg rps rps sg13_lv_pmos w=160u l=0.3u ng=32
ERND rnd 0 vol='v(vop)'
ERNG rng 0 vol='v(vgn)'
ERNS rns 0 vol='v(xpre.cs)'
XRINN rnd rng rns rns sg13_lv_pmos w=160u l=0.3u ng=32

.control
set noaskquit
set adm = 0.8
* Every figure is kept in a string variable: each analysis opens a new plot.
* ---- mid code 32 (T5 only), gates at VR: operating point, gain, power ----
alter vc5 dc=1
op
let t = v(vdd)
set vddv = "$&t"
let t = v(vr)
set vr_v = "$&t"
let t = (v(vop) + v(von))/2
set out_cm_v = "$&t"
let t = -i(vdd)*v(vdd)*1e6
set power_uw = "$&t"
let t = -@n.xrtail.nsg13_lv_pmos[ids]*1e6
set itail_ua = "$&t"
let t = @n.xrinp.nsg13_lv_pmos[gm]/@n.xrinp.nsg13_lv_pmos[ids]
set gmid_pair = "$&t"
alter vdif dc=2e-3
op
let t = v(vop) - v(von)
set vodp = "$&t"
alter vdif dc=-2e-3
op
let t = ($vodp - (v(vop) - v(von)))/4e-3
set gain_a = "$&t"
let t = $adm*t
set adm_gain = "$&t"
alter vdif dc=0
* ---- R5: gates at VR + 0.8 (VDD - 0.75) + 0.05 ----
let t = 0.8*($vddv - 0.75) + 0.05
set ofs_r5 = "$&t"
alter vofs dc=$ofs_r5
op
let t = $vddv - v(xpre.cs)
set tail_vsd_v = "$&t"
let t = @n.xrtail.nsg13_lv_pmos[vdss]
set tail_vdss_v = "$&t"
alter vdif dc=2e-3
op
let t = v(vop) - v(von)
set vodp = "$&t"
alter vdif dc=-2e-3
op
let t = ($vodp - (v(vop) - v(von)))/4e-3
set gain_a_hicm = "$&t"
alter vdif dc=0
* ---- R6: gates at VR - 0.8*0.15 ----
alter vofs dc=-0.12
op
let mp = v(xpre.cs) - v(von) - @n.xrinp.nsg13_lv_pmos[vdss]
let mn = v(xpre.cs) - v(vop) - @n.xrinn.nsg13_lv_pmos[vdss]
let t = mp
if mn < mp
  let t = mn
end
set pair_margin_v = "$&t"
let t = @n.xrinp.nsg13_lv_pmos[vdss]
set pair_vdss_v = "$&t"
let t = v(xpre.cs) - v(von)
set pair_vsd_v = "$&t"
alter vdif dc=2e-3
op
let t = v(vop) - v(von)
set vodp = "$&t"
alter vdif dc=-2e-3
op
let t = ($vodp - (v(vop) - v(von)))/4e-3
set gain_a_locm = "$&t"
alter vdif dc=0
alter vofs dc=0
* ---- DAC: the gate differential that nulls VOP - VON at codes 0, 46, 63 ----
alter vc5 dc=0
dc vdif -0.06 0.06 0.5e-3
let vod = v(vop) - v(von)
let z = 1e3
meas dc z when vod=0
set z0 = "$&z"
alter vc1 dc=1
alter vc2 dc=1
alter vc3 dc=1
alter vc5 dc=1
dc vdif -0.06 0.06 0.5e-3
let vod = v(vop) - v(von)
let z = 1e3
meas dc z when vod=0
set z46 = "$&z"
alter vc0 dc=1
alter vc4 dc=1
dc vdif -0.06 0.06 0.5e-3
let vod = v(vop) - v(von)
let z = 1e3
meas dc z when vod=0
set z63 = "$&z"
if $z0 > 1
  echo "ERROR: code 0 null not found"
end
if $z63 > 1
  echo "ERROR: code 63 null not found"
end
* correction at the pins (mV), a_DM = 0.8 assumed
let c0 = -$z0/$adm*1e3
let c46 = -$z46/$adm*1e3
let c63 = -$z63/$adm*1e3
let step = (c63 - c0)/63
let range = c63
if -c0 < range
  let range = -c0
end
* worst terminal-to-terminal voltage in these DC points: VDD against a gate at VR - 0.12 V
let stress = $vddv + 0.12 - $vr_v
echo "gain_a = $gain_a"
echo "adm_gain = $adm_gain"
echo "gain_a_hicm = $gain_a_hicm"
echo "gain_a_locm = $gain_a_locm"
echo "out_cm_v = $out_cm_v"
echo "vr_v = $vr_v"
echo "itail_ua = $itail_ua"
echo "gmid_pair = $gmid_pair"
echo "tail_vsd_v = $tail_vsd_v"
echo "tail_vdss_v = $tail_vdss_v"
echo "pair_margin_v = $pair_margin_v"
echo "pair_vsd_v = $pair_vsd_v"
echo "pair_vdss_v = $pair_vdss_v"
echo "power_uw = $power_uw"
echo "dac_corr_c0_mv = $&c0"
echo "dac_corr_c46_mv = $&c46"
echo "dac_corr_c63_mv = $&c63"
echo "dac_step_mv = $&step"
echo "dac_range_mv = $&range"
echo "stress_max_v = $&stress"
.endc
.end
