power: AwareRailSlicer power from VDD, VSHIFT and IBIAS at 200 MS/s
* The whole macro as transistors, booster and trim DAC included, deciding +/-5 mV alternating,
* trim code held at mid scale (T5..T0 = 100000), CAL low, at each common mode in turn: mid
* (cycles 4-11, 21 ns to 61 ns), 0.6 V (14-21) and VDD (24-31), each averaged over 8 cycles after
* one guard cycle. A supply counts what its source delivers: the part of its current that flows
* back into it is not taken off (F7). power_mw is the worst of the three common modes. The digital
* pins are driven by bench sources (their stdcell input buffers are inside the macro and counted
* in VDD).
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground: the operating point of the whole macro (floating plates,
* SR latch) failed to converge at ss -40 C without it; it leaks 1 nA/V, nothing against the
* bias currents and a 1 ms time constant on the 0.6 pF gate nodes
.options rshunt=1e9
.param vcm_mid = {(0.6 + vdd)/2}
.csparam vdd_c = {vdd}
.csparam vsh_c = {vshift}
VDD  vdd 0 {vdd}
VSH  vshift 0 {vshift}
VIB  vib 0 {vdd}
IBIAS vib ibias 5u
* clock pin driven by a sg13g2_buf_4 on a bench supply of its own (not the macro's power)
VCK  vck 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
XBCK clk clk_s vck 0 sg13g2_buf_4
VALT alt 0 pulse(1 -1 1n 50p 50p 4.95n 10n)
BCM  vcm 0 v = (time < 66n) ? {vcm_mid} : ((time < 116n) ? 0.6 : {vdd})
BP   inp_s 0 v = v(vcm) + 2.5m*v(alt)
BN   inn_s 0 v = v(vcm) - 2.5m*v(alt)
* delivered power of each supply: only the current out of its + terminal counts
BPD  pdd 0 v = {vdd}*max(-i(vdd), 0)
BPS  psh 0 v = {vshift}*max(-i(vsh), 0)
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
* booster's share: a replica driven by a copy of the macro's TRK (an ideal follower, so the
* macro's TRK carries no extra load), on supplies of its own, loaded as in blk_booster (both TG
* pMOS gates and their dummies at the input's common mode, the LCLK gate); the macro's figure
* already holds its own booster, this one is printed apart and counted nowhere
VDDR vddr 0 {vdd}
VSHR vshr 0 {vshift}
ERT  trk_r 0 xtop.trk 0 1
XRB  vddr 0 vshr trk_r trkb_r ars_booster
XRL1 vcm trkb_r vcm vcm sg13_lv_pmos w=4u l=0.2u ng=1 m=1
XRL2 vcm trkb_r vcm vcm sg13_lv_pmos w=4u l=0.2u ng=1 m=1
XRD1 vcm trkb_r vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRD2 vcm trkb_r vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRS  rs trkb_r 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CRW  trkb_r 0 15f
BPR  pbr 0 v = {vdd}*max(-i(vddr), 0) + {vshift}*max(-i(vshr), 0)
.save i(vdd) i(vsh) i(vib) v(ibias) v(out) v(pdd) v(psh) v(pbr)
.control
* 20 ps step limit: power_mw 0.58415 against 0.58477 mW with 5 ps (tt, the tree of 31286b1), in half
* the time (doc/failures.md, CI time)
tran 20p 161n
let worst = 0
let k = 0
* the three windows in time order: mid from 21 ns, 0.6 V from 71 ns, VDD from 121 ns
foreach w mid lo hi
  let t1 = 21n + 50n*k
  let k = k + 1
  let t2 = t1 + 40n
* (measure names apart from the node names: a measure named pdd made v(pdd) read its scalar)
  meas tran avdd avg v(pdd) from=$&t1 to=$&t2
  meas tran avsh avg v(psh) from=$&t1 to=$&t2
  meas tran avib avg v(ibias) from=$&t1 to=$&t2
  meas tran avbr avg v(pbr) from=$&t1 to=$&t2
  let p_vdd_uw = avdd*1e6
  let p_vsh_uw = avsh*1e6
  let p_ib_uw = 5u*avib*1e6
  let p_br_uw = avbr*1e6
  let p_mw = (p_vdd_uw + p_vsh_uw + p_ib_uw)*1e-3
  echo "power_vdd_uw_$w = $&p_vdd_uw"
  echo "power_vshift_uw_$w = $&p_vsh_uw"
  echo "power_ibias_uw_$w = $&p_ib_uw"
  echo "power_mw_$w = $&p_mw"
  echo "power_booster_uw_$w = $&p_br_uw"
  let worst = (worst + p_mw + abs(worst - p_mw))/2
end
echo "power_mw = $&worst"
.endc
.end
