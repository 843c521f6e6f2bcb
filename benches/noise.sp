noise: preamp input-referred noise at the pins in the track phase, an estimate from .noise (R9)
* ESTIMATE: ngspice has no periodic noise analysis and its devices are silent in transient, so the
* clocked front end is frozen in its track phase and analysed small-signal:
*   pins -> 1 kOhm + 50 fF -> ars_shiftpair (TG on, Cb hung from IN) -> G -> ars_preamp -> VOP, VON,
*   each output loaded by ars_trimdac (mid code) and ars_latch held in reset (LCLK high), as in track.
* vn_mv_rms = output noise of VOP - VON integrated 1 kHz to 10 GHz / low-frequency (a_DM * A),
*   both from this deck (the gain from .ac at 1 MHz, pins to VOP - VON).
* ktc_mv_rms = sqrt(2 kT / Cs) / a_DM: the kT/C of the two floating plates, Cs = Cb in series with
*   the gate capacitance, referred to the pins; Cb and Cg are measured here, not typed in
*   (Cg is the pair's whole differential gate load, overlap Miller included).
* Both at three input common modes (0.6 V, mid, VDD); the figure is the worst of the three.
.options method=gear reltol=1e-4
* default sparse solver: KLU breaks .noise

.param ibias_bench=5u
.param swing_bst=1.35

VDD vdd 0 {vdd}
VSH vshift 0 {vshift}
* bench bias current, from a source tied to VDD
IBIAS vdd ibias {ibias_bench}
XBIAS vdd 0 ibias pb vr ars_bias

* shifter controls held in the track state: TG on, precharge and reset switches off
VTRK trk 0 {vdd}
VTRKB trkb 0 {vdd-swing_bst}
VPRE pre 0 0
VPREB preb 0 {vdd}

* pins: common mode VCM plus +/- half of VDM; VDM is the noise run's input (differential)
VCM cm 0 0.75 ac 0
VDM dm 0 0 ac 0
EINP sp cm dm 0 0.5
EINN sn cm dm 0 -0.5
* source impedance of the line: its noise is the line's, not the comparator's (noisy=0)
RSP sp inp 1k noisy=0
RSN sn inn 1k noisy=0
CIP inp 0 50f
CIN inn 0 50f
XSH vdd 0 inp inn vshift vr trk trkb pre preb gp gn ars_shiftpair

* DC feed for the floating gates: G held at VR + a_CM (VCM - VSHIFT) through 1e9 H. It stands
* for the charge the precharge left on the gate: it sets the level exactly whatever the gate and
* reset-switch leakage (160 pA at VCM 0.6 V, tt, where G sits below ground; a 10 GOhm feed would
* drop 1.6 V), is noiseless, and is open in the band (resonance with Cb + Cg near 5 Hz; at 1 kHz
* its admittance is 2e-5 of the gate capacitance's). The kT/C that precharge leaves is ktc_mv_rms.
VOFS ofs 0 0
EGB gb vr ofs 0 1
LGP gp gb 1e9
LGN gn gb 1e9
* differential test current into the gates (ac only): C = Cb + Cg per side with P at ac ground
IGP 0 gp dc 0 ac 0
IGN gn 0 dc 0 ac 0
* circuit temperature, for kT
BTK tk 0 v=temper

XPRE vdd 0 gp gn pb vop von ars_preamp
* trim code 32 (mid): T5 high, T4..T0 low
XDAC vdd 0 pb 0 0 0 0 0 vdd vop von ars_trimdac
* latch in reset (LCLK high): its input pair loads VOP, VON as in the track phase
XLAT vdd 0 vdd vop von out outb valid ars_latch

.control
set noaskquit
op
let t = v(vdd)
set vddv = "$&t"
let t = (0.6 + v(vdd))/2
set vmid = "$&t"
let t = v(vshift)
set vshv = "$&t"
set acm = 0.9
set ok = 1
set vn_worst = 0
set ktc_worst = 0
set gain_worst = 1e9
set adm_worst = 1e9
set cb_pf = 0
set ncase = 0
foreach vc 0.6 $vmid $vddv
  let ncase = $ncase + 1
  set ncase = "$&ncase"
  alter vcm dc=$vc
  * ---- gate bias VR + a_CM (VCM - VSHIFT), a_CM from .ac at the previous bias ----
  foreach pass 1 2
    let t = $acm*($vc - $vshv)
    set gtgt = "$&t"
    alter vofs dc=$gtgt
    alter vcm acmag=1
    ac lin 1 1e6 1e6
    let t = real(v(gp))
    set acm = "$&t"
    alter vcm acmag=0
  end
  op
  let t = v(tk) + 273.15
  set tkel = "$&t"
  let t = (v(vop) + v(von))/2
  set outcm = "$&t"
  let t = v(gp)
  set vgp = "$&t"
  * gate DC check: the feed sets it exactly
  let t = v(gp) - v(vr) - $gtgt
  set gerr = "$&t"
  * ---- a_DM and a_DM * A: pins to G and to VOP - VON at 1 MHz ----
  alter vdm acmag=1
  ac lin 1 1e6 1e6
  let t = real(v(gp,gn))
  set adm = "$&t"
  let t = real(v(vop,von))
  set gain = "$&t"
  alter vdm acmag=0
  * ---- C = Cb + Cg per side from the gate impedance; Cb = a_DM C, Cs = a_DM (1 - a_DM) C ----
  alter igp acmag=1
  alter ign acmag=1
  ac lin 1 1e6 1e6
  let t = -2/(2*pi*1e6*imag(v(gp,gn)))
  set ctot = "$&t"
  alter igp acmag=0
  alter ign acmag=0
  * ---- noise of VOP - VON, input VDM, 1 kHz to 10 GHz, device totals kept ----
  noise v(vop,von) vdm dec 20 1k 10g 1
  let t = onoise_total
  set onoise = "$&t"
  * the noise run's own gain at 1 kHz, for comparison: lower than at 1 MHz where the leakage
  * conductance of the reset nMOS at G (G near or below ground, hot) puts a high-pass corner
  * at a few kHz; the figure uses the 1 MHz plateau
  setplot previous
  let t = onoise_spectrum[0]/inoise_spectrum[0]
  set gain_noise = "$&t"
  let t = onoise_spectrum[length(frequency)-1]
  set onoise_hf = "$&t"
  * ---- figures for this common mode ----
  let gabs = abs($gain)
  let vn = $onoise/gabs*1e3
  let cs = $adm*(1 - $adm)*$ctot
  let ktc = sqrt(2*1.380649e-23*$tkel/cs)/abs($adm)*1e3
  let cbv = $adm*$ctot
  echo "case $ncase: vcm $vc V, a_CM $acm, G $vgp V (error $gerr V), out CM $outcm V"
  echo "  a_DM $adm, a_DM*A $gain (noise run $gain_noise), Cb+Cg $ctot F, Cb $&cbv F"
  echo "  onoise $onoise V rms, at 10 GHz $onoise_hf V/rtHz; vn $&vn mV; ktc $&ktc mV"
  if gabs < 0.1
    set ok = 0
  end
  if abs($gerr) > 0.5e-3
    echo "ERROR: gate bias not found at vcm $vc"
    set ok = 0
  end
  if $onoise <= 0
    set ok = 0
  end
  let t = vn
  set vn_$ncase = "$&t"
  let t = ktc
  set ktc_$ncase = "$&t"
  if vn > $vn_worst
    set vn_worst = "$&vn"
  end
  if ktc > $ktc_worst
    set ktc_worst = "$&ktc"
  end
  if gabs < $gain_worst
    set gain_worst = "$&gabs"
  end
  if $adm < $adm_worst
    set adm_worst = $adm
  end
  let t = cbv*1e12
  set cb_pf = "$&t"
end
if $ok = 1
  echo "vn_mv_rms = $vn_worst"
  echo "ktc_mv_rms = $ktc_worst"
  echo "gain_adm_a = $gain_worst"
  echo "adm = $adm_worst"
  echo "cb_pf = $cb_pf"
else
  echo "ERROR: gain or noise not found"
end
.endc
.end
