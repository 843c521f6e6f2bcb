blk_caltg: calibration short resistance at three common modes, and its off-state load
* On: CAL = VDD, CALB = 0. INP held at the common mode, 10 uA drawn out of INN; R = dV / 10 uA.
* Off: CAL = 0, CALB = VDD; 1 V ac on INP (INN held), C = Im(I) / (2 pi f) at 100 MHz.
.options method=gear reltol=1e-5
.param vmid={(0.6+vdd)/2}
VDD vdd 0 {vdd}
VON  cal1 0 {vdd}
VONB calb1 0 0
VOFF cal0 0 0
VOFFB calb0 0 {vdd}

VLO plo 0 0.6
ILO nlo 0 10u
XLO vdd 0 plo nlo cal1 calb1 ars_caltg
VMI pmi 0 {vmid}
IMI nmi 0 10u
XMI vdd 0 pmi nmi cal1 calb1 ars_caltg
VHI phi 0 {vdd}
IHI nhi 0 10u
XHI vdd 0 phi nhi cal1 calb1 ars_caltg

VAC pof 0 dc {vmid} ac 1
VNO nof 0 {vmid}
XOF vdd 0 pof nof cal0 calb0 ars_caltg

.control
op
let rlo = (v(plo) - v(nlo)) / 10u
let rmi = (v(pmi) - v(nmi)) / 10u
let rhi = (v(phi) - v(nhi)) / 10u
* worst forward bias of a p+ to its n-well while on (each half's far side against its well)
let wf = abs(v(plo) - v(nlo))
let mt = v(vdd)
echo "cal_r_ohm = $&rmi"
echo "cal_r_lo_ohm = $&rlo"
echo "cal_r_hi_ohm = $&rhi"
echo "well_fwd_on_v = $&wf"
echo "max_terminal_v = $&mt"
ac lin 1 100meg 100meg
let cof = -imag(i(VAC)) / (2 * pi * 100e6)
let coff = cof * 1e15
echo "off_cap_ff = $&coff"
.endc
.end
