"""Tests of scripts/rule_check.py (LU.b and wide-metal spacing) on layouts typed out here with klayout.db."""
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'scripts', 'rule_check.py')

ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def box(x0, y0, x1, y1):
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def tie(x0, y0):
    """A contacted p+ substrate tap, 1 um square, lower left at (x0, y0)."""
    return [(ACTIV, (x0, y0, x0 + 1, y0 + 1)), (PSD, (x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)),
            (CONT, (x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)), (METAL1, (x0 + 0.3, y0 + 0.3, x0 + 0.7, y0 + 0.7))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


class RuleCheck(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def gds(self, shapes, top='leaf', name=None):
        ly = db.Layout()
        ly.dbu = 0.001
        cell = ly.create_cell(top)
        for ld, b in shapes:
            cell.shapes(ly.layer(*ld)).insert(box(*b))
        path = os.path.join(self.tmp.name, (name or top) + '.gds')
        ly.write(path)
        return path

    @staticmethod
    def write(path, data):
        with open(path, 'wb') as f:
            f.write(data)

    def run_check(self, *args):
        p = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
        figs = {}
        for line in p.stdout.splitlines():
            if ' = ' in line:
                k, v = line.split(' = ', 1)
                figs[k.strip()] = int(v)
        return p.returncode, figs, p.stdout + p.stderr

    def figures(self, shapes):
        rc, f, out = self.run_check(self.gds(shapes), 'leaf')
        self.assertEqual(rc, 0, out)
        return f['lub_violations'], f['wide_metal_violations'], out

    # LU.b: the tie's right edge at x = 1; the N+ area's far edge at 1 + D
    def test_lub_inside_bound(self):
        lub, wide, out = self.figures(tie(0, 0) + nplus(18.9, 0, 20.9, 1))      # 19.9 um
        self.assertEqual((lub, wide), (0, 0), out)

    def test_lub_outside_bound(self):
        lub, wide, out = self.figures(tie(0, 0) + nplus(19.1, 0, 21.1, 1))      # 20.1 um
        self.assertEqual((lub, wide), (1, 0), out)
        self.assertIn('farthest corner 20.10 um', out)

    def test_lub_wholly_beyond(self):
        lub, _, out = self.figures(tie(0, 0) + nplus(30, 0, 32, 1) + nplus(40, 0, 42, 1))
        self.assertEqual(lub, 2, out)

    def test_lub_nearest_tie_either_order(self):
        # 19 um from the tie on one side, 39 um from the other, in both orders
        lub, _, out = self.figures(tie(0, 0) + tie(60, 0) + nplus(40, 0, 41, 1))
        self.assertEqual(lub, 0, out)
        lub, _, out = self.figures(tie(0, 0) + tie(60, 0) + nplus(19, 0, 20, 1))
        self.assertEqual(lub, 0, out)
        lub, _, out = self.figures(tie(0, 0) + tie(60, 0) + nplus(25, 0, 35, 1))
        self.assertEqual(lub, 1, out)

    def test_lub_euclidean_at_a_corner(self):
        # far corner 13.9 um right and above the tie's corner (19.66 um); then 14.3 (20.22 um)
        lub, _, out = self.figures(tie(0, 0) + nplus(13.9, 13.9, 14.9, 14.9))
        self.assertEqual(lub, 0, out)
        lub, _, out = self.figures(tie(0, 0) + nplus(14.3, 14.3, 15.3, 15.3))
        self.assertEqual(lub, 1, out)

    def test_lub_tie_needs_contact(self):
        bare = [s for s in tie(0, 0) if s[0] in (ACTIV, PSD)]
        lub, _, out = self.figures(bare + nplus(5, 0, 6, 1))
        self.assertEqual(lub, 1, out)
        self.assertIn('no substrate tie', out)

    def test_lub_tap_in_nwell_is_no_tie(self):
        lub, _, out = self.figures(tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(5, 0, 6, 1))
        self.assertEqual(lub, 1, out)

    def test_lub_nplus_in_nwell_not_counted(self):
        lub, _, out = self.figures(tie(0, 0) + nplus(40, 0, 42, 1) + [(NWELL, (39, -1, 43, 2))])
        self.assertEqual(lub, 0, out)

    # wide metal: a line of width W at x 0..W, a 0.16 um neighbour at space S, both from y = 0
    def line_pair(self, layer, width, space, run, length=None, other=0.16):
        ld = METAL[layer] if layer in METAL else layer
        return [(ld, (0, 0, width, length or run)), (ld, (width + space, 0, width + space + other, run))]

    def test_m1_space_bound(self):
        self.assertEqual(self.figures(self.line_pair(1, 0.31, 0.21, 1.1))[1], 1)
        self.assertEqual(self.figures(self.line_pair(1, 0.31, 0.23, 1.1))[1], 0)

    def test_m1_run_bound(self):
        self.assertEqual(self.figures(self.line_pair(1, 0.31, 0.20, 0.9, length=5))[1], 0)
        self.assertEqual(self.figures(self.line_pair(1, 0.31, 0.20, 1.1, length=5))[1], 1)

    def test_m1_width_bound(self):
        self.assertEqual(self.figures(self.line_pair(1, 0.30, 0.20, 1.1))[1], 0)

    def test_m1_either_side_and_both_wide(self):
        left = [(METAL1, (-0.37, 0, -0.21, 1.1))]                       # 0.21 left of the wide line
        self.assertEqual(self.figures(self.line_pair(1, 0.31, 0.21, 1.1) + left)[1], 2)
        self.assertEqual(self.figures(left + [(METAL1, (0, 0, 0.31, 1.1))])[1], 1)
        self.assertEqual(self.figures(self.line_pair(1, 0.31, 0.21, 1.1, other=0.31))[1], 1)

    def test_m1_ten_micron_case(self):
        lub, wide, out = self.figures(self.line_pair(1, 10.1, 0.59, 10.5, length=11))
        self.assertEqual(wide, 1, out)
        self.assertIn('M1.f', out)
        self.assertEqual(self.figures(self.line_pair(1, 10.1, 0.61, 10.5, length=11))[1], 0)
        self.assertEqual(self.figures(self.line_pair(1, 10.1, 0.50, 9.9, length=11))[1], 0)
        self.assertEqual(self.figures(self.line_pair(1, 9.9, 0.50, 10.5, length=11))[1], 0)

    def test_metal2_to_5_bound(self):
        for layer in (2, 3, 4, 5):
            self.assertEqual(self.figures(self.line_pair(layer, 0.40, 0.23, 1.1, other=0.2))[1], 1, layer)
            self.assertEqual(self.figures(self.line_pair(layer, 0.40, 0.25, 1.1, other=0.2))[1], 0, layer)
        # 0.35 um is wide on Metal1, not on Metal2
        self.assertEqual(self.figures(self.line_pair(2, 0.35, 0.23, 1.1, other=0.2))[1], 0)

    def test_topmetal2_bound(self):
        self.assertEqual(self.figures(self.line_pair(TOPMETAL2, 5.1, 4.9, 51, length=60, other=2))[1], 1)
        self.assertEqual(self.figures(self.line_pair(TOPMETAL2, 5.1, 5.1, 51, length=60, other=2))[1], 0)
        self.assertEqual(self.figures(self.line_pair(TOPMETAL2, 5.1, 4.9, 49, length=60, other=2))[1], 0)

    def test_leaves_summed(self):
        a = self.gds(tie(0, 0) + nplus(30, 0, 31, 1), top='leaf_a')
        b = self.gds(tie(10, 10) + self.line_pair(1, 0.31, 0.21, 1.1), top='leaf_b')
        rc, f, out = self.run_check(a, 'leaf_a', b, 'leaf_b')
        self.assertEqual(rc, 0, out)
        self.assertEqual((f['lub_violations_leaf_a'], f['wide_metal_violations_leaf_a']), (1, 0))
        self.assertEqual((f['lub_violations_leaf_b'], f['wide_metal_violations_leaf_b']), (0, 1))
        self.assertEqual((f['lub_violations'], f['wide_metal_violations']), (1, 1))

    # --netlist: the leaves are the subcircuits of a netlist, each DIR/CELL.gds
    def netlist(self, *cells):
        path = os.path.join(self.tmp.name, 'cells.spice')
        self.write(path, ''.join('.subckt %s A B\nR1 A B 1k\n.ends\n' % c for c in cells).encode())
        return path

    def test_netlist_leaves(self):
        self.gds(tie(0, 0) + nplus(30, 0, 31, 1), top='leaf_a')
        self.gds(tie(10, 10) + self.line_pair(1, 0.31, 0.21, 1.1), top='leaf_b')
        rc, f, out = self.run_check('--netlist', self.netlist('leaf_a', 'leaf_b'), '--gds-dir', self.tmp.name)
        self.assertEqual(rc, 0, out)
        self.assertEqual((f['lub_violations_leaf_a'], f['wide_metal_violations_leaf_b']), (1, 1))
        self.assertEqual((f['lub_violations'], f['wide_metal_violations']), (1, 1))

    # a check that can't run fails, and prints no figure
    def assert_fails(self, *args):
        rc, f, out = self.run_check(*args)
        self.assertNotEqual(rc, 0, out)
        self.assertFalse([k for k in f if k.startswith("lub_violations")], out)
        self.assertFalse([k for k in f if k.startswith("wide_metal_violations")], out)

    def test_missing_gds_fails(self):
        self.assert_fails(os.path.join(self.tmp.name, 'none.gds'), 'leaf')

    def test_empty_gds_fails(self):
        path = os.path.join(self.tmp.name, 'empty.gds')
        self.write(path, b'')
        self.assert_fails(path, 'leaf')

    def test_garbled_gds_fails(self):
        with open(self.gds(tie(0, 0)), 'rb') as f:
            good = f.read()
        path = os.path.join(self.tmp.name, 'cut.gds')
        self.write(path, good[:len(good) // 2])
        self.assert_fails(path, 'leaf')
        self.write(path, b'not a layout\n' * 20)
        self.assert_fails(path, 'leaf')

    def test_missing_top_cell_fails(self):
        self.assert_fails(self.gds(tie(0, 0)), 'other')

    def test_empty_top_cell_fails(self):
        self.assert_fails(self.gds([]), 'leaf')

    def test_one_bad_leaf_of_two_fails(self):
        self.assert_fails(self.gds(tie(0, 0)), 'leaf', os.path.join(self.tmp.name, 'none.gds'), 'leaf')

    def test_odd_arguments_fail(self):
        self.assert_fails(self.gds(tie(0, 0)))

    def test_netlist_leaf_without_gds_fails(self):
        self.gds(tie(0, 0), top='leaf_a')
        self.assert_fails('--netlist', self.netlist('leaf_a', 'leaf_c'), '--gds-dir', self.tmp.name)

    def test_netlist_unread_or_empty_fails(self):
        self.assert_fails('--netlist', os.path.join(self.tmp.name, 'none.spice'), '--gds-dir', self.tmp.name)
        self.assert_fails('--netlist', self.netlist(), '--gds-dir', self.tmp.name)
        self.assert_fails('--netlist')


if __name__ == '__main__':
    unittest.main()
