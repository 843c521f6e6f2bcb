#!/usr/bin/env python3
# ars_clkgen device table (hand-written, a row a device with the reason for its size).
# cells/ars_clkgen.sch and .sym are typed out from it: run from the project root as
#   python3 cells/gen/tab_clkgen.py
import sys; sys.path.insert(0, 'cells/gen')
from mksch import sch, sym
title = ('ars_clkgen: TRK = CLK through two inverters; LCLK = NAND(!CLK, TRKB_BST sensed high): '
         'rises with CLK, falls only once TRKB_BST is back high (review R2); PRE = NOR(CLK, NAND(VALID, '
         'TRKB_BST sensed high)): off one gate after CLK rises, two gates before TRK, never on while '
         'the booster is low. Gates on TRKB_BST see at most VDD - TRKB_BST (<= 1.40 V).')
ports = [('VDD', 'io'), ('VSS', 'io'), ('CLK', 'in'), ('VALID', 'in'), ('TRKB_BST', 'in'),
         ('TRK', 'out'), ('LCLK', 'out'), ('PRE', 'out'), ('PREB', 'out')]
n, p = 'nmos', 'pmos'
devs = [
 ('MT1P', p, ['C1B', 'CLK', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'first TRK inverter: fan-out ~6 into MT2, keeps the CLK pin load small'),
 ('MT1N', n, ['C1B', 'CLK', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'first TRK inverter pull-down'),
 ('MT2P', p, ['TRK', 'C1B', 'VDD', 'VDD'], ('12u', '0.13u', 3), 'TRK driver: ~70 fF (booster input, two TG nMOS gates, wire)'),
 ('MT2N', n, ['TRK', 'C1B', 'VSS', 'VSS'], ('6u', '0.13u', 2), 'TRK driver pull-down: TRK fall starts the sample instant'),
 ('MSP', p, ['SNS', 'TRKB_BST', 'VDD', 'VDD'], ('1u', '0.13u', 1), 'sense of TRKB_BST: Vsg up to 1.40 V, within the 1.45 V row'),
 ('MSN', n, ['SNS', 'TRKB_BST', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'sense pull-down: gate goes below ground (off) while tracking'),
 ('MSBP', p, ['SNSB', 'SNS', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'SNSB = TRKB_BST high, buffered; 2u so the Miller kick from SNS stays small'),
 ('MSBN', n, ['SNSB', 'SNS', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'SNSB pull-down'),
 ('ML1P', p, ['LCLK', 'C1B', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'LCLK rises with CLK: drives ~30 fF latch load'),
 ('ML2P', p, ['LCLK', 'SNSB', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'holds LCLK high while TRKB_BST is low'),
 ('ML1N', n, ['LCLK', 'SNSB', 'NL1', 'VSS'], ('3u', '0.13u', 1), 'LCLK fall, series: TRKB_BST back high (TG off); at the output so NL1 follows LCLK'),
 ('ML2N', n, ['NL1', 'C1B', 'VSS', 'VSS'], ('3u', '0.13u', 1), 'LCLK fall, series: CLK low; fast input at the rail'),
 ('MX1P', p, ['X', 'VALID', 'VDD', 'VDD'], ('1u', '0.13u', 1), 'X = NAND(VALID, SNSB): high = not ready to precharge; held low firmly against the PRE edge kick (ff stress)'),
 ('MX2P', p, ['X', 'SNSB', 'VDD', 'VDD'], ('1u', '0.13u', 1), 'X high while TRKB_BST is low'),
 ('MX1N', n, ['X', 'SNSB', 'NX', 'VSS'], ('3u', '0.13u', 1), 'X series nMOS on SNSB, at the output: VALID is still high when SNSB falls, so NX never floats on that edge'),
 ('MX2N', n, ['NX', 'VALID', 'VSS', 'VSS'], ('3u', '0.13u', 1), 'X series nMOS on VALID, at the rail'),
 ('MP1P', p, ['NP1', 'CLK', 'VDD', 'VDD'], ('0.5u', '0.13u', 1), 'PRE = NOR(CLK, X); CLK device at the rail and small: when NP1 floats, its CLK kick is shared with MP2P junctions (stress at ff)'),
 ('MP2P', p, ['PRE', 'X', 'NP1', 'VDD'], ('4u', '0.13u', 1), 'NOR series pMOS on X, at the output: PRE up once the latch has decided'),
 ('MP1N', n, ['PRE', 'CLK', 'VSS', 'VSS'], ('2u', '0.13u', 1), 'PRE off one gate after CLK rises: >= 50 ps before TRK'),
 ('MP2N', n, ['PRE', 'X', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'PRE off when VALID falls or TRKB_BST goes low'),
 ('MPBP', p, ['PREB', 'PRE', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'PREB driver: two 8u pMOS gates, ~40 fF'),
 ('MPBN', n, ['PREB', 'PRE', 'VSS', 'VSS'], ('2u', '0.13u', 1), 'PREB pull-down: precharge pMOS on'),
]
sch('ars_clkgen', title, ports, devs)
sym('ars_clkgen', ports)
