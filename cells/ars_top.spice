* ars_top: the AwareRailSlicer macro (hand-written). CLK enters the clock generator directly (no
* stdcell buffer on the clock path, review F1); the other digital pins pass sg13g2_stdcell buffers; bias, clock generator, trim DAC and calibration switch around the core.
* Ports as in the architecture's cell table. CAL high shorts INP to INN; T5..T0 is the trim code
* from ars_cal (Tk = 1 steers bit k's current to VOP).
.subckt ars_top VDD VSS VSHIFT IBIAS INP INN CLK CAL T0 T1 T2 T3 T4 T5 OUT OUTB VALID
* CAL and CALB drive the calibration switch's wide gates, which the input steps couple into:
* the stress bench at ff saw an inv_1 output kicked past its rail (1.47 V d-s), so x4 drive
xbcal CALI CAL VDD VSS sg13g2_buf_4
xical CALB CALI VDD VSS sg13g2_inv_4
xbt0  TI0 T0 VDD VSS sg13g2_buf_1
xbt1  TI1 T1 VDD VSS sg13g2_buf_1
xbt2  TI2 T2 VDD VSS sg13g2_buf_1
xbt3  TI3 T3 VDD VSS sg13g2_buf_1
xbt4  TI4 T4 VDD VSS sg13g2_buf_1
xbt5  TI5 T5 VDD VSS sg13g2_buf_1
xbias VDD VSS IBIAS PB VR ars_bias
xclk  VDD VSS CLK VALIDI TRKB_BST TRK LCLK PRE PREB ars_clkgen
xcal  VDD VSS INP INN CALI CALB ars_caltg
xdac  VDD VSS PB TI0 TI1 TI2 TI3 TI4 TI5 VOP VON ars_trimdac
xcore VDD VSS VSHIFT VR INP INN PB TRK TRKB_BST LCLK PRE PREB VOP VON OUTI OUTBI VALIDI ars_core
* preamp output equalizer during PRE (after the decision, until the next track): the latch's
* decision kicks VOP - VON and the preamp's output (about 1.7 ns) kept part of it into the next
* decision, a memory of the last decision of 1.63 mV at the pins at tt (thresholds after a 0 and
* after a 1, model_core); with it 0.81 mV, what is left being the plates' ISI (doc/failures.md).
* Outside the drawn core for now: the preamp's leaf is drawn without it.
xeq   VOP PRE VON VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* outputs leave through stdcell buffers, so the latch never sees the pin load; x1, not x2: the
* x2's faster edges kicked the next stdcell's own output to 1.4517 V at ff -40 C (stress, its
* nMOS d-s), 1.4455 V behind an x1 (a copy of the stress run; doc/failures.md)
xbo   OUT OUTI VDD VSS sg13g2_buf_1
xbob  OUTB OUTBI VDD VSS sg13g2_buf_1
xbv   VALID VALIDI VDD VSS sg13g2_buf_1
* wire-load estimates (schematic only)
cw_pb  PB VSS 10f
cw_vr  VR VSS 10f
cw_lck LCLK VSS 10f
cw_trk TRK VSS 10f
.ends ars_top
