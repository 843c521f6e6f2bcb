# AwareRailSlicer: datasheet

A clocked comparator macro for IHP SG13G2, sg13_lv devices only. It decides at 200 MS/s with an
input common mode from 0.6 V to VDD, from 1.08 V to 1.32 V and from -40 C to 105 C. It is made
for the lane receivers and signal-detect paths of Ethernet PHYs. Its offset is trimmed on chip by
a 6-bit DAC and a successive-approximation search (`ars_cal`).

This is a reference manual. The design chapters describe the circuit as it stands in the
project's files (cells/, rtl/, model/, layout/, benches/). Every figure in them names the bench,
corner and run, or the file, it comes from. The figures that gate the macro are in
[Results](#results), which is filled from the final CI run (`signoff run signoff/ars.toml` and
`signoff run signoff/ars_core.toml`). A row not met there is listed in `signoff/pending` with its
best figure and the reason.

Contents: Features; Block diagram; One cycle; Blocks; Pins; Operating conditions; Power-up and
calibration; Temperature and re-trim; What changed from the reference technique; Model; Layout;
Results; Plots; Documents.

## Features

- Input common mode 0.6 V to VDD on a pMOS input pair, through a switched-capacitor level shifter
  (a cap_cmim plate charged to VSHIFT = 0.75 V, hung from the input while CLK is high).
- Decision at the falling edge of CLK; reset while CLK is high; OUT held until the next decision;
  VALID high once the latch has decided.
- A clock booster whose swing (VDD - TRKB_BST, about 1.35 V) does not follow VDD (design review
  R1), sized for the stress row's 1.45 V across any two terminals of any device.
- Offset trim: 6-bit binary-weighted current DAC on the preamplifier outputs, a transmission gate
  that shorts INP to INN during calibration, and `ars_cal` (SystemVerilog, for synthesis) that
  searches the code in 13 clock cycles.
- Supplies: VDD, VSHIFT (0.75 V, fed from outside) and a 5 uA bias current into IBIAS.
- A timed real-number SystemVerilog model (`model/ars_model.sv`) for system simulation.

## Block diagram

```
Signal path:

 INP --+                                                         T5..T0 (buf_1 each)
       |                                                              |
       +-->[ars_shiftpair]--VGP-->+                             [ars_trimdac]
           (INP side, INN side)   +-->[ars_preamp]--VOP, VON--+-------+
 INN --+-->[ars_shiftpair]--VGN-->+                           |
       |        ^   ^   ^   ^              ^ PB               +-->[ars_latch]--> OUT, OUTB, VALID
       |   VSHIFT  VR  TRK  PRE, PREB                                 ^  LCLK       (buf_1 each)
       |           TRKB_BST                                           |
       +--[ars_caltg]-- shorts INP to INN while CAL is high (CAL through buf_4, inv_4)

Clocks and bias:

 CLK (pin, no buffer) ----+
 VALID (from the latch) --+-->[ars_clkgen]--> TRK, LCLK, PRE, PREB
 TRKB_BST ----------------+
 VSHIFT, TRK -------------->[ars_booster]--> TRKB_BST (VDD while idle, about VDD - 1.35 V while tracking)
 IBIAS (5 uA) ------------->[ars_bias]-----> PB (preamp tail, trim DAC), VR (reset level of the gates)
```

`ars_core` (hand-written SPICE, `cells/ars_core.spice`) holds the drawn core: booster, shifter
pair, preamplifier and latch. `ars_top` (`cells/ars_top.spice`) adds the bias cell, the clock
generator, the trim DAC, the calibration switch and sg13g2_stdcell buffers on every digital pin
except CLK. Each leaf is one xschem schematic under `cells/`; `ars_booster` and `ars_clkgen` are
typed out from device tables (`cells/gen/tab_booster.py`, `cells/gen/tab_clkgen.py`) that hold the
reason for each size. `ars_cal` (`rtl/ars_cal.sv`) is not inside the macro: the lane's logic
instances it beside the macro (see Power-up and calibration).

## One cycle

The clock period is 5 ns with 50 % duty. The sample instant is the CLK fall.

| phase | clock generator | shifters | preamplifier | latch |
|---|---|---|---|---|
| CLK rises | PREB off four gates after CLK, PRE five gates after, TRK six gates after; LCLK rises with CLK | precharge and reset off, then the boosted switch on | gates move to VR + a (VIN - VSHIFT) | LCLK high: reset; OA, OB low; VALID falls during the reset phase and is low by the CLK fall |
| CLK high (2.5 ns) | TRKB_BST about 1.35 V below VDD | track: each plate hangs from its input | amplifies the difference | reset; OUT held by the keepers |
| CLK falls | TRK falls two gates after CLK; the booster releases TRKB_BST to VDD | switch off: G holds the sample | static input | LCLK falls only once TRKB_BST is back high (switch off), then regenerates |
| CLK low | PRE on once VALID is high and TRKB_BST is high | plate back to VSHIFT, G back to VR | gates at VR | OUT and OUTB follow the decision and hold |

If the latch is still undecided when CLK rises again, PRE never came in that cycle, the plates
keep their charge and the next cycle is unharmed (architecture, "One cycle").

## Blocks

Sizes are W / L in um (ng fingers where more than one). The reasons are those written beside each
device in its schematic (`cells/*.sch`, the `T {...}` texts) or device table; the sizes are those of
the netlists that `make` writes to `build/cells/`.

### Clock booster (ars_booster)

Two cap_cmim capacitors, C1 and C2, charge to VSHIFT while TRK is low. While TRK is high they are
stacked between VDD and TRKB_BST, so VDD - TRKB_BST = 2 VSHIFT Cs / (Cs + Cload), about 1.35 V at
any VDD (design review R1). TRKB_BST drives the gates of both input-switch pMOS. Its phases: B
(idle: S1, S3, S4, S6 on), A (track: S5, S7 on, S8 off), and AB/AN, which lift T1 through S2. A
rises only after BB is high, so S1 and S4 are off first; S7 opens and S8 closes on the same edge of
A. The logic gates inside are sized against the kicks that the 1.35 V edges couple into them.

| device | size | reason |
|---|---|---|
| C1, C2 | cap_cmim 34 x 34 (about 1.75 pF each) | sets the swing against the load; the macro loads TRKB_BST more than blk_booster does, so 34 um: the macro swing 1.31 to 1.34 V at ss and ff (stress), 31 um gave 1.29 V |
| S1 (T1 to VSHIFT, idle) | pMOS 20 / 0.13 (5) | Vsg only 0.75 V: wide, to restore C1 within the idle phase at ss -40 C; n-well on T1 |
| S4 (T2 to VSHIFT, idle) | pMOS 20 / 0.13 (5) | as S1; its n-well W4 follows the higher of T2 and VSHIFT (MW4T, MW4S), after a 0.43 V forward bias on a VSHIFT well in the first cut (F2) |
| S5 (stack middle) | nMOS 12 / 0.22 (3) | Vgs only about VSHIFT with back bias; L 0.22 has the lower Vth at ss |
| S5P | pMOS 4 / 0.13 (2) | helps S5 once TRKB_BST is low |
| S7 (stack to output) | nMOS 4 / 0.13 (2) | Vgs 1.35 V; at 6 um its channel charge kicked the swing to 1.417 V on the release (ss -40 C) |
| S8, S8A (output to VDD) | pMOS 12 / 0.13 (3), 6 / 0.13 (2) | S8 returns the output on the A edge; S8A starts on TRK, one stage sooner, and leaves B2 at -0.31 V, not -0.42 V (n+ row 0.4 V) |
| MAIP, MAIN (A driver) | 6 / 0.13 (2), 12 / 0.13 (3) | 100 fF of switch gates; a faster up edge kicked TRKB_BST 0.1 V over VDD (ff -40 C) |
| MAH | pMOS 2 / 0.13 | holds A at VDD while TRKB_BST is low |

The swing sets both the input switch's gate drive and the stress margin. Its rows
(booster_swing_peak at most 1.40 V, booster_swing_settled at least 1.30 V, and the same under
mismatch) run on blk_booster at every corner, and a planted fault (the capacitors charged from VDD
instead of VSHIFT) must fail the peak row.

### Level shifter pair (ars_shiftpair)

Both shifters sit in one leaf, so that the layout can interdigitate the units of the two
capacitors. On each side, Cb holds VSHIFT - VR from the precharge phase; while TRK is high the
boosted transmission gate hangs Cb from the input, so the pair's gate sits at
G = VR + a (VIN - VSHIFT). The differential gain a_DM = Cb / (Cb + Cg) is only 0.54 to 0.59, since
the wide input pair loads G with about 0.54 pF (schematic text). VDD is a port only; no device
here uses it.

| device | size | reason |
|---|---|---|
| Cb (each side) | 4 units of cap_cmim 10.48 x 10.48 (4 x 166.4 fF = 665.7 fF) | the largest Cb that keeps ISI at most 2 % at ss -40 C in a 1.0 ns PRE; PLUS (top plate) on G, MINUS on the driven plate |
| input TG pMOS | 4 / 0.2 | 1.35 kOhm against 2.2 kOhm at L 0.4 (ss 1.08 V, VIN 0.6 V); n-well on IN, no back bias |
| input TG nMOS | 2 / 0.13 | carries the low common mode at high VDD; light load on TRK |
| dummies | nMOS 1 / 0.13, pMOS 2 / 0.2 | half of each switch, shorted on the plate, opposite phase: take back the switch's channel charge (R2) |
| precharge pMOS | 24 / 0.13 (4) | sets most of the (Rpre + Rrst) Cb loop, 0.26 ns at ss -40 C; 20 um left 2.7 % ISI at ss on the extracted leaf, 24 um 1.44 %; n-well on the plate, not on VSHIFT (worst p+ forward bias 0.15 V) |
| reset nMOS (G to VR) | 24 / 0.13 (4) | a quarter of the loop's resistance; its charge at PRE off is signal-free |

### Preamplifier (ars_preamp)

A pMOS pair in weak inversion on a 120 uA tail, with its n-wells on the common source, and nMOS
loads in triode (gate at VDD) with a short rhigh in series. VOP - VON = +A (VGP - VGN). A = gm
Rload: blk_preamp gain_a 3.48 at tt, 3.74 at ss, 3.55 at ff (the preamp of c5c3e35, design review
R4).

| device | size | reason |
|---|---|---|
| tail | pMOS 208 / 0.5 (52) | 26 copies of the bias cell's PB-diode fingers: 120 uA; Vdsat about 0.1 V keeps Vsd at least 0.15 V at ss -40 C with the gates at VIN = VDD (R5); L 0.5 for output resistance at low Vsd |
| pair (each side) | pMOS 160 / 0.3 (32) | gm/Id 20 at tt, 16 at ff 105 C, which a_DM A needs; sigma(Vos) about 0.3 mV; n-well on the common source |
| loads | nMOS 2 / 1.3, gate at VDD | about 2.2 kOhm at tt; resistance rises with temperature |
| load series resistors | rhigh 4 / 1.5, about 0.55 kOhm | -2300 ppm/K and an ss-high, ff-low spread offset the nMOS part: output common mode 0.2 V +/- 0.02 V over tt, ss, ff |
| band-limit capacitors | cap_cmim 8 x 8, about 97 fF | output pole near 0.5 GHz cuts the noise integrated to 10 GHz (R9), still about 6 tau in the track |

An nMOS (2 / 0.13) in ars_top joins VOP and VON during PRE, after each decision until the next
track. Without it the latch's decision, kicked back onto VOP and VON, stayed partly on the
preamp's output into the next decision: the thresholds after a 0 and after a 1 were 1.63 mV apart
at the pins at tt, and 0.81 mV with it, what is left being the plates' ISI (model_core in scratch
copies of its run, tt, outside CI; doc/failures.md). It sits outside the drawn core for now.

### Latch (ars_latch)

A StrongARM latch with a pMOS input pair, since the preamplifier's outputs sit near 0.2 V. LCLK
high resets it; at the LCLK fall it regenerates on OA and OB. Inverters make SA and SB; the OUT
stage pulls OUT up on SB falling and down on SAN rising (the mirror for OUTB), and weak
cross-coupled keepers hold OUT and OUTB through the reset, when all drivers are off. This output
stage and its keepers are the SR latch of the specification. VALID = NAND(SA, SB) goes high once
either side has regenerated; it also tells the clock generator that the plates may be precharged.

| device | size | reason |
|---|---|---|
| tail | pMOS 16 / 0.13 (4) | a strong start charges XA, XB and the outputs fast; the pair keeps Vsd |
| input pair | pMOS 8 / 0.3 | Vsg at least 0.7 V on the preamp's 0.2 V output common mode |
| cross-coupled pMOS | 5 / 0.13 | a longer L regenerated slower at ss -40 C (more gate load on OA/OB) |
| cross-coupled nMOS | 4 / 0.3 | the most current per gate area at ss cold (reverse short-channel effect); this pair sets the e-fold time |
| reset switches on OA, OB | nMOS 0.2 / 0.13 | with the equaliser they clear OA and OB within the reset; 0.5 um cost about 60 ps at ss -40 C |
| OA-OB equaliser | nMOS 0.3 / 0.13 | without it the winner was still 0.12 V up at the next strobe and the latch favoured one sign by more than 10 mV |
| XA-XB equaliser | nMOS 1 / 0.13 | at 0.5 um about 0.3 mV stayed between XA and XB, a wrong sign at 0.1 mV |
| SA, SB inverters | 1.2 / 0.13 p, 0.8 / 0.13 n | equal on both sides, so OA and OB carry the same load; nothing else hangs on OA, OB |
| OUT stage | pMOS 3 / 0.13 from SB, nMOS 1 / 0.13 from SAN | OUT moves one gate after SB (up) or SAN (down) and drives the pin buffer |
| SAN, SBN inverters | 2 / 0.13 p, 0.5 / 0.13 n | the OUT pull-downs' gates; their rise is the timed edge |
| keepers | 0.3 / 0.3 | weak: hold OUT, OUTB through the reset |

### Clock generator (ars_clkgen)

CLK enters here with no buffer in the macro (review F1). TRK = AND(CLK, CLK delayed by four
inverters): it rises six gates after CLK and falls two gates after it, so the sample instant stays
close to the CLK pin. LCLK = NAND(!CLK, TRKB_BST): it rises with CLK and falls only once TRKB_BST
itself is back high, that is once the input switch is off (R2), with no sense inverters. PRE =
NOR(CD1, NAND(VALID, TRKB_BST)), buffered through PREB, CD1 being CLK two inverters later: PREB
turns off four gates and PRE five gates after CLK rises, before TRK, so the latch has reset while G
is still held (R3). PRE is never on while the booster is low. Gates on TRKB_BST see at most
VDD - TRKB_BST.

| device | size | reason |
|---|---|---|
| TRK driver | pMOS 6 / 0.13 (2), nMOS 10 / 0.13 (2) | the fall starts the sample instant (about 70 fF: booster input, two TG nMOS gates, wire); the rise is untimed, so the pull-up is small |
| ML1N (LCLK fall, gated by TRKB_BST) | nMOS 5 / 0.4 (2) | off while tracking; L 0.4 follows the booster's release: lower threshold at ss -40 C, less current at ff 1.32 V (R2 at ff 28 to 42 ps) |
| ML2P (keeps LCLK high until TRKB_BST rises) | pMOS 2 / 0.13 | at 6 um it held LCLK until VDD - abs(Vtp), before the switch was off at ss -40 C |
| MCD3, MCX, MCP1 | nMOS capacitors 1 / 1, 1 / 1, 2 / 1 | hold the floating nodes CD3, NX and NP1, which edges kicked past a rail: 1.445 V, up to 1.57 V and 1.44 V across a device before them (blk_clkgen and stress, ss 1.32 V -40 C and ff) |
| PREB, PRE drivers | 8 / 0.13 (2) + 4 / 0.13; 12 / 0.13 (3) + 6 / 0.13 (2) | PREB drives the two precharge pMOS gates, PRE the two reset nMOS gates, about 100 fF each |

### Bias (ars_bias)

5 uA from outside flows into IBIAS and a diode nMOS. A 0.8:1 mirror sinks 4 uA from the PB diode,
the unit of every PB mirror (the preamp tail, the DAC's generator). VR, the level to which the
pair's gates are reset, is S0 - Vsg of a replica pair device, S0 = 0.455 VDD from a rhigh divider;
a sink below the replica clamps VR near 0 V when Vsg > S0 (ss cold).

| device | size | reason |
|---|---|---|
| IBIAS diode | nMOS 2.5 / 2 | L 2 for mirror accuracy; Vgs below 0.6 V at ss -40 C, so the outside source keeps headroom |
| PB mirror | nMOS 2 / 2 (0.8:1) | every PB mirror at 0.8 of the first cut's current: the power row needed about 40 uW |
| PB diode | pMOS 8 / 0.5 (2), 4 uA | low density keeps the tail's Vdsat near 0.1 V |
| divider | rhigh 0.5 / 24 (72 kOhm) over 0.5 / 20 (60 kOhm) | a ratio, so the rhigh spread and tempco cancel; 0.455 VDD keeps the pair 30 mV over Vdsat at VIN 0.6 V, ff 105 C (R6) and the tail 0.15 V of Vsd at VIN = VDD, ss (R5) |
| replica pair device | pMOS 4.4 / 0.3 at 1.6 uA | the main pair's current density, well on its source: Vsg tracks the pair over corner and temperature |
| replica sink | nMOS 0.8 / 2 | 1.6 uA; goes to triode and clamps VR near 0 V when Vsg > S0 |
| VR decoupling | cap_cmim 36 x 36, about 2 pF | holds VR while the reset switches return their charge |

### Trim DAC (ars_trimdac)

Six binary-weighted pMOS current sources, each steered to VOP (Tk = 1) or VON (Tk = 0); the total
current does not change with the code, so the preamp's output common mode does not move. The unit
current comes from a replica weak-inversion pair at the main pair's current density, with gates
dV apart (dV = a PB-copy current through R1): I1 - I2 = gm_rep dV. The correction at the pins,
63 Iu / (a gm), is then 63 dV / (a x 2 x 30) and was meant not to move with temperature (second
review, case 1; "Temperature and re-trim" says how far it holds). T5 is the MSB; the complements
are made inside.

| device | size | reason |
|---|---|---|
| replica pair | pMOS 10.8 / 0.6 (2) each, 2 uA | the main pair's density; L 0.6 doubles the area for sigma(Vos) about 0.9 mV against dV |
| R1 (dV resistor) | rppd 1 / 12 in the schematic of this tree (about 3 kOhm) | sets the range: about +/-24.6 mV and 0.78 mV a step at tt, +/-19 mV at ss, +/-31 mV at ff (blk_preamp with a = 0.54, schematic text); 7.5 um gave +/-19.2 mV; rppd for its low tempco |
| diodes and copies | nMOS 2 / 2, 0.8 / 2 | L 2 holds the copies against Vds, short enough to settle within 35 ns of the supply ramp (F3) |
| reference diode | pMOS 8 / 0.5 (8) | eight units: Iu = 4 gm_rep dV / 8 |
| unit sources | 2^k x pMOS 1 / 0.5 | 71 unit gates on PD; L 0.5 keeps PD near 0.3 pF so the bias settles before the search (F3); about 8 % unit matching |
| steering pairs | pMOS 1 / 0.13 (bits 0 to 3), 2 (bit 4), 4 (bit 5) | minimum L for low charge injection |
| bit drivers | two inverters a bit (pMOS 1 / 0.13, nMOS 0.5 / 0.13) give TkB and TkD; each of the two nodes carries a gate-capacitor pair, nMOS and pMOS 1 / 0.5 (about 7 fF each; no mismatch draw, mm_ok=0) | minimum logic; the pair slows the TkB edge and loads TkD, so that a TkB edge, coupled through the second inverter, does not lift TkD past VDD or pull it under VSS when a bit changes (stress_trim at ss, 1.32 V, -40 C: the DAC's devices at most 1.421 V, read over the raw file of a signoff sim of 126fcf7 by a scratch script, since stress_scan prints the five worst devices only) |

### Calibration switch (ars_caltg)

A transmission gate that shorts INP to INN while CAL is high. The pMOS carries the mid and high
common modes, the nMOS the low end. The pMOS is split in two halves, each with its n-well on one
signal side, so there is no back bias and both pins see the same off-state load. CAL and CALB come
from a sg13g2_buf_4 and a sg13g2_inv_4 inside the macro: the input steps couple into the wide
gates, and an inv_1 output was kicked past its rail (1.47 V) in the stress bench at ff.

| device | size | reason |
|---|---|---|
| pMOS halves | 10 / 0.13 (2) each, well on INP and on INN | at most 300 Ohm at mid common mode, ss -40 C, Vsg 0.84 V (R7) |
| nMOS | 4 / 0.13 | helps at 0.6 V and high VDD only; small for the off-state load |

The measured short: cal_r_ohm 171 to 178 Ohm (offset_trim, tt, 1.08 V, ten samples, a signoff sim
of the tree of 2db7ffb before its commit).

### Calibration logic (ars_cal)

`rtl/ars_cal.sv`, SystemVerilog written for synthesis (the rows flow_* take it through the kit's
OpenROAD flow), ports clk, rst_n, start, dec -> cal, trim[5:0], done. It is clocked by the macro's
CLK and reads dec = OUT at each CLK rise. Reset is asynchronous (rst_n low) with a two-flop
synchronous release. On a rising edge of start it raises cal, sets trim to 100000 (mid scale), waits
SETTLE = 2 cycles, then tries the six bits MSB first. Each trial holds two cycles: a bit is set at a
CLK rise, the decision at the fall just after is ignored, and the rise two cycles after the set
reads OUT of the second fall. A DAC step reaches VOP - VON with a time constant of about 1.7 ns, so
the first fall, about 1.3 ns after the bit, saw only half the step (offset_trim, tt sample 7, a copy
of the CI run of 31286b1 with VOP and VON saved; doc/failures.md).
A high OUT means VOP - VON is still positive with the trial bit, which steers its current to VOP, so
that bit is cleared. After bit 0, cal falls, trim is held and done rises. A new rising edge of start
runs the search again from mid scale.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the macro's supply; the stdcell buffers run on it too |
| VSS | supply | 0 V | ground and substrate |
| VSHIFT | supply input | 0.75 V | charges the shifter plates and the booster's capacitors; takes charge back when a plate returns from a higher input (power counts what its source delivers) |
| IBIAS | analog input | current | 5 uA into the pin, from a source tied to VDD; the pin sits at a diode nMOS's Vgs, below 0.6 V |
| INP, INN | analog inputs | 0.6 V to VDD | the comparator's inputs, sampled at the CLK fall; while CLK is high each pin charges its shifter's plate (Cb 0.67 pF in series with the pair's gate load of about 0.54 pF) through the input switch |
| CLK | digital input | VDD | 200 MHz, 50 %: reset and track while high, decide at the fall; enters the clock generator directly |
| CAL | digital input | VDD | high: the calibration switch shorts INP to INN (ars_cal's cal); through a sg13g2_buf_4 and sg13g2_inv_4 |
| T0 .. T5 | digital inputs | VDD | trim code, T5 the MSB (ars_cal's trim); Tk = 1 steers bit k's current to VOP; each through a sg13g2_buf_1 |
| OUT | digital output | VDD | 1 when INP > INN at the sample instant (less the trimmed offset); set at the decision, held until the next; sg13g2_buf_1 (x1: the x2 kicked the next stdcell past the 1.45 V stress limit) |
| OUTB | digital output | VDD | the complement of OUT; sg13g2_buf_1 (x1: the x2 kicked the next stdcell past the 1.45 V stress limit) |
| VALID | digital output | VDD | high from the decision; falls during the reset phase that the next CLK rise starts (at the slow corner most of the way through the 2.5 ns CLK-high phase) and is low by the CLK fall; sg13g2_buf_1 (x1: the x2 kicked the next stdcell past the 1.45 V stress limit) |

OUT at a CLK rise is the decision of the fall before it; `ars_cal` and the benches sample it
there.

## Operating conditions

| parameter | conditions | value |
|---|---|---|
| VDD | rows | 1.08 to 1.32 V |
| VDD | stretch rows (printed, gate nothing) | 1.0 V |
| VSHIFT | every corner | 0.75 V, not more: every row is shown at 0.75 V, and a VSHIFT 5 % high was seen to break the stress row at 1.32 V, -40 C; from a voltage source that both sources and sinks (an ideal source in the benches) |
| IBIAS | into the pin | 5 uA |
| CLK | benches | 200 MHz, 50 % duty, 50 ps edges into a sg13g2_buf_4 whose output drives the pin |
| input common mode | | 0.6 V to VDD |
| input differential judged | decide, powerup benches | +/-5 mV |
| input source | benches | 1 kOhm and 50 fF on each pin |
| digital inputs (CAL, T0..T5) | benches | 0 / VDD with 50 ps edges; in stress_trim each trim pin from a sg13g2_buf_1 (100 ps edges into it) through 10 fF |
| output load | benches | one sg13g2_buf_1 input on each of OUT, OUTB, VALID; in stress_trim that buffer drives 10 fF |
| temperature | | -40 to 105 C |

Corners (`signoff/ars.limits.toml`, the locked copy of the specification's limits):

| corner | process | VDD | temperature | resistors, capacitors, HBT | other end run by rows with `at.temp` |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | -40 C and 105 C |
| ss | ss | 1.08 V | -40 C | wcs | 105 C |
| ff | ff | 1.32 V | 105 C | bcs | -40 C |

Rows with mismatch take 8 or 10 fixed-seed samples a corner. The crossings, run once outside CI
(`make crossings`, `signoff/crossings/ars_crossings.toml`, results in doc/crossings.md), are
ss_cold_1v32 (ss, 1.32 V, -40 C), ff_hot_1v08 (ff, 1.08 V, 105 C), ss_bcs and ff_wcs (devices
against passives), ss_1v0 and ff_1v0.

The benches drive the pins this way: `benches/decide.sp`, `benches/powerup.sp`,
`benches/stress.sp`; `benches/stress_trim.sp` drives each trim pin from a sg13g2_buf_1 through
10 fF, as ars_cal's flops would.

## Power-up and calibration

A lane team brings the macro up in this order. The times are those of the benches; no other
order or timing has been simulated.

1. **Supplies.** VDD and VSHIFT rise together from 0 V (20 ns ramps in `benches/powerup.sp` and
   `benches/stress.sp`). The inputs follow the supply at mid common mode in `powerup.sp`.
2. **IBIAS.** 5 uA into IBIAS, its source ramping with VDD (the same benches).
3. **Clock.** CLK starts once the supplies are up (1 ns after the ramp in `powerup.sp`, 11 ns in
   `stress.sp`). The booster settles within a few cycles: the startup row allows 4 cycles from
   the first edge to a settled swing and right decisions (Results, startup).
4. **Reset of ars_cal.** rst_n low from power-up, released with the clock running (23 ns in
   `powerup.sp`, 2 ns after the first CLK rise). The release takes two CLK rises to pass the
   synchroniser.
5. **Start.** Hold the line idle (the same level on both sources) and raise start (32 ns in
   `powerup.sp`, 16 ns in `decide.sp`). The first CLK rise that sees start high raises CAL and sets
   the code to mid scale.
6. **Calibration.** CAL stays high for SETTLE + 11 = 13 cycles (65 ns at 200 MHz) from that rise:
   two settling cycles, then bit 5 read at the third rise and bits 4 to 0 two cycles each. So done
   comes at most SETTLE + 12 = 14 cycles after start is raised. OUT toggles during the search; it is
   not data. In `powerup.sp` the first trial is decided at 48.5 ns (28.5 ns after the ramp) and
   done rises at 101 ns.
7. **Done.** At the rise that reads bit 0, CAL falls, the code is held on T5..T0 and done rises.
8. **Decisions.** From the next cycle, each CLK fall decides; OUT is read at the CLK rise after
   it, or once VALID is high. The benches put data on the line once done is high and judge the
   decisions from 111 ns on (decide.sp, powerup.sp).

The order, not to scale:

```
VDD, VSHIFT  __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
IBIAS        __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
CLK          _____|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_
rst_n        _______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
start        ______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
CAL          ________________/~~~~~~~~~~~~~~~~~~ 13 cycles ~~~~~~~~~~~~~~~~~~~\_____________
done         _________________________________________________________________/~~~~~~~~~~~
INP, INN     idle (equal) ....................................................|  data ....
```

The 13-cycle search and the two-rise reset release are those of `rtl/ars_cal.sv`, as an Icarus run
of ars_cal alone shows them (outside the project's benches: start raised between two rises, CAL
high from the next rise, done 13 rises later).

**Power-up at ss is not met yet.** The rows powerup_decide (no wrong decision after a calibration
that follows the supply ramp) and powerup_code (the code within one step of the code from a settled
start) are missed at ss. In the CI run of 2db7ffb the ramped run at ss made 6 wrong decisions and
found code 48 against 31 from a settled start (17 steps); tt and ff were met (0 wrong, code 31
against 31). The cause (signoff/pending): the trim DAC's current appears about 50 ns after the
supply ramp starts, after the search's first trial at 48.5 ns; the replica tail node CR, with the
replica pair's n-wells on it, charges from 3.2 uA. A 4:1 and an 8:1 start current did not help (the
slow node is upstream). The fix is still to be chosen: a start-up path on CR, or a counted hold-off
of start inside ars_cal. A later start, or a second start pulse once the bias has settled, would
give the search a settled DAC; no bench of the project has run that yet, so this datasheet quotes
no safe delay.

## Temperature and re-trim

**Re-trim at the operating temperature and supply; a code found at one end of -40 to 105 C does
not hold 2 mV at the other, and a code found at 1.08 V, held while VDD moved to 1.32 V (tt, mid
common mode), was seen to leave more than 2 mV on a mismatch sample.** The row offset_held_temp takes the code found at the corner's temperature and
holds it at the other end. It is missed: worst 11.94 mV (ss, 1.08 V, sample 2, trimmed at -40 C
and held at 105 C) and 6.06 mV at tt (sample 7, 27 C to 105 C), 13 of 20 samples over 2 mV, in the
CI run of 2db7ffb, while the trim itself left at most 1.56 mV on the same 20 samples. Where the code
is far from mid scale, the DAC's correction grows with temperature (its replica pair's spread
against its dV); `make offset-full` prints the split per sample (untrimmed offset and the DAC's
correction at both ends), outside CI.

The project has not measured a temperature change that a held code survives, so none is quoted as
safe. A lane runs the search (a new start pulse, 13 cycles of idle line) after power-up and again
after its temperature or its supply has moved; how far either may move between searches is not yet
known.

## What changed from the reference technique

The input level shifter is the technique of *Reliable Circuit Techniques for Low-Voltage Analog
Design in Deep Submicron Standard CMOS: A Tutorial* (Fayomi, Sawan, Roberts, Analog Integrated
Circuits and Signal Processing 39, 2004), section 2.1.1 and figures 1 and 15. There, a 1 V opamp in
a 0.18 um process with 1.8 V devices charges a capacitor to Vshift (1 V in its example) in one
clock phase, then hangs it from the input through a transmission gate whose pMOS is driven by a
low-voltage pMOS clock booster. The pMOS pair's gate then sits at VIN - Vshift, so the pair works
at any input common mode up to the rail. The paper notes that reliability is no concern there,
since 1.8 V devices run at 1 V. In its booster a feedback device keeps another device's gate-drain
voltage low and itself sees up to VDD + abs(Vth,p) from source to gate. A dynamically biased
class-AB output stage follows the pair.

What AwareRailSlicer changed, and why:

| item | reference (section 2.1.1) | AwareRailSlicer | why |
|---|---|---|---|
| Vshift | 1 V, on 1.8 V devices | VSHIFT 0.75 V | sg13_lv has a 1.2 V oxide (rated Vgs 1.65 V at 125 C) and the project holds 1.45 V across any two terminals; the booster's swing is about 2 VSHIFT less its load's share, so 1 V would give about 1.8 V and 0.75 V gives 1.35 V; at the lowest input (0.6 V) the pair's gate, VR + a (VIN - VSHIFT), stays near ground |
| booster | pMOS clock booster; its feedback device sees up to VDD + abs(Vth,p) | two capacitors charged to VSHIFT and stacked: a swing of about 1.35 V, the same at any VDD | VDD + abs(Vth,p) is about 1.8 V at 1.32 V (abs(Vth,p) about 0.47 V); the stacked pair keeps the booster's devices and the input switch within 1.40 V (design review R1) |
| capacitors | not named in section 2.1.1 (the paper's section 3 reviews the capacitors of standard CMOS) | cap_cmim: Cb 4 x 166.4 fF a side, booster 2 x 1.75 pF | Cb floats between the input and the gate, where a MOS capacitor would lose its bias; the kit's MIM is linear and dense (1.5 fF/um2); equal units let the layout interdigitate the two sides' Cb |
| gate level | G = VIN - Vshift (charge conservation, gate load neglected) | G = VR + a (VIN - VSHIFT), a = Cb / (Cb + Cg) = 0.54 to 0.59; G reset to VR during precharge | the wide pair (160 um a side, for gain and matching) loads G with about 0.54 pF; resetting G to VR from a replica of the pair sets the headroom over corners (R5, R6) |
| output stage | dynamically biased class-AB stage: an opamp | StrongARM latch with a pMOS input pair, then an output stage with keepers (SR latch) | the macro is a clocked comparator: it decides once a cycle and holds the result, with no continuous output to drive; pMOS inputs because the preamp's outputs sit near 0.2 V |
| clocking | continuous-time amplifier behind the shifter | the shifter tracks while CLK is high and holds at the fall, which is the sample instant; the latch strobes only once the switch is off (R2) | a comparator decides on a held sample |

## Model

`model/ars_model.sv` is a timed real-number model of the whole macro (shifter, preamp with trim
DAC, latch, SR hold), for records too long for the transistors. Its equations:

```
VG = a (VINP - VINN + n)                      n: Gaussian noise of rms vn at the pins; CAL high: VINP - VINN = 0
V  = A (VG - vos + a step (trim - 32))        a code step lowers the pin threshold by step
tdec = t0                     if |V| >= vsat
tdec = t0 + tau ln(vsat / |V|) otherwise      counted from the CLK fall
OUT = (V > 0) at tdec; VALID from tdec to the next CLK rise; OUT, OUTB held until the next decision
```

A decision that would land after the next CLK rise is counted as metastable and leaves OUT as it
was. Unknown cal or trim gives an unknown OUT.

Parameters, each from a block simulation at the same corner in the same CI run
(`scripts/model_bench.py`):

| parameter | meaning | source | CI run of 2db7ffb, tt |
|---|---|---|---|
| a | level-shift gain, differential | `benches/model_shift.sp`: a_track, gate over pin differential 0.2 ns before TRK falls, 200 MS/s (ars_shiftpair) | 0.5418 |
| A | preamp gain | `benches/model_preamp.sp`: gain_a at code 32 (ars_preamp with ars_bias and ars_trimdac) | 3.493 |
| vos | offset at the preamp input | model_preamp: vos_g_mv, the gate differential that nulls VOP - VON at code 32 | -0.158 mV |
| step | one code at the pins | model_preamp: step_g_mv / a | 0.779 mV |
| tau, t0 | regeneration time constant, fixed delay | `benches/model_latch.sp`: tdec at 0.1 to 10 mV into the latch, least-squares fit of t0 + tau ln(vsat / V), over its decisions of the right sign | 40.3 ps, 389 ps |
| vsat | latch input that t0 refers to | fixed | 0.1 V |
| vn | input-referred noise at the pins | `benches/noise.sp`: vn_mv_rms, an estimate from .noise | 0.242 mV |
| sigma (yield record) | untrimmed offset at the pins | offset_trim untrimmed_mv of the CI run of 31286b1: rms of the samples | 6.32 mV tt, 4.06 mV ss (ff takes tt's) |

The model is compared with the core on one figure, decision time against overdrive at 0.1, 0.3,
1, 3 and 10 mV (`benches/model_core.sp`: the whole macro as transistors, drawn leaves extracted,
LCLK fall to VALID, each overdrive above the core's own threshold of a 0 -> 1 decision, each
after a 0: the comparator remembers its last decision, design review). The core is never used to fit. tdec_err_pct, the worst |model - core| / core over the five,
is the row model_agree (at most 20 %). In the CI run of 2db7ffb it was 3.66 % at tt, 4.89 % at ss
and 4.70 % at ff, and 3.46 to 12.9 % at 1.0 V (latch schematic, booster, shifter pair and preamp
extracted); doc/plot_tdec.png shows the curves.

The model carries two long records with ars_cal in the loop and noise on:
`model/ars_prbs_tb.sv` (10,000 PRBS7 decisions at +/-5 mV, a third at each common mode: row
model_prbs) and `model/ars_yield_tb.sv` (1,000 draws of the untrimmed offset, each calibrated; the
residual at the pins |draw - step (code - 32)|: row model_yield_worst). In the CI run of
2db7ffb: 0 PRBS errors at tt, ss and ff; 100 % of draws within 2 mV at each, worst 1.45 mV at tt,
1.12 mV at ss, 1.75 mV at ff (doc/plot_offset_hist.png). With the DAC's R1 at 7.5 um (range
+/-19.2 mV at tt) the tt record had left a 25.3 mV draw at code 63, 6.76 mV off: the reason for
R1 at 12 um. The same model and its logic bench
(`benches/ars_cal_model_tb.sv`) judge ars_cal (row logic_bench).

## Layout

Four leaves of the core are drawn, each by one short Magic Tcl script placing the kit's device
generators and straight wires (`layout/*.tcl`, common primitives in `layout/draw.tcl`); `make`
writes their GDS to build/layout/, and `make layout-png` their pictures to doc/.

| leaf | script, picture | matching | area (um2) |
|---|---|---|---|
| ars_booster | `layout/ars_booster.tcl`, `doc/layout_ars_booster.png` | the two booster capacitors side by side, 3 um apart; two device rows around a channel of Metal3 tracks | 7490 |
| ars_shiftpair | `layout/ars_shiftpair.tcl`, `doc/layout_ars_shiftpair.png` | the eight Cb units in the order P N N P P N N P (common centroid, interdigitated), each unit wired alike; the two sides see the same neighbours | 3444 |
| ars_preamp | `layout/ars_preamp.tcl`, `doc/layout_ars_preamp.png` | the pair as eight units A B B A B A A B (common centroid), one n-well ring a unit on the common source, dummies at both ends; the row mirrored about the pair's centre | 3503 |
| ars_latch | `layout/ars_latch.tcl`, `doc/layout_ars_latch.png` | a mirror image about the centre line; input pair D AAAA BBBB D (interdigitated: an ABBA pair cannot be wired as a mirror image); OA/OB wiring equal to a few aF | 3380 |

Areas are each leaf's bounding box in the GDS of e22bf2c, read with KLayout (README); area gates
nothing. The README records DRC 0 and an LVS match on all four leaves, and 0 violations of the
project's rule check (`scripts/rule_check.py`: every N+ area outside a well within 20 um of a
substrate tie, LU.b; the wide-metal spacing rules), from `signoff run signoff/ars_core.toml` on the
tree of 318d2f1, outside CI. Bias, clock generator, trim DAC and calibration switch are not drawn.

**The latch's drawn leaf misses its decision-time row.** latch_tdec_drawn (blk_latch on the
extracted leaf, 1 mV, ss) reads 1363 ps against 1200 ps (schematic 980 ps): OA and OB carry
19.8 fF of wiring each, and the row needs them near 10 fF (doc/failures.md, ars_latch layout;
three recorded layouts). So `signoff/ars.toml` gives the latch no layout key yet: every
whole-macro row simulates the booster, shifter pair and preamp extracted and the latch as its
schematic. With the drawn latch, tcq read 1.768 / 1.738 ns at ss -40 / 105 C against 1.5 ns
(README, outside CI), and the power row is missed as well, at the 0.6 V common mode: the drawn
latch's wiring adds to the power drawn from VDD.

## Results

From `.ci/run` of commit 2db7ffb (a fresh clone, empty HOME: `signoff run` on each
configuration in signoff/). The trim DAC's capacitor pairs and the stress_trim rows came later:
`.ci/run` of 44800df gave the stress_trim rows and read every other row as 2db7ffb's run did, but
tcq 1.290 ns at 105 C and decide_isi 2.751 %.
Columns: the limit; the figure with every leaf as schematic (`signoff sim ... --schematic`,
outside CI, where run);
extracted, as CI runs the whole macro (booster, shifter pair and preamp extracted, the rest
schematic); the model's figure where the row has one; the run that printed them.

| row (figure) | limit | schematic | extracted | model | run |
|---|---|---|---|---|---|
| decide_tt: decide.wrong_decisions, tt | 0 | - | 0 (tt) | - | CI 2db7ffb |
| decide: decide.wrong_decisions, every corner | 0 | - | 0 (tt, ss, ff) | 0 of 10,000 (model_prbs) | CI 2db7ffb |
| tcq: tcq.tcq_ns, ss, -40 and 105 C | at most 1.5 ns | 1.243 / 1.256 ns (c5c3e35, before this issue's changes) | 1.245 / 1.292 ns (-40 / 105 C; the latch schematic); 1.768 / 1.738 ns with the drawn latch (e22bf2c, outside CI), which misses the power row as well, at the 0.6 V common mode | - | CI 2db7ffb |
| offset_trimmed: offset_trim.residual_mv, tt and ss, 1.08 V, 10 samples | at most 2 mV | - | 1.56 mV (tt sample 7); ss 1.19 mV | 1.75 mV worst of 1,000 draws (ff; model_yield_worst) | CI 2db7ffb |
| offset_sigma_untrimmed: offset_trim.untrimmed_mv, sigma | reported | - | 5.46 mV tt, 6.15 mV ss | - | CI 2db7ffb |
| stress: stress.max_terminal_v | at most 1.45 V | - | 1.4455 V (ff -40 C, the bench's pin-load buffer after OUTB) | - | CI 2db7ffb |
| startup: stress.startup_cycles | at most 4 | - | 2 (ss -40 C) | - | CI 2db7ffb |
| noise: noise.vn_mv_rms (an estimate from .noise) | at most 0.8 mV | - | 0.283 mV (ff) | - | CI 2db7ffb |
| power: power.power_mw, tt | at most 0.6 mW | 0.509 mW (c5c3e35) | 0.588 mW (tt, the latch's schematic); missed with the drawn latch, at the 0.6 V common mode | - | CI 2db7ffb |
| model_agree: model.tdec_err_pct | at most 20 % | - | core against model: 3.66 % tt, 4.89 % ss, 4.70 % ff | (compared) | CI 2db7ffb |
| logic_bench: logic.failures | 0 | - | - | 0 of 1,745 checks | CI 2db7ffb |
| logic_reset: logic.reset_unknowns | 0 | - | - | 0 (RTL) | CI 2db7ffb |
| flow_violations: flow.violations | 0 | - | 0 (routed ars_cal) | - | CI 2db7ffb |
| flow_setup_slack: flow.setup_slack_ns | at least 0 ns | - | 0.251 ns | - | CI 2db7ffb |
| flow_hold_slack: flow.hold_slack_ns | at least 0 ns | - | 0.076 ns | - | CI 2db7ffb |
| offset_cm_shift (stretch): offset_trim.cm_shift_mv | at most 3 mV | - | 5.63 mV (ss sample 2): missed | - | CI 2db7ffb |
| decide_1v0 (stretch): decide.wrong_decisions, 1.0 V | 0 | - | 0 | - | CI 2db7ffb |
| tcq_1v0 (stretch): tcq.tcq_ns, ss, 1.0 V | at most 1.5 ns | - | 1.706 ns (ss -40 C): missed | - | CI 2db7ffb |
| offset_trimmed_1v0 (stretch): offset_trim.residual_mv, 1.0 V | at most 2 mV | - | 2.06 mV (ss sample 2): missed | - | CI 2db7ffb |
| stress_1v0 (stretch): stress.max_terminal_v, 1.0 V | at most 1.45 V | - | 1.380 V | - | CI 2db7ffb |
| startup_1v0 (stretch): stress.startup_cycles, 1.0 V | at most 4 | - | 20 (ss, ff 105 C): missed | - | CI 2db7ffb |
| noise_1v0 (stretch): noise.vn_mv_rms, 1.0 V | at most 0.8 mV | - | 0.420 mV (ff) | - | CI 2db7ffb |
| power_1v0 (stretch): power.power_mw, tt, 1.0 V | at most 0.6 mW | - | 0.438 mW | - | CI 2db7ffb |
| model_agree_1v0 (stretch): model.tdec_err_pct, 1.0 V | at most 20 % | - | 12.9 % (ss) | (compared) | CI 2db7ffb |
| decide_ss_1v32 (own): decide.wrong_decisions, ss, 1.32 V | 0 | - | 0 | - | CI 2db7ffb |
| decide_isi (own): decide.isi_pct, ss | at most 2 % | - | 2.747 % (ss): missed | - | CI 2db7ffb |
| decide_pair_margin (own): decide.pair_margin_v, ff | at least 30 mV | - | 35.3 mV (ff) | - | CI 2db7ffb |
| offset_held_temp (own): offset_trim.residual_held_mv | at most 2 mV | - | 11.94 mV (ss sample 2; 13 of 20 over 2 mV): missed | - | CI 2db7ffb |
| powerup_decide (own): powerup.powerup_wrong | 0 | - | 6 (ss): missed; tt, ff 0 | - | CI 2db7ffb |
| powerup_code (own): powerup.code_steps | at most 1 | - | 17 steps (ss, code 48 against 31): missed; tt, ff 0 | - | CI 2db7ffb |
| stress_pplus_nwell (own): stress.pplus_over_nwell_v | at most 0.3 V | - | 0.255 V (ff -40 C) | - | CI 2db7ffb |
| stress_nplus_sub (own): stress.nplus_below_sub_v | at most 0.4 V | - | 0.304 V (ss -40 C) | - | CI 2db7ffb |
| stress_trim_bits (own): stress_trim.max_terminal_v, each trim bit raised and lowered | at most 1.45 V | - | 1.4272 V (ff -40 C, the latch's keepers) | - | CI 44800df |
| stress_trim_bits_ss_1v32 (own): the same at ss, 1.32 V, -40 C | at most 1.45 V | - | 1.4467 V (the OUT buffer; the DAC's devices at most 1.421 V in a signoff sim of 126fcf7) | - | CI 44800df |
| model_prbs (own): model.prbs_errors | 0 | - | - | 0 (tt, ss, ff) | CI 2db7ffb |
| model_yield_worst (own): model.residual_worst_mv | at most 2 mV | - | - | 1.75 mV (ff); 100 % within 2 mV at tt, ss, ff | CI 2db7ffb |
| booster_swing_peak (own): blk_booster.swing_max_v | at most 1.40 V | - | 1.378 V (tt -40 C) | - | CI 2db7ffb |
| booster_swing_settled (own): blk_booster.swing_end_min_v | at least 1.30 V | - | 1.357 V (ss 105 C) | - | CI 2db7ffb |
| booster_swing_peak_mismatch (own): blk_booster.swing_max_v, 8 samples | at most 1.40 V | - | 1.377 V (tt sample 3) | - | CI 2db7ffb |
| booster_swing_settled_mismatch (own): blk_booster.swing_end_min_v, 8 samples | at least 1.30 V | - | 1.357 V (ss sample 7) | - | CI 2db7ffb |
| shiftpair_isi (drawn leaf): blk_shift.isi_pct | at most 2 % | - | 1.41 % (ss) | - | CI 2db7ffb (ars_core) |
| shiftpair_a_dm (drawn leaf, stretch): blk_shift.a_dm_min | at least 0.75 | - | 0.512 (ff): missed (stretch) | - | CI 2db7ffb (ars_core) |
| preamp_gain (drawn leaf): blk_preamp.gain_a | at least 3.2 | - | 3.49 (tt) | - | CI 2db7ffb (ars_core) |
| booster_swing_drawn (drawn leaf): blk_booster.swing_end_min_v | at least 1.30 V | - | 1.357 V (ss) | - | CI 2db7ffb (ars_core) |
| booster_peak_drawn (drawn leaf): blk_booster.swing_max_v | at most 1.40 V | - | 1.377 V (tt) | - | CI 2db7ffb (ars_core) |
| latch_tdec_drawn (drawn leaf): blk_latch.tdec_1mv_ps | at most 1200 ps | 980 ps (ss) | 1361 ps (ss): missed | - | CI 2db7ffb (ars_core) |
| layout_lub (drawn leaves): rules.lub_violations | 0 | - | 0 | - | CI 2db7ffb (ars_core) |
| layout_wide_metal (drawn leaves): rules.wide_metal_violations | 0 | - | 0 | - | CI 2db7ffb (ars_core) |

## Plots

`scripts/plots.py` draws these from the CI run's outputs under build/signoff/ars/spec/ (`make
plots`); each names its source in its title.

- `doc/plot_tdec.png`: decision time against overdrive at each corner of the model bench, core and
  model (model/<corner>/command.log).
- `doc/plot_offset_hist.png`: the post-trim residual of the model's 1,000 yield draws at tt
  (model/tt/yield_draws.txt).
- `doc/plot_booster.png`: VDD - TRKB_BST and TRK over the last three cycles of blk_booster at tt (mismatch sample 1),
  27 C (blk_booster/tt_sample_1/blk_booster.raw).

## Documents

- *AwareRailSlicer specification* and *AwareRailSlicer: architecture*: the requirement and the plan.
- `doc/design_review.rst`: every review case with its fix, test and latest figure.
- `doc/failures.md`: each design failure, its cause, its fix and the attempts.
- `doc/crossings.md`: the block benches at the crossing corners.
- `signoff/pending`: every row not met, with its best figure and reason.
