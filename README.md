# AwareRailSlicer

A clocked comparator macro for IHP SG13G2 (sg13_lv devices), built at transistor level: it decides
at 200 MS/s with input common mode from 0.6 V to VDD, from 1.08 V to 1.32 V and -40 C to 105 C, for
the lane receivers and signal-detect paths of Ethernet PHYs. Its input rides on a switched-capacitor
level shifter (a cap_cmim plate charged to VSHIFT = 0.75 V and hung from the input by a transmission
gate driven by a low-voltage clock booster), so a pMOS preamplifier sees VIN - VSHIFT at any input
level up to the rail. A StrongARM latch, with an output stage that holds its decision, decides; a 6-bit current-steering trim
DAC, a calibration switch and a SystemVerilog successive-approximation search (`ars_cal`) trim its
offset. The requirement is *AwareRailSlicer specification*; the plan is *AwareRailSlicer:
architecture*, with the faults found in it in *AwareRailSlicer: design review of the plan*.

## Block diagram

```
            CAL (stdcell buffers: CAL, CALB)                VSHIFT      IBIAS
             |                                                 |           |
 INP --+--[ars_caltg]--+                                       |       [ars_bias]--PB------+--------+
       |               |                                       |           |--VR (reset)   |        |
       +---------------|-----[shiftpair]--VGP--+               |           |          [ars_trimdac]<-- T5..T0 (stdcell buffers)
                       |         |             +--[ars_preamp]--VOP,VON----+---------------+
 INN ------------------+-----[shiftpair]--VGN--+                            |
                                 | TRK, TRKB_BST, PRE, PREB            [ars_latch]--OUT, OUTB, VALID (stdcell buffers)
           TRKB_BST <--[ars_booster]<--TRK                                  ^ LCLK        |
                             [ars_clkgen] <-- CLK (sg13g2_buf_4) ----------+---- VALID <--+
```

`ars_core` (hand-written SPICE) is the booster, the shifter pair (one leaf, ars_shiftpair), the
preamp and the latch, the four leaves drawn in Magic Tcl (layout/);
`ars_top` adds the bias, clock generator, trim DAC, calibration switch and the stdcell buffers on
every digital pin. Leaf cells are xschem schematics in `cells/` (ars_booster and ars_clkgen are
typed out from device tables by `cells/gen/mksch.py`; the tables hold the reasons for the sizes).

## Results

"Extracted (CI)" is `.ci/run` (a fresh clone, empty HOME) of commit 2db7ffb: `signoff run
signoff/ars.toml`, worst over the corners, temperatures and mismatch samples each row names (tt
1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 105 C), with the booster, the shifter pair and the preamp as
their extracted leaves (capacitance) and the latch, bias, clock generator, trim DAC and calibration
switch as schematics. "Schematic" is the same bench with every leaf's schematic (`signoff sim ...
--schematic`, outside CI, on c5c3e35, before this issue's changes: named where run); "all drawn"
adds the drawn latch (a copy of e22bf2c with the latch's layout key, outside CI). "Model" is
ars_model in the same CI run, its parameters from the block benches at each corner. The trim DAC's
capacitor pairs and the stress_trim rows came after that run: `.ci/run` of 44800df (a fresh clone,
empty HOME) read the stress_trim rows below and every other row as the CI run of 2db7ffb did, but
tcq 1.290 ns at 105 C and decide_isi 2.751 %.

| row (specification) | bench, figure | schematic | extracted (CI) | model (CI) | limit | status |
|---|---|---|---|---|---|---|
| decide_tt, decide | decide wrong_decisions | - | 0 (tt, ss, ff) | 0 of 10,000 (model_prbs, tt ss ff) | 0 | met |
| tcq | tcq tcq_ns, ss -40 / 105 C | 1.243 / 1.256 ns (c5c3e35) | 1.245 / 1.292 ns; all drawn 1.768 / 1.738 ns (e22bf2c) | - | 1.5 ns | met with the schematic latch; missed with the drawn latch (pending latch_layout) |
| offset_trimmed | offset_trim residual_mv | - | 1.56 mV (tt sample 7); ss 1.19 mV | worst of 1,000 draws 1.75 mV (ff; model_yield_worst) | 2 mV | met |
| offset_sigma_untrimmed | offset_trim untrimmed_mv | - | 5.46 mV tt, 6.15 mV ss | - | reported | - |
| stress | stress max_terminal_v | - | 1.4455 V (ff -40 C, in the bench's pin-load buffer after OUTB) | - | 1.45 V | met |
| startup | stress startup_cycles | - | 2 (ss -40 C) | - | 4 | met |
| noise | noise vn_mv_rms (an estimate from .noise) | - | 0.283 mV (ff) | - | 0.8 mV | met |
| power | power power_mw (worst of three common modes) | 0.509 mW (c5c3e35) | 0.588 mW (tt) | - | 0.6 mW | met with the schematic latch; missed with the drawn latch, at the 0.6 V common mode (pending latch_layout) |
| model_agree | model tdec_err_pct (model against the core, 0.1 to 10 mV) | - | core 3.66 % tt, 4.89 % ss, 4.70 % ff | (the row compares the two) | 20 % | met |
| logic_bench, logic_reset | logic failures (1,745 checks), reset_unknowns | - | 0, 0 | - | 0 | met |
| flow_violations, flow_setup_slack, flow_hold_slack | flow (ars_cal, stock flow, slow and fast, 5 % derate) | - | 0; 0.251 ns; 0.076 ns | - | 0; >= 0; >= 0 | met |
| decide_ss_1v32 (own) | decide wrong_decisions | - | 0 (ss 1.32 V) | - | 0 | met |
| decide_isi (own, R3) | decide isi_pct | - | 2.747 % (ss) | - | 2 % | missed, pending |
| decide_pair_margin (own, R6) | decide pair_margin_v | - | 35.3 mV (ff) | - | 30 mV | met |
| offset_held_temp (own, case 1) | offset_trim residual_held_mv | - | 11.94 mV (ss sample 2) | - | 2 mV | missed, pending |
| powerup_decide / _code (own, F3) | powerup | - | 6 wrong, 17 steps (ss) | - | 0, 1 | missed, pending |
| stress_pplus_nwell / _nplus_sub (own, F2) | stress | - | 0.255 / 0.304 V | - | 0.3 / 0.4 V | met |
| stress_trim_bits / _ss_1v32 (own) | stress_trim max_terminal_v (trim bits raised and lowered) | - | 1.4272 V (ff -40 C); 1.4467 V at ss 1.32 V -40 C, the OUT buffer (CI 44800df) | - | 1.45 V | met |
| booster_swing_peak / _settled (own, R1), and under mismatch | blk_booster | - | 1.378 / 1.357 V; mismatch 1.377 / 1.357 V | - | <= 1.40 / >= 1.30 V | met |
| model_prbs, model_yield_worst (own) | model prbs_errors, residual_worst_mv | - | - | 0; 1.75 mV (ff) | 0; 2 mV | met |
| stretch: decide_1v0, stress_1v0, noise_1v0, power_1v0, model_agree_1v0 | | - | 0; 1.380 V; 0.420 mV; 0.438 mW; 12.9 % | | | met |
| stretch: tcq_1v0, offset_trimmed_1v0, startup_1v0, offset_cm_shift | | - | 1.706 ns; 2.06 mV; 20; 5.63 mV | - | 1.5 ns; 2 mV; 4; 3 mV | missed |

The drawn leaves (`signoff run signoff/ars_core.toml`, kind analog, in the same CI run): DRC 0 and
an LVS match on all four leaves, extraction, the project's rule check (LU.b, wide-metal spacing: 0
violations), one row on each leaf alone on its extracted netlist, and the layout fault. The
latch's row misses: blk_latch tdec_1mv_ps 1363 ps at ss against 1200 ps (schematic 980 ps), so the
whole-macro rows do not take the drawn latch yet. Areas (um2, each leaf's bounding box in the GDS
of e22bf2c, read with klayout; area gates nothing): ars_booster 7490, ars_shiftpair 3444,
ars_preamp 3503, ars_latch 3380. The flow's ars_cal: 136 cells, 2072 um2.

CPU time of the CI run: 265.9 core-minutes (44800df, 8 cores, about 43 minutes), over the 150 that
CI is held to (pending ci_time). The tree of 56a1efa, whose CI read 118.7 core-minutes in an earlier
session, read 262.9 in a `.ci/run` on the same machine the same day: the machine's CPU time per run
has about doubled (stress_trim's seven runs take 9.5 minutes of it). The crossing corners (outside CI, `make crossings`) are tabled
in `doc/crossings.md`; the datasheet is `doc/datasheet.md`; every review case with its fix, test
and latest figure is in `doc/design_review.rst`, every design failure in `doc/failures.md`. Rows
not met stand in `signoff/pending` with their best figure and reason.

## Set up and run the main job

The machine image carries the tools: ngspice 45 (with d_cosim for Icarus), Icarus Verilog, xschem,
Yosys, Magic, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and **`signoff`**,
the project's sign-off command, which the project needs and does not contain (`signoff help`).
Then:

    make && make decide

builds the netlists and the logic and runs the decide bench at typical, printing its decisions
(wrong_decisions, the trim code, and the headroom and ISI figures).

## Test

    make test

is what `.ci/run` calls: the unit tests of the project's own measurement scripts, then
`signoff run` on each configuration in `signoff/`, then the list `signoff/pending`. Only a last
line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means all that failed is on the pending list.

## Layout of the repository

- `cells/`: leaf schematics and symbols, `ars_core.spice`, `ars_top.spice` (hand-written);
  `cells/gen/` the device tables that type out ars_booster and ars_clkgen.
- `layout/`: one Magic Tcl script a drawn leaf (ars_booster, ars_shiftpair, ars_preamp, ars_latch),
  placing the kit's device generators with straight wires; `make` writes their GDS to build/.
- `rtl/ars_cal.sv`: the calibration logic; `flow/` its OpenROAD flow (config, SDC, `run_flow.sh`,
  the report reader `flow_figures.py`; `make flow`, and bench flow in CI).
- `model/`: `ars_model.sv`, the timed real-number model, and its Icarus benches (decision time
  against overdrive, the 10,000-decision PRBS record, the 1,000-draw yield record), which
  `scripts/model_bench.py` (bench model) runs with parameters from block benches.
- `benches/`: ngspice decks (decide, tcq, stress, noise, power, powerup, blk_*), the offset_trim
  command's deck, and the bench-only logic run in d_cosim; `benches/gen/` types out node lists.
- `scripts/`: the project's own measurements (stress_scan, offset_trim, powerup, rule_check,
  model_bench) and the datasheet's plots (plots.py, `make plots` in a venv with matplotlib),
  tested in `tests/` (their inputs in `tests/cases/`, the planted faults in `tests/faults/`).
- Longer runs outside CI: `make crossings` (doc/crossings.md), `make offset-full CORNER=tt`
  (offset_trim with the DAC range and step, the live residual and the held-residual split).
- `signoff/`: `ars.toml` (kind models, the whole macro), `ars_core.toml` (kind analog, the drawn
  leaves), the locked `ars.limits.toml` (copied unchanged), `crossings/` (corners outside CI),
  `pending`.
- `doc/`: `datasheet.md` (the reference manual), `design_review.rst` (every review case with its fix, test and latest figure),
  `failures.md` (each design failure: cause, fix, attempts), `crossings.md` (the crossing
  corners), layout pictures.
