stress_trim: terminal voltages of every sg13_lv device while each trim bit is raised and lowered
* The whole macro as transistors (ars_top) during a calibration, CAL high. VDD and VSHIFT ramp
* from 0 in 20 ns as in the stress bench (from an operating point, rshunt would leave the
* booster's floating well W4 near 0 V for tens of ns); the clock runs at 200 MS/s from 21 ns. The
* trim code starts at 0; in cycle 3 + k bit k rises at the CLK rise and falls at the CLK fall
* 2.5 ns later (k = 0 .. 5), as the search sets and clears bits. Each trim pin is driven as
* ars_cal's flops would drive it: a sg13g2_buf_1 fed by a 100 ps edge, through 10 fF of wire.
* (The stress bench holds the code fixed, so no trim bit changes there.)
* Figures: max_terminal_v and the junction figures (from the first CLK edge, 21 ns) from
* scripts/stress_scan.py over the raw file.
.include $ROOT/cells/ars_core.spice
.include $ROOT/cells/ars_top.spice
* 1 GOhm from every node to ground, as in the other whole-macro benches (the floating plates'
* operating point)
.options rshunt=1e9
.param vcm_mid = {(0.6 + vdd)/2}
VDD  vdd 0 pwl(0 0 20n {vdd})
VSH  vshift 0 pwl(0 0 20n {vshift})
IBIAS vdd ibias 5u
* clock pin driven by a sg13g2_buf_4, as in the other whole-macro benches
VCLK clk_s 0 pulse(0 {vdd} 21n 50p 50p 2.45n 5n)
XBCK clk clk_s vdd 0 sg13g2_buf_4
* CAL high throughout: the inputs shorted at mid common mode, as during the search
VCAL cal 0 pwl(0 0 20n {vdd})
VCM  vcm 0 pwl(0 0 20n {vcm_mid})
RSP  vcm inp 1k
RSN  vcm inn 1k
CSP  inp 0 50f
CSN  inn 0 50f
* trim pins: 100 ps edges into a sg13g2_buf_1 each, 10 fF of wire on its output; bit k high from
* the CLK rise of cycle 3 + k (36 ns + 5 ns k) to the CLK fall after it
VT0  t0_s 0 pulse(0 {vdd} 36n 100p 100p 2.4n 100n)
VT1  t1_s 0 pulse(0 {vdd} 41n 100p 100p 2.4n 100n)
VT2  t2_s 0 pulse(0 {vdd} 46n 100p 100p 2.4n 100n)
VT3  t3_s 0 pulse(0 {vdd} 51n 100p 100p 2.4n 100n)
VT4  t4_s 0 pulse(0 {vdd} 56n 100p 100p 2.4n 100n)
VT5  t5_s 0 pulse(0 {vdd} 61n 100p 100p 2.4n 100n)
XD0  t0 t0_s vdd 0 sg13g2_buf_1
XD1  t1 t1_s vdd 0 sg13g2_buf_1
XD2  t2 t2_s vdd 0 sg13g2_buf_1
XD3  t3 t3_s vdd 0 sg13g2_buf_1
XD4  t4 t4_s vdd 0 sg13g2_buf_1
XD5  t5 t5_s vdd 0 sg13g2_buf_1
CW0  t0 0 10f
CW1  t1 0 10f
CW2  t2 0 10f
CW3  t3 0 10f
CW4  t4 0 10f
CW5  t5 0 10f
XTOP vdd 0 vshift ibias inp inn clk cal t0 t1 t2 t3 t4 t5 out outb valid ars_top
* load on the outputs: a stdcell input each, which drives 10 fF of wire like the trim pins'
* drivers (an output with no load at all is no user's circuit: left bare, the load cell's own output
* stage read 1.48 V d-s at ss, 1.32 V, -40 C, a kit cell's edge, not the macro's)
XLO  out_l out vdd 0 sg13g2_buf_1
XLB  outb_l outb vdd 0 sg13g2_buf_1
XLV  valid_l valid vdd 0 sg13g2_buf_1
CLO  out_l 0 10f
CLB  outb_l 0 10f
CLV  valid_l 0 10f
.control
tran 5p 67n 0 10p
listing e > stress_listing.txt
write stress.raw
.endc
.end
