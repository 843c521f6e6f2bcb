#!/usr/bin/env python3
# ars_clkgen device table (hand-written, a row a device with the reason for its size).
# cells/ars_clkgen.sch and .sym are typed out from it: run from the project root as
#   python3 cells/gen/tab_clkgen.py
import sys; sys.path.insert(0, 'cells/gen')
from mksch import sch, sym
title = ('ars_clkgen: TRK = AND(CLK, CLK delayed by four inverters): it rises six gates after CLK, '
         'falls two gates after it (the sample instant stays close to the CLK pin); LCLK = NAND(!CLK, TRKB_BST): '
         'rises with CLK, falls only once TRKB_BST itself is back high (review R2, F1: no sense inverters); PRE = NOR(CD1, NAND(VALID, '
         'TRKB_BST)) buffered through PREB, CD1 being CLK two inverters later: PREB off four gates and PRE five gates after CLK '
         'rises, TRK six gates after, so the latch has reset while G is still held (review R3); never on while the booster is low. Gates on TRKB_BST see at most VDD - TRKB_BST (<= 1.40 V).')
ports = [('VDD', 'io'), ('VSS', 'io'), ('CLK', 'in'), ('VALID', 'in'), ('TRKB_BST', 'in'),
         ('TRK', 'out'), ('LCLK', 'out'), ('PRE', 'out'), ('PREB', 'out')]
n, p = 'nmos', 'pmos'
devs = [
 ('MT1P', p, ['C1B', 'CLK', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'first TRK inverter: fan-out ~6 into MT2, keeps the CLK pin load small'),
 ('MT1N', n, ['C1B', 'CLK', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'first TRK inverter pull-down'),
 ('MTD1P', p, ['CD1', 'C1B', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'TRK delay, first of two: TRK rises after PRE and PREB are off (PRE has two buffer stages)'),
 ('MTD1N', n, ['CD1', 'C1B', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'TRK delay pull-down'),
 ('MTD2P', p, ['CD2', 'CD1', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'TRK delay, second'),
 ('MTD2N', n, ['CD2', 'CD1', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'TRK delay pull-down'),
 ('MTD3P', p, ['CD3', 'CD2', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'TRK delay, third: blk_clkgen at ff had PRE off only 25 ps before TRK with four gates in all; 4u holds CD3 against the Miller kick from TKN (stress at ff: 1.48 V with 2u/1u)'),
 ('MTD3N', n, ['CD3', 'CD2', 'VSS', 'VSS'], ('2u', '0.13u', 1), 'TRK delay pull-down'),
 ('MCD3', n, ['VSS', 'CD3', 'VSS', 'VSS'], ('1u', '1u', 1), 'nMOS capacitor on CD3 (about 14 fF while CD3 is high): CD2 rising kicked CD3 0.12 V over VDD through MTD3 (ss -40 C, 1.32 V: 1.445 V); CD3 has no timed edge'),
 ('MTAP1', p, ['TKN', 'CLK', 'VDD', 'VDD'], ('6u', '0.13u', 1), 'TKN = NAND(CLK, CD3): CLK falling lifts TKN at once (the sample instant), the one fast edge of the AND'),
 ('MTAP2', p, ['TKN', 'CD3', 'VDD', 'VDD'], ('1u', '0.13u', 1), 'NAND leg on the delayed CLK: TKN is already high when CD3 falls'),
 ('MTAN1', n, ['TKN', 'CD3', 'NTK', 'VSS'], ('1u', '0.13u', 1), 'NAND series nMOS on CD3: TKN falls (TRK rises) only after the delay, an untimed edge; 1u: its overlap kicks CD3 when TKN rises fast (ss -40 C 1.32 V: CD3 0.12 V over VDD with 2u); CLK at the rail, so NTK never floats on the CLK edges (stress at ff: 1.50 V the other way round)'),
 ('MTAN2', n, ['NTK', 'CLK', 'VSS', 'VSS'], ('2u', '0.13u', 1), 'NAND series nMOS on CLK, at the rail; small, it loads the CLK pin'),
 ('MT2P', p, ['TRK', 'TKN', 'VDD', 'VDD'], ('6u', '0.13u', 2), 'TRK driver pull-up: the rising edge is not timed (PRE is off long before), so skewed small to lighten TKN'),
 ('MT2N', n, ['TRK', 'TKN', 'VSS', 'VSS'], ('10u', '0.13u', 2), 'TRK driver pull-down: TRK fall starts the sample instant (~70 fF: booster input, two TG nMOS gates, wire)'),
 ('ML1P', p, ['LCLK', 'C1B', 'VDD', 'VDD'], ('3u', '0.13u', 1), 'LCLK rises with CLK: drives the latch tail gate'),
 ('ML2P', p, ['LCLK', 'TRKB_BST', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'keeps LCLK high from CLK falling (ML1P off) until TRKB_BST rises; 2u: at 6u it held LCLK until VDD - |Vtp|, which at ss -40 C comes before the TG is off, and cost 8 ps of trk_to_lclk at ss for 3 ps of R2 at ff; at 1u the C1B edge lifted LCLK over VDD while TRKB_BST is still low (ff_wcs: LCLK - TRKB_BST 1.422 V; 1.417 V at 2u); Vsg up to 1.40 V'),
 ('ML1N', n, ['LCLK', 'TRKB_BST', 'NL1', 'VSS'], ('5u', '0.4u', 2), 'LCLK fall, series, gated by TRKB_BST itself: off (gate below ground) while tracking; at the output so NL1 follows LCLK. L 0.4u tracks the release (R2): its lower threshold starts the fall sooner at ss -40 C, while at ff 1.32 V it gives less current than 0.13u; blk_clkgen: R2 at ff 28 -> 42 ps, trk_to_lclk at ss 226 -> 222 ps'),
 ('ML2N', n, ['NL1', 'C1B', 'VSS', 'VSS'], ('6u', '0.13u', 2), 'LCLK fall, series: CLK low; fast input at the rail'),
 ('MX1P', p, ['X', 'VALID', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'X = NAND(VALID, TRKB_BST): high = not ready to precharge; 2u holds X at VDD against the TRKB_BST edge (1.40 V swing) through MX1N and MX2P (ff stress)'),
 ('MX2P', p, ['X', 'TRKB_BST', 'VDD', 'VDD'], ('1u', '0.13u', 1), 'X high while TRKB_BST is low (Vsg up to 1.40 V)'),
 ('MX1N', n, ['NX', 'TRKB_BST', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'X series nMOS on TRKB_BST, at the rail: in the ordinary cycle NX sits at VSS and has no swing to charge; 1u: its overlap couples the 1.40 V TRKB_BST edge into NX (MCX holds it)'),
 ('MX2N', n, ['X', 'VALID', 'NX', 'VSS'], ('1u', '0.13u', 1), 'X series nMOS on VALID, at the output: the macro drops VALID late, while TRKB_BST is low or falling; with MX1N at the output NX floated at VSS then and the two edges pulled it to -0.26 V (blk_clkgen late cycle, tt: X - NX 1.46 V; ss 1.32 V -40 C: 1.57 V)'),
 ('MCX', n, ['NX', 'VDD', 'NX', 'VSS'], ('1u', '1u', 1), 'nMOS capacitor on NX (about 14 fF to VDD, inverted while NX is low): when VALID falls while TRKB_BST is still falling both nMOS are off and the edges pull NX below VSS (ss 1.32 V -40 C: X - NX 1.41 V with 1u x 1u); NX has no timed edge'),
 ('MP1P', p, ['PRN', 'CD1', 'NP1', 'VDD'], ('2u', '0.13u', 1), 'PRN = NOR(CD1, X); NOR series pMOS on CD1, at the output: with CD1 at the rail, X rising first (VALID falling early) left NP1 floating at VDD for the CD1 edge to kick (blk_clkgen ff: 1.46 V across MP2P)'),
 ('MCP1', n, ['VSS', 'NP1', 'VSS', 'VSS'], ('2u', '1u', 1), 'nMOS capacitor on NP1 (about 28 fF, inverted while NP1 is high): NP1 floats at VDD when X rises with CD1 high (VALID falling after PRE is off, as in the macro) or both rise together, and the edges kick it over VDD (blk_clkgen ff: 1.44 V with 1u, 1.41 V with 2u)'),
 ('MP2P', p, ['NP1', 'X', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'NOR series pMOS on X, at the rail: PRN up once the latch has decided; loaded by MPB only'),
 ('MP1N', n, ['PRN', 'CD1', 'VSS', 'VSS'], ('2u', '0.13u', 1), 'PRN off one gate after CD1 rises: on CLK itself, PRE fell while LCLK rose and the latch reset kicked the floating G through the preamp (decide at ss: 5.2 % of the last input on the plates at the next track, a fixed 0.35 mV by the decision); from CD1 PRE holds G until the latch has reset (0.9 %)'),
 ('MP2N', n, ['PRN', 'X', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'PRN off when VALID falls or TRKB_BST goes low'),
 ('MPBP', p, ['PREB', 'PRN', 'VDD', 'VDD'], ('8u', '0.13u', 2), 'PREB driver: two 20u precharge pMOS gates (~100 fF) and MPR; off (high) two gates after CLK rises'),
 ('MPBN', n, ['PREB', 'PRN', 'VSS', 'VSS'], ('4u', '0.13u', 1), 'PREB pull-down: precharge pMOS on'),
 ('MPRP', p, ['PRE', 'PREB', 'VDD', 'VDD'], ('12u', '0.13u', 3), 'PRE driver: two 20u reset nMOS gates (~100 fF), on soon after PREB falls'),
 ('MPRN', n, ['PRE', 'PREB', 'VSS', 'VSS'], ('6u', '0.13u', 2), 'PRE pull-down: reset switches off three gates after CLK rises, before TRK'),
]
sch('ars_clkgen', title, ports, devs)
sym('ars_clkgen', ports)
