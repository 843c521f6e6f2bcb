tcq: CLK pin fall to OUT at 1 mV overdrive, both signs, after calibration
* The whole macro as transistors (ars_top) with ars_cal in d_cosim, as in the decide bench. After
* the search (idle line, mid common mode) the input alternates +1 mV / -1 mV at mid common mode
* each cycle, so OUT toggles at every decision. tcq_ns is the largest delay from the CLK pin
* crossing VDD/2 falling to OUT crossing VDD/2, over eight decisions (four of each sign).
* The row wants the extracted core; until the core is drawn this is the schematic.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
.param vcm_mid = {(0.6 + vdd)/2}
.csparam vh = {vdd/2}
VDD  vdd 0 {vdd}
VSH  vsh 0 {vshift}
VMSH vsh vshift 0
IBIAS vdd ibias 5u
VCLK clk 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
VRST rst_n 0 pwl(0 0 12n 0 12.05n {vdd})
VST  start 0 pwl(0 0 16n 0 16.05n {vdd})
* +1 mV in even cycles, -1 mV in odd ones, from cycle 16 (81 ns) on
VALT alt 0 pulse(1 -1 81n 50p 50p 4.95n 10n)
VEN  en 0 pwl(0 0 81n 0 81.05n 1)
BP   inp_s 0 v = {vcm_mid} + 0.5m*v(alt)*v(en)
BN   inn_s 0 v = {vcm_mid} - 0.5m*v(alt)*v(en)
RSP  inp_s inp 1k
RSN  inn_s inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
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
.save v(clk) v(out) v(valid) v(done_a) v(inp) v(inn)
.control
tran 5p 126n
meas tran dn find v(done_a) at=80n
let worst = 0
let bad = 0
if dn lt vh
  let bad = 1
  echo "search not done before the overdrive cycles"
end
let k = 17
while k lt 25
  let tf = 1n + 5n*k + 2.4n
  meas tran tc when v(clk)=$&vh fall=1 td=$&tf
  meas tran to when v(out)=$&vh cross=1 td=$&tf
  let d = to - tc
  let worst = (worst + d + abs(worst - d))/2
  let k = k + 1
end
let tcq_ns = worst*1e9
* a missed decision leaves OUT still, the measure then finds the next cycle's edge: > 5 ns
let tcq_ns = tcq_ns + 10*bad
echo "tcq_ns = $&tcq_ns"
.endc
.end
