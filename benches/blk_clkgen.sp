ars_clkgen block bench: TRK delay, PRE-to-TRK gap, LCLK after the input TG is off, power
* Figures over cycles 4..6: trk_delay_ps CLK pin to TRK (rise, VDD/2); pre_trk_gap_ps PRE fall
* to TRK rise (VDD/2), preb_trk_gap_ps the same for PREB rise; lclk_after_tg_ps TRKB_BST back
* above VDD - 0.3 V (TG off) to LCLK fall (VDD/2); pre_during_track_v the highest PRE seen
* while TRKB_BST is below VDD - 0.3 V; lclk_rise_delay_ps CLK pin to LCLK rise (VDD/2); max_terminal_v over every clkgen MOS; power_uw the
* clkgen VDD pin (loads included, booster excluded).
* CLK from a kit sg13g2_buf_4 fed by a 50 ps-edge pulse; the booster is the real cell.
* VALID is a bench stand-in for the latch: rises 0.65 ns after CLK falls (about 0.5 ns after
* LCLK falls), falls 50 ps after CLK rises (when LCLK rises), through 1 kOhm and 50 fF.
.param vin=0.6
.options method=gear reltol=1e-4
VSS vss 0 0
VDDC vddc vss pwl(0 0 1n {vdd})
VDDB vddb vss pwl(0 0 1n {vdd})
VDDL vddl vss pwl(0 0 1n {vdd})
VSH vsh vss pwl(0 0 1n {vshift})
VCK ck vss pulse(0 {vdd} 6n 50p 50p 2.45n 5n)
XBUF clk ck vddl vss sg13g2_buf_4
VVS vals vss pulse(0 {vdd} 9.15n 40p 40p 1.86n 5n)
RV vals valid 1k
CV valid vss 50f
XC vddc vss clk valid trkb trk lclk pre preb ars_clkgen
XB vddb vss vsh trk trkb ars_booster
* loads: input TG pMOS (gate TRKB_BST) and nMOS (gate TRK), shifter precharge nMOS (PRE) and
* pMOS (PREB), latch LCLK load and wire-load estimates
VIN vinn vss {vin}
XL1 vinn trkb vinn vinn sg13_lv_pmos w=4u l=0.4u ng=1 m=1
XL2 vinn trkb vinn vinn sg13_lv_pmos w=4u l=0.4u ng=1 m=1
CWB trkb vss 15f
XN1 vinn trk vinn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XN2 vinn trk vinn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XR1 vss pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XR2 vss pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XQ1 vsh preb vsh vsh sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XQ2 vsh preb vsh vsh sg13_lv_pmos w=8u l=0.13u ng=1 m=1
CLL lclk vss 30f
CWT trk vss 10f
.save v(clk) v(trk) v(trkb) v(lclk) v(pre) v(preb) v(valid) v(vddc) v(vss) i(VDDC)
.save v(xc.c1b) v(xc.nl1) v(xc.np1) v(xc.nx) v(xc.sns) v(xc.snsb) v(xc.x)
.control
tran 1p 36.2n
let vd = v(vddc)[length(v(vddc))-1]
let vh = vd/2
let vtg = vd - 0.3
* worst over the settled cycles 4, 5 and 6
let tdr = 0
let tdf = 0
let gmin = 1
let gbmin = 1
let lmin = 1
let lrise = 0
let k = 4
while k < 7
  let tr = 6n + (k-1)*5n - 0.3n
  meas tran tc when v(clk)=vh rise=1 from=$&tr
  meas tran tt when v(trk)=vh rise=1 from=$&tr
  meas tran tp when v(pre)=vh fall=1 from=$&tr
  meas tran tpb when v(preb)=vh rise=1 from=$&tr
  meas tran tlr when v(lclk)=vh rise=1 from=$&tr
  meas tran tcf when v(clk)=vh fall=1 from=$&tc
  meas tran ttf when v(trk)=vh fall=1 from=$&tc
  meas tran tg when v(trkb)=vtg rise=1 from=$&tcf
  meas tran tl when v(lclk)=vh fall=1 from=$&tcf
  if tt - tc > tdr
    let tdr = tt - tc
  end
  if ttf - tcf > tdf
    let tdf = ttf - tcf
  end
  if tt - tp < gmin
    let gmin = tt - tp
  end
  if tt - tpb < gbmin
    let gbmin = tt - tpb
  end
  if tlr - tc > lrise
    let lrise = tlr - tc
  end
  if tl - tg < lmin
    let lmin = tl - tg
  end
  let k = k + 1
end
* PRE high while TRKB_BST is below VDD - 0.3 V (the TG conducting): worst PRE level seen
let ovl = vecmax(v(pre) * (v(trkb) lt vtg) * (time gt 10n))
meas tran ivdd avg i(VDDC) from=21n to=36n
let pw = -ivdd*vd*1e6
let trkd = tdr*1e12
let trkdf = tdf*1e12
let gap = gmin*1e12
let gapb = gbmin*1e12
let lat = lmin*1e12
echo "trk_delay_ps = $&trkd"
echo "trk_fall_delay_ps = $&trkdf"
echo "pre_trk_gap_ps = $&gap"
echo "preb_trk_gap_ps = $&gapb"
echo "lclk_after_tg_ps = $&lat"
let lrd = lrise*1e12
echo "lclk_rise_delay_ps = $&lrd"
echo "pre_during_track_v = $&ovl"
echo "power_uw = $&pw"
* stress: every pair of terminals of every clkgen MOS, whole run
set nl = ( xc.c1b clk vddc vddc xc.c1b clk vss vss trk xc.c1b vddc vddc trk xc.c1b vss vss xc.sns trkb vddc vddc xc.sns trkb vss vss xc.snsb xc.sns vddc vddc xc.snsb xc.sns vss vss lclk xc.c1b vddc vddc lclk xc.snsb vddc vddc lclk xc.snsb xc.nl1 vss xc.nl1 xc.c1b vss vss xc.x valid vddc vddc xc.x xc.snsb vddc vddc xc.x xc.snsb xc.nx vss xc.nx valid vss vss xc.np1 clk vddc vddc pre xc.x xc.np1 vddc pre clk vss vss pre xc.x vss vss preb pre vddc vddc preb pre vss vss )
let ndev = 22
let i = 0
let mst = 0
while i < ndev
  let ka = 0
  while ka < 3
    let kb = ka + 1
    while kb < 4
      let ia = 4*i + ka + 1
      let ib = 4*i + kb + 1
      set na = $nl[$&ia]
      set nb = $nl[$&ib]
      let dd = vecmax(abs(v($na) - v($nb)))
      if dd > mst
        let mst = dd
      end
      let kb = kb + 1
    end
    let ka = ka + 1
  end
  let i = i + 1
end
echo "max_terminal_v = $&mst"
.endc
.end
