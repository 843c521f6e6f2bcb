offset_trim: trim search, residual, untrimmed offset, CM shift, DAC range and step (deck of the offset_trim command)
* Not run alone: scripts/offset_trim.py puts signoff's header and cells in front of it (one
* mismatch sample a run) and sets the parameters below. The whole macro as transistors; the
* logic in d_cosim is ars_cal with the bench's input search (benches/ars_offset_logic.sv).
* held = 1: no search; the T pins take the fixed code `code` (found by an earlier run at the other
* temperature end) for pass 0, and the logic's 32 for the untrimmed pass 3 that follows;
* short = 1: only pass 0 (the 1.0 V stretch).
* full = 0 (CI): passes 0 to 3, the transient ends after pass 3's read (held: pass 0 alone); full =
* 1 (make offset-full) goes on to passes 4 to 6 (DAC range and step at the pins, residual with 2 mV
* left on the line during CAL) and, held, to pass 3 (the untrimmed offset at the other end). The
* schedule is the same, so the passes CI reads read the same in both.
* Pass p's result is read 2.5 ns after the clock rise that resolves its last bit.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground: the operating point of the whole macro (floating plates,
* SR latch) failed to converge at ss -40 C without it; it leaks 1 nA/V, nothing against the
* bias currents and a 1 ms time constant on the 0.6 pF gate nodes
.options rshunt=1e9
.param held = 0 code = 32
.param short = 0
.param full = 0
.csparam fullc = {full}
.csparam shortc = {short}
.param vcm_mid = {(0.6 + vdd)/2}
.csparam vh = {vdd/2}
.csparam vdd_c = {vdd}
.csparam heldc = {held}
VDD  vdd 0 {vdd}
VSH  vshift 0 {vshift}
IBIAS vdd ibias 5u
* clock pin driven by a sg13g2_buf_4 (tcq counts from the pin, the buffer's output)
VCLK clk_s 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
XBCK clk clk_s vdd 0 sg13g2_buf_4
VRST rst_n 0 pwl(0 0 12n 0 12.05n {vdd})
* common mode by pass: mid, 0.6 V for pass 1, VDD for pass 2, mid after (jumps between a pass's
* read and the next pass's guard cycles)
VCM  vcm 0 pwl(0 {vcm_mid} 158.6n {vcm_mid} 158.7n 0.6 208.6n 0.6 208.7n {vdd} 258.6n {vdd} 258.7n {vcm_mid})
* 2 mV left on the line during the second calibration (after pass 5's read until pass 6)
VLIV live 0 pwl(0 0 388.8n 0 388.9n 2m 471n 2m 471.1n 0)
* input DAC of the search: +/-16 mV (or +/-64 mV with wide) for codes 0..1023, 0 V at 512
BDAC vdac 0 v = (1 + 3*v(wide_a)/{vdd})*16m*((v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64
+ + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0))/{vdd} - 512)/512
BP   inp_s 0 v = v(vcm) + 0.5*(v(vdac) + v(live))
BN   inn_s 0 v = v(vcm) - 0.5*(v(vdac) + v(live))
RSP  inp_s inp 1k
RSN  inn_s inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
* trim pins: the logic's code, or the held code (but the logic's 32 in the untrimmed pass)
BT5  t5 0 v = ({held} && v(wide_a) < {vdd/2}) ? {vdd}*floor({code}/32 - 2*floor({code}/64)) : v(t5_a)
BT4  t4 0 v = ({held} && v(wide_a) < {vdd/2}) ? {vdd}*floor({code}/16 - 2*floor({code}/32)) : v(t4_a)
BT3  t3 0 v = ({held} && v(wide_a) < {vdd/2}) ? {vdd}*floor({code}/8 - 2*floor({code}/16)) : v(t3_a)
BT2  t2 0 v = ({held} && v(wide_a) < {vdd/2}) ? {vdd}*floor({code}/4 - 2*floor({code}/8)) : v(t2_a)
BT1  t1 0 v = ({held} && v(wide_a) < {vdd/2}) ? {vdd}*floor({code}/2 - 2*floor({code}/4)) : v(t1_a)
BT0  t0 0 v = ({held} && v(wide_a) < {vdd/2}) ? {vdd}*floor({code} - 2*floor({code}/2)) : v(t0_a)
BCL  calp 0 v = {held} ? 0 : v(cal_a)
XTOP vdd 0 vshift ibias inp inn clk calp t0 t1 t2 t3 t4 t5 out outb valid ars_top
XLO  out_l out vdd 0 sg13g2_buf_1
XLB  outb_l outb vdd 0 sg13g2_buf_1
XLV  valid_l valid vdd 0 sg13g2_buf_1
* held mode for the logic: no calibration, pass 0 alone
VHLD hld 0 {held*vdd}
AADC [clk rst_n out hld] [clk_d rst_d dec_d held_d] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ALOG [clk_d rst_d dec_d held_d] [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d wide_d
+ c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ars_offset_logic.vvp"]
ADAC [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d wide_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [cal_a t5_a t4_a t3_a t2_a t1_a t0_a done_a wide_a c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.save v(vdac) v(done_a) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(wide_a) v(out)
.control
* reltol 1e-3 and a 50 ps print step (the step limit): the short run at tt 1.0 V found the same
* trim code and pass 0 as with reltol 1e-4 and 5 ps, in 0.47 of the time (doc/failures.md, CI time)
option reltol=1e-3
* trapezoidal integration here (signoff's header sets gear): passes 0 to 3, the code and the held
* pass 0 read the same as with gear in tt sample 7 and ss samples 2 and 9 but one 0.25 mV apart
* (the search's own scatter), in 0.75 of the time (doc/failures.md, CI time)
option method=trap
* when Newton, gmin stepping and source stepping all fail to find the operating point (as at tt,
* 1.0 V, sample 5), it comes from a 10 ns transient with the sources held (ngspice's optran); a run
* whose operating point converged before is unchanged
optran 1 1 1 50p 10n 0
if heldc eq 1
  if fullc eq 1
    tran 50p 130n
  else
    tran 50p 80n
  end
else
  if shortc eq 1
    tran 50p 160n
  else
    if fullc eq 1
      tran 50p 525n
    else
      tran 50p 310n
    end
  end
end
* the read times of passes 0..6 (pass 0 at 78.5 ns when held), and their steps in codes:
* 8-bit passes resolve 4 codes, the 6-bit passes 4 and 5 16
let tread = vector(7)
let tread[0] = 158.5n - 80n*heldc
let tread[1] = 208.5n
let tread[2] = 258.5n
let tread[3] = 308.5n - 180n*heldc
let tread[4] = 348.5n
let tread[5] = 388.5n
let tread[6] = 523.5n
let ncode = vector(7)
let ncode = ncode*0 + 4
let ncode[4] = 16
let ncode[5] = 16
let offsv = vector(7)
let p = 0
let plast = 6
if shortc eq 1
  let plast = 0
end
if heldc eq 1
  let plast = 3*fullc
end
if shortc eq 0
  if fullc eq 0
    let plast = 3
  end
end
while p le plast
  if heldc eq 1
    if p eq 1
      let p = 3
    end
  end
  let tr = tread[p]
  meas tran vx find v(vdac) at=$&tr
  meas tran wx find v(wide_a) at=$&tr
  let lsb = (1 + 3*(wx gt vh))*16m/512*ncode[p]
  let offsv[p] = (vx + lsb/2)*1e3
  let p = p + 1
end
let o0 = offsv[0]
let o1 = offsv[1]
let o2 = offsv[2]
let o3 = offsv[3]
let o4 = offsv[4]
let o5 = offsv[5]
let o6 = offsv[6]
echo "pass0_mv = $&o0"
if heldc eq 1
  if fullc eq 1
    echo "pass3_mv = $&o3"
  end
end
if shortc eq 0
  echo "pass1_mv = $&o1"
  echo "pass2_mv = $&o2"
  echo "pass3_mv = $&o3"
  if fullc eq 1
    echo "pass4_mv = $&o4"
    echo "pass5_mv = $&o5"
    echo "pass6_mv = $&o6"
  end
end
if heldc eq 0
  meas tran k5 find v(t5) at=155n
  meas tran k4 find v(t4) at=155n
  meas tran k3 find v(t3) at=155n
  meas tran k2 find v(t2) at=155n
  meas tran k1 find v(t1) at=155n
  meas tran k0 find v(t0) at=155n
  meas tran dn find v(done_a) at=155n
  let code = (32*(k5 gt vh) + 16*(k4 gt vh) + 8*(k3 gt vh) + 4*(k2 gt vh) + 2*(k1 gt vh) + (k0 gt vh))
  let dn = dn gt vh
  echo "search_done = $&dn"
  echo "trim_code = $&code"
end
.endc
.end
