power: AwareRailSlicer power from VDD, VSHIFT and IBIAS at 200 MS/s
* The whole macro as transistors, booster and trim DAC included, deciding +/-5 mV alternating,
* trim code held at mid scale (T5..T0 = 100000), CAL low, at each common mode in turn: mid
* (cycles 4-19, 21 ns to 101 ns), 0.6 V (22-37) and VDD (40-55), each averaged over 16 cycles after
* two guard cycles. A supply counts what its source delivers: the part of its current that flows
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
BCM  vcm 0 v = (time < 106n) ? {vcm_mid} : ((time < 196n) ? 0.6 : {vdd})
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
.save i(vdd) i(vsh) i(vib) v(ibias) v(out) v(pdd) v(psh)
.control
tran 5p 281n
let worst = 0
let k = 0
* the three windows in time order: mid from 21 ns, 0.6 V from 111 ns, VDD from 201 ns
foreach w mid lo hi
  let t1 = 21n + 90n*k
  let k = k + 1
  let t2 = t1 + 80n
* (measure names apart from the node names: a measure named pdd made v(pdd) read its scalar)
  meas tran avdd avg v(pdd) from=$&t1 to=$&t2
  meas tran avsh avg v(psh) from=$&t1 to=$&t2
  meas tran avib avg v(ibias) from=$&t1 to=$&t2
  let p_vdd_uw = avdd*1e6
  let p_vsh_uw = avsh*1e6
  let p_ib_uw = 5u*avib*1e6
  let p_mw = (p_vdd_uw + p_vsh_uw + p_ib_uw)*1e-3
  echo "power_vdd_uw_$w = $&p_vdd_uw"
  echo "power_vshift_uw_$w = $&p_vsh_uw"
  echo "power_ibias_uw_$w = $&p_ib_uw"
  echo "power_mw_$w = $&p_mw"
  let worst = (worst + p_mw + abs(worst - p_mw))/2
end
echo "power_mw = $&worst"
.endc
.end
