#!/usr/bin/env python3
# ars_booster device table (hand-written, a row a device with the reason for its size).
# cells/ars_booster.sch and .sym are typed out from it: run from the project root as
#   python3 cells/gen/tab_booster.py
import sys; sys.path.insert(0, 'cells/gen')
from mksch import sch, sym
title = ('ars_booster: two cap_cmim charged to VSHIFT while TRK is low, stacked between VDD and '
         'TRKB_BST while TRK is high, so VDD - TRKB_BST = 2 VSHIFT Cs/(Cs+Cload), about 1.35 V at any VDD '
         '(review R1). Phases: B idle (S1 S3 S4 S6), A track (S5 S7, S8 off), AB/AN lift T1 (S2). '
         'A rises only after BB is high (S1 S4 off); S7 opens and S8 closes on the same A edge.')
ports = [('VDD', 'io'), ('VSS', 'io'), ('VSHIFT', 'io'), ('TRK', 'in'), ('TRKB_BST', 'out')]
n, p = 'nmos', 'pmos'
devs = [
 ('MA1P', p, ['AN', 'TRK', 'VDD', 'VDD'], ('8u', '0.13u', 2), 'NAND AN=TRK.BB; the release edge enters here (at 6u the first drawing released in 260 ps at ss; at 12u AN kicked A 0.11 V over VDD at ff -40 C)'),
 ('MA2P', p, ['AN', 'BB', 'VDD', 'VDD'], ('1u', '0.13u', 1), 'NAND leg on BB: only holds AN high in idle'),
 ('MA1N', n, ['AN', 'BB', 'NA1', 'VSS'], ('3u', '0.13u', 1), 'NAND series nMOS; BB on top keeps NA1 off the TRK edge (stress)'),
 ('MA2N', n, ['NA1', 'TRK', 'VSS', 'VSS'], ('3u', '0.13u', 1), 'NAND series nMOS on TRK, at the rail'),
 ('MAIP', p, ['A', 'AN', 'VDD', 'VDD'], ('6u', '0.13u', 2), 'A driver up: about 100 fF of S5 S7 S8 gates; MAH holds A at the release, so 6u: at 10u the fast A edge kicked TRKB_BST 0.1 V over VDD at the track start (ff -40 C)'),
 ('MAH', p, ['A', 'TRKB_BST', 'VDD', 'VDD'], ('2u', '0.13u', 1), 'holds A at VDD while TRKB_BST is low: the stack rising at the release kicked A 0.1 V over VDD with only MAIP, whose gate AN rises then (ff -40 C)'),
 ('MAIN', n, ['A', 'AN', 'VSS', 'VSS'], ('12u', '0.13u', 3), 'A driver down: S7 off, S8 on; S8A has started the release one stage sooner, so 12u for ~50 fF of gates and ~34 fF of drawn wiring'),
 ('MIAP', p, ['AB', 'A', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'AB = !A: S2 lets go of T1 only after S7 is open; 4u: at 2u the fast A edge kicked AB 0.1 V below VSS (1.418 V to VDD at ff -40 C)'),
 ('MIAN', n, ['AB', 'A', 'VSS', 'VSS'], ('3u', '0.13u', 1), 'AB pull-down, drives S2 (4u); 3u holds AB while the falling A kicks it (2u: -0.10 V at ff -40 C)'),
 ('MB1P', p, ['NB1', 'TRK', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'NOR B=!(TRK+A) series pMOS'),
 ('MB2P', p, ['B', 'A', 'NB1', 'VDD'], ('4u', '0.13u', 1), 'NOR series pMOS; B rises after A falls'),
 ('MB1N', n, ['B', 'TRK', 'VSS', 'VSS'], ('3u', '0.13u', 1), 'NOR on TRK: ends the idle phase first'),
 ('MB2N', n, ['B', 'A', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'NOR leg on A: holds B low in track'),
 ('MIBP', p, ['BB', 'B', 'VDD', 'VDD'], ('6u', '0.13u', 2), 'BB = !B up: turns S1 (16u) off before A rises'),
 ('MIBN', n, ['BB', 'B', 'VSS', 'VSS'], ('2u', '0.13u', 1), 'BB pull-down: S1 on in idle'),
 ('MISP', p, ['BBS', 'B', 'VSHIFT', 'VSHIFT'], ('4u', '0.13u', 1), 'BBS = !B on the VSHIFT rail: S4 nodes never pass VSHIFT, less gate energy'),
 ('MISN', n, ['BBS', 'B', 'VSS', 'VSS'], ('1u', '0.13u', 1), 'BBS pull-down'),
 ('C1', 'cmim', ['T1', 'M1'], ('34u', '34u'), 'upper booster cap 1.75 pF: 2 Cs/(Cs+Cload) sets the swing; the macro loads TRKB_BST more than blk_booster does (the clkgen gates, the shifter pair wiring), so 34u: the macro swing 1.31 to 1.34 V at ss and ff (stress; 31u: 1.29 V, startup never settled), blk_booster peak 1.39 V at ss -40 C 1.32 V (28u: 1.28 V settled at ff 105 C 1.08 V bcs)'),
 ('C2', 'cmim', ['T2', 'B2'], ('34u', '34u'), 'lower booster cap, equal to C1 so the middle node carries no net charge'),
 ('S1', p, ['T1', 'BB', 'VSHIFT', 'T1'], ('20u', '0.13u', 5), 'T1 to VSHIFT in idle: Vsg only 0.75 V, wide to restore C1 within the idle phase at ss -40 C; n-well on T1 (no back bias)'),
 ('S2', p, ['T1', 'AB', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'T1 to VDD in track, late half: holds T1 through the release edge'),
 ('S2A', p, ['T1', 'AN', 'VDD', 'VDD'], ('4u', '0.13u', 1), 'T1 to VDD in track, early half: starts the push one stage sooner'),
 ('S3', n, ['M1', 'B', 'VSS', 'VSS'], ('4u', '0.13u', 1), 'C1 bottom to VSS in idle, Vgs = VDD'),
 ('S4', p, ['T2', 'BBS', 'VSHIFT', 'W4'], ('20u', '0.13u', 5), 'T2 to VSHIFT in idle, Vsg 0.75 V and W4 up to ~0.1 V over VSHIFT: 20u restores C2 at ss -40 C; n-well W4 = the higher of T2 and VSHIFT (F2: 0.43 V forward on a VSHIFT well)'),
 ('MW4T', p, ['W4', 'VSHIFT', 'T2', 'W4'], ('1u', '0.13u', 1), 'W4 to T2 when T2 rises over VSHIFT (edges); only the well to charge'),
 ('MW4S', p, ['W4', 'T2', 'VSHIFT', 'W4'], ('1u', '0.13u', 1), 'W4 to VSHIFT while T2 sits below it (track)'),
 ('S5', n, ['M1', 'A', 'T2', 'VSS'], ('12u', '0.22u', 3), 'stack middle switch: Vgs only ~VSHIFT with back bias; L 0.22u has the lower Vth at ss'),
 ('S5P', p, ['M1', 'TRKB_BST', 'T2', 'T2'], ('4u', '0.13u', 2), 'helps S5 once TRKB_BST is low: Vsg = 1.35 V - VSHIFT; n-well on T2 (the higher side); its gate loads TRKB_BST: 4u settles 20 ps later than 6u at ss 1.08 V bcs (1.46 of 2.45 ns), with 1 mV more swing and 0.45 uW less'),
 ('S6', n, ['B2', 'B', 'VSS', 'VSS'], ('4u', '0.13u', 1), 'C2 bottom to VSS in idle; off in track with gate 0, source >= -0.3 V'),
 ('S7', n, ['B2', 'A', 'TRKB_BST', 'VSS'], ('4u', '0.13u', 2), 'stack to output in track: Vgs = 1.35 V, strong; 4u: its channel charge on the release kicked the swing to 1.417 V at 6u (ss -40 C)'),
 ('S8', p, ['TRKB_BST', 'A', 'VDD', 'VDD'], ('12u', '0.13u', 3), 'output back to VDD on the A edge that opens S7: ~90 fF of load and ~18 fF of drawn wiring'),
 ('S8A', p, ['TRKB_BST', 'TRK', 'VDD', 'VDD'], ('6u', '0.13u', 2), 'early pull-up on TRK: lifts the output and B2 before A falls, so the charge S5/S7 inject then leaves B2 at -0.31 V, not -0.42 V (ss -40 C, n+ row 0.4 V)'),
]
sch('ars_booster', title, ports, devs)
sym('ars_booster', ports)
