stress: terminal voltages of every sg13_lv device, start-up cycles and booster swing
* The whole macro as transistors. VDD and VSHIFT ramp from 0 in 20 ns (power-up); the clock
* starts at 31 ns. Cycles 0-7: common mode VDD (the high input extreme), +/-5 mV alternating;
* cycles 8-11: CAL high (in) at mid common mode, then CAL low (out); cycles 12-15: common mode
* 0.6 V (the low extreme); cycles 16-19: VDD again. Trim code held at mid scale.
* Figures: startup_cycles = clock cycles from the first edge until every later cycle has the
* booster swing VDD - TRKB_BST within 1.30..1.40 V (settled level and peak) and a right decision
* (judged in cycles 0-7, with the first at 0); bst_swing_min_v / bst_swing_max_v over cycles 4-19
* (review R1); max_terminal_v and well_fwd_v from scripts/stress_scan.py over the raw file.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground: the operating point of the whole macro (floating plates,
* SR latch) failed to converge at ss -40 C without it; it leaks 1 nA/V, nothing against the
* bias currents and a 1 ms time constant on the 0.6 pF gate nodes
.options rshunt=1e9
.csparam vh = {vdd/2}
.csparam vdd_c = {vdd}
VDD  vdd 0 pwl(0 0 20n {vdd})
VSH  vshift 0 pwl(0 0 20n {vshift})
VIB  vib 0 pwl(0 0 20n {vdd})
IBIAS vib ibias 5u
* clock pin driven by a sg13g2_buf_4 (tcq counts from the pin, the buffer's output)
VCLK clk_s 0 pulse(0 {vdd} 31n 50p 50p 2.45n 5n)
XBCK clk clk_s vdd 0 sg13g2_buf_4
VALT alt 0 pulse(1 -1 31n 50p 50p 4.95n 10n)
* common mode: follows VDD to cycle 8, mid during CAL, 0.6 V in cycles 12-15, VDD after
BCM  vcm 0 v = (time < 71n) ? v(vdd) : ((time < 91n) ? (0.6 + v(vdd))/2 : ((time < 111n) ? 0.6 : v(vdd)))
BP   inp_s 0 v = v(vcm) + 2.5m*v(alt)
BN   inn_s 0 v = v(vcm) - 2.5m*v(alt)
RSP  inp_s inp 1k
RSN  inn_s inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
BT5  t5 0 v = v(vdd)
VCAL cal 0 pwl(0 0 71n 0 71.05n {vdd} 91n {vdd} 91.05n 0)
* differences the control section reads (its meas takes no v(a,b))
BVD  vdiff 0 v = v(inp) - v(inn)
XTOP vdd 0 vshift ibias inp inn clk cal 0 0 0 0 0 t5 out outb valid ars_top
XLO  out_l out vdd 0 sg13g2_buf_1
XLB  outb_l outb vdd 0 sg13g2_buf_1
XLV  valid_l valid vdd 0 sg13g2_buf_1
.control
tran 5p 131n 0 10p
listing e > stress_listing.txt
write stress.raw
let good_after = 0
let sw_min = 9
let sw_max = 0
let k = 0
while k lt 20
  let tr = 31n + 5n*k
  let tset = tr + 2.3n
  let tend = tr + 2.5n
  meas tran bl find v(xtop.trkb_bst) at=$&tset
  meas tran bmin min v(xtop.trkb_bst) from=$&tr to=$&tend
  let vddk = vdd_c
  let sw = vddk - bl
  let swp = vddk - bmin
  let ok = (sw ge 1.30) & (swp le 1.40)
  if k lt 8
    let tin = tr + 2.3n
    let tout = tr + 4.9n
    meas tran vd find v(vdiff) at=$&tin
    meas tran vo find v(out) at=$&tout
    let ok = ok & ((vd gt 0) eq (vo gt vh))
  end
  if ok eq 0
    let good_after = k + 1
  end
  if k ge 4
    let sw_min = (sw_min + sw - abs(sw_min - sw))/2
    let sw_max = (sw_max + swp + abs(sw_max - swp))/2
  end
  let k = k + 1
end
echo "startup_cycles = $&good_after"
echo "bst_swing_min_v = $&sw_min"
echo "bst_swing_max_v = $&sw_max"
.endc
.end
