power: AwareRailSlicer power from VDD, VSHIFT and IBIAS at 200 MS/s
* The whole macro as transistors, booster and trim DAC included, deciding +/-5 mV alternating at
* mid common mode with the trim code held at mid scale (T5..T0 = 100000) and CAL low. Average
* over 16 cycles (21 ns to 101 ns) after start-up. The digital pins are driven by bench sources
* (their stdcell input buffers are inside the macro and counted in VDD).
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
BP   inp_s 0 v = {vcm_mid} + 2.5m*v(alt)
BN   inn_s 0 v = {vcm_mid} - 2.5m*v(alt)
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
.save i(vdd) i(vsh) i(vib) v(ibias) v(out)
.control
tran 5p 101n
meas tran ivdd avg i(vdd) from=21n to=101n
meas tran ivsh avg i(vsh) from=21n to=101n
meas tran vib avg v(ibias) from=21n to=101n
* ngspice gives a source's current flowing into its + terminal: a supply's is negative
let p_vdd = -ivdd*vdd_c
let p_vsh = -ivsh*vsh_c
let p_ib = 5u*vib
let p_mw = (p_vdd + p_vsh + p_ib)*1e3
let p_vdd_uw = p_vdd*1e6
let p_vsh_uw = p_vsh*1e6
let p_ib_uw = p_ib*1e6
echo "power_vdd_uw = $&p_vdd_uw"
echo "power_vshift_uw = $&p_vsh_uw"
echo "power_ibias_uw = $&p_ib_uw"
echo "power_mw = $&p_mw"
.endc
.end
