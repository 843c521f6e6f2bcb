"""Tests of the project's own measurement scripts (scripts/). Run: python3 -m unittest discover tests"""
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, 'tests', 'cases')
SCRIPTS = os.path.join(ROOT, 'scripts')


def run(script, *args):
    p = subprocess.run([sys.executable, os.path.join(SCRIPTS, script), *args],
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        if ' = ' in line and not line.startswith('#'):
            k, v = line.split(' = ', 1)
            figs[k.strip()] = float(v)
    return p.returncode, figs, p.stdout


def case(name):
    return os.path.join(CASES, name)


class StressScan(unittest.TestCase):
    def test_known_answer(self):
        rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), case('stress_two_devices.rawtxt'))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(f['max_terminal_v'], 1.5, places=3)   # drain-gate of xp1 at 1 ns
        self.assertAlmostEqual(f['well_fwd_v'], 0.1, places=3)       # p+ 0.1 V over the well at 2 ns
        self.assertIn('x1.xp1', out)

    def test_either_order(self):
        rc, f, out = run('stress_scan.py', case('stress_listing_np.txt'), case('stress_two_devices.rawtxt'))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(f['max_terminal_v'], 1.5, places=3)
        self.assertAlmostEqual(f['well_fwd_v'], 0.1, places=3)
        self.assertIn('x1.xp1', out)

    def test_junctions_apart(self):
        # xn1's drain c falls 0.35 V below its body at 1 ns; xp1's p+ rises 0.1 V over its well at 2 ns
        for listing in ('stress_listing_pn.txt', 'stress_listing_np.txt'):
            rc, f, out = run('stress_scan.py', case(listing), case('stress_nplus_below.rawtxt'))
            self.assertEqual(rc, 0, out)
            self.assertAlmostEqual(f['nplus_below_sub_v'], 0.35, places=3)
            self.assertAlmostEqual(f['pplus_over_nwell_v'], 0.1, places=3)
            self.assertAlmostEqual(f['well_fwd_v'], 0.35, places=3)
            self.assertAlmostEqual(f['max_terminal_v'], 1.55, places=3)   # c - w of xp1 at 1 ns
        rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), case('stress_two_devices.rawtxt'))
        self.assertAlmostEqual(f['nplus_below_sub_v'], 0.0, places=3)     # xn1's source sits on its body

    def test_binary_raw_from_ngspice(self):
        # ngspice writes the binary raw of a deck with a known worst pair: a - b = 1.5 V at 1 ns
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            raw = os.path.join(d, 'case.raw')
            deck = open(case('stress_binary.cir')).read().replace('$rawfile', raw)
            cir = os.path.join(d, 'case.cir')
            open(cir, 'w').write(deck)
            p = subprocess.run(['ngspice', '-b', cir], capture_output=True, text=True, cwd=d)
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), raw)
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(f['max_terminal_v'], 1.5, places=2)

    def test_from_time(self):
        # the well sits at 0.1 V at 0 s (p+ drain 1.1 V over it), 0.1 V forward later
        rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), case('stress_early_forward.rawtxt'), '0.5e-9')
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(f['well_fwd_v'], 0.1, places=3)
        self.assertAlmostEqual(f['well_fwd_all_v'], 1.1, places=3)   # drain a at 1.2 V over it
        self.assertAlmostEqual(f['max_terminal_v'], 1.5, places=3)
        rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), case('stress_two_devices.rawtxt'), '3e-9')
        self.assertNotEqual(rc, 0)
        rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), case('stress_two_devices.rawtxt'), 'soon')
        self.assertNotEqual(rc, 0)

    def test_missing_raw_fails(self):
        rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), case('no_such.rawtxt'))
        self.assertNotEqual(rc, 0)
        self.assertNotIn('max_terminal_v', f)

    def test_cut_short_raw_fails(self):
        rc, f, out = run('stress_scan.py', case('stress_listing_pn.txt'), case('stress_cut_short.rawtxt'))
        self.assertNotEqual(rc, 0)
        self.assertNotIn('max_terminal_v', f)

    def test_missing_node_fails(self):
        rc, f, out = run('stress_scan.py', case('stress_listing_badnode.txt'), case('stress_two_devices.rawtxt'))
        self.assertNotEqual(rc, 0)

    def test_no_device_fails(self):
        rc, f, out = run('stress_scan.py', case('stress_listing_empty.txt'), case('stress_two_devices.rawtxt'))
        self.assertNotEqual(rc, 0)




sys.path.insert(0, SCRIPTS)
import offset_trim  # noqa: E402

MAIN_LOG = """Circuit: offset_trim
pass0_mv = 0.3
pass1_mv = -0.5
pass2_mv = 1.0
pass3_mv = -4.2
pass4_mv = 26.0
pass5_mv = -24.0
vx                  =  1.000000e-03
pass6_mv = -0.9
search_done = 1
trim_code = 29
"""


class OffsetTrim(unittest.TestCase):
    WANT = offset_trim.PASSES_FULL + ('trim_code', 'search_done')

    def derive(self, log):
        main = offset_trim.figures(log, self.WANT)
        return offset_trim.derive(main, {'pass0_mv': -0.7, 'pass3_mv': -6.0}, {'cal_r_ohm': 222.0})

    def test_known_answer(self):
        d = self.derive(MAIN_LOG)
        self.assertAlmostEqual(d['residual_mv'], 0.3)
        self.assertAlmostEqual(d['untrimmed_mv'], -4.2)          # signed, for the sigma row
        self.assertAlmostEqual(d['cm_shift_mv'], 1.5)            # 1.0 - (-0.5)
        self.assertAlmostEqual(d['dac_range_mv'], 25.0)          # (26 - (-24)) / 2
        self.assertAlmostEqual(d['dac_step_mv'], 50.0 / 63)
        self.assertAlmostEqual(d['residual_live_mv'], 0.9)
        self.assertAlmostEqual(d['residual_held_mv'], 0.7)
        self.assertAlmostEqual(d['untrimmed_other_mv'], -6.0)
        self.assertAlmostEqual(d['dac_corr_mv'], -4.5)           # -4.2 - 0.3
        self.assertAlmostEqual(d['dac_corr_other_mv'], -5.3)     # -6.0 - (-0.7)
        self.assertEqual(d['trim_code'], 29)

    def test_ci_passes_alone(self):
        # CI's run reads passes 0 to 3: the same figures, without the DAC range, step and live residual
        main = offset_trim.figures(MAIN_LOG, offset_trim.PASSES + ('trim_code', 'search_done'))
        d = offset_trim.derive(main, {'pass0_mv': -0.7, 'pass3_mv': -6.0}, {'cal_r_ohm': 222.0})
        self.assertAlmostEqual(d['residual_mv'], 0.3)
        self.assertAlmostEqual(d['cm_shift_mv'], 1.5)
        self.assertAlmostEqual(d['dac_corr_mv'], -4.5)
        self.assertNotIn('dac_step_mv', d)
        # CI's held run reads pass 0 alone: no split of the held residual
        d = offset_trim.derive(main, {'pass0_mv': -0.7}, {'cal_r_ohm': 222.0})
        self.assertAlmostEqual(d['residual_held_mv'], 0.7)
        self.assertNotIn('untrimmed_other_mv', d)
        with self.assertRaises(offset_trim.BenchError):
            offset_trim.figures(MAIN_LOG.replace('pass3_mv = -4.2\n', ''),
                                offset_trim.PASSES + ('trim_code', 'search_done'))

    def test_cm_shift_either_order(self):
        swapped = MAIN_LOG.replace('pass1_mv = -0.5', 'pass1_mv = 1.0').replace('pass2_mv = 1.0', 'pass2_mv = -0.5')
        self.assertAlmostEqual(self.derive(swapped)['cm_shift_mv'], 1.5)
        low_first = MAIN_LOG.replace('pass0_mv = 0.3', 'pass0_mv = -0.8')
        self.assertAlmostEqual(self.derive(low_first)['cm_shift_mv'], 1.8)   # 1.0 - (-0.8)

    def test_missing_pass_fails(self):
        with self.assertRaises(offset_trim.BenchError):
            self.derive(MAIN_LOG.replace('pass2_mv = 1.0\n', ''))

    def test_garbled_value_fails(self):
        with self.assertRaises(offset_trim.BenchError):
            self.derive(MAIN_LOG.replace('pass3_mv = -4.2', 'pass3_mv = -4.2e'))
        with self.assertRaises(offset_trim.BenchError):
            self.derive(MAIN_LOG.replace('pass3_mv = -4.2', 'pass3_mv = nan'))

    def test_twice_printed_fails(self):
        with self.assertRaises(offset_trim.BenchError):
            self.derive(MAIN_LOG + 'pass0_mv = 0.4\n')

    def test_unfinished_search_fails(self):
        with self.assertRaises(offset_trim.BenchError):
            self.derive(MAIN_LOG.replace('search_done = 1', 'search_done = 0'))

    def test_search_at_its_edge_fails(self):
        # a comparator that never answers drives the input search to the edge of its window
        with self.assertRaises(offset_trim.BenchError):
            self.derive(MAIN_LOG.replace('pass0_mv = 0.3', 'pass0_mv = 15.98'))
        with self.assertRaises(offset_trim.BenchError):
            self.derive(MAIN_LOG.replace('pass5_mv = -24.0', 'pass5_mv = -63.75'))

    def test_other_end(self):
        self.assertEqual(offset_trim.other_end(-40), 105.0)
        self.assertEqual(offset_trim.other_end(27), 105.0)
        self.assertEqual(offset_trim.other_end(105), -40.0)

    def test_no_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
        p = subprocess.run([sys.executable, os.path.join(SCRIPTS, 'offset_trim.py')],
                           capture_output=True, text=True, env=env)
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn('residual_mv', p.stdout)


import powerup  # noqa: E402

PU_LOG = """Circuit: powerup
search_done = 1
trim_code = 30
judged = 15
wrong_decisions = 0
"""


class Powerup(unittest.TestCase):
    def figs(self, log):
        return offset_trim.figures(log, powerup.WANT)

    def test_known_answer(self):
        d = powerup.derive(self.figs(PU_LOG), self.figs(PU_LOG.replace('trim_code = 30', 'trim_code = 32')
                                                        .replace('wrong_decisions = 0', 'wrong_decisions = 1')))
        self.assertEqual(d['powerup_wrong'], 0)
        self.assertEqual(d['settled_wrong'], 1)
        self.assertEqual(d['trim_code_ramp'], 30)
        self.assertEqual(d['trim_code_settled'], 32)
        self.assertEqual(d['code_steps'], 2)

    def test_code_steps_either_order(self):
        low, high = self.figs(PU_LOG.replace('30', '28')), self.figs(PU_LOG.replace('30', '31'))
        self.assertEqual(powerup.derive(low, high)['code_steps'], 3)
        self.assertEqual(powerup.derive(high, low)['code_steps'], 3)
        self.assertEqual(powerup.derive(high, low)['trim_code_ramp'], 31)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(offset_trim.BenchError):
            self.figs(PU_LOG.replace('trim_code = 30\n', ''))
        with self.assertRaises(offset_trim.BenchError):
            self.figs(PU_LOG.replace('trim_code = 30', 'trim_code = 3o'))
        with self.assertRaises(offset_trim.BenchError):
            self.figs(PU_LOG + 'judged = 15\n')

    def test_unfinished_or_short_run_fails(self):
        good = self.figs(PU_LOG)
        with self.assertRaises(offset_trim.BenchError):
            powerup.derive(self.figs(PU_LOG.replace('search_done = 1', 'search_done = 0')), good)
        with self.assertRaises(offset_trim.BenchError):
            powerup.derive(good, self.figs(PU_LOG.replace('judged = 15', 'judged = 14')))

    def test_ramp_line_needed(self):
        self.assertIn('.param ramp = 0', powerup.set_ramp('t\n.param ramp = 1\n', 0))
        with self.assertRaises(offset_trim.BenchError):
            powerup.set_ramp('t\n.param ramp=1\n', 0)

    def test_no_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
        p = subprocess.run([sys.executable, os.path.join(SCRIPTS, 'powerup.py')],
                           capture_output=True, text=True, env=env)
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn('code_steps', p.stdout)


class BenchLogic(unittest.TestCase):
    """The bench logic's searches (benches/ars_offset_logic.sv, ars_tcq_logic.sv) around an ideal
    comparator with a known offset (tests/cases/bench_logic_tb.sv), offsets of both signs."""

    def run_tb(self, vos, *extra):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            img = os.path.join(d, 'tb.vvp')
            src = [case('bench_logic_tb.sv'), os.path.join(ROOT, 'benches', 'ars_offset_logic.sv'),
                   os.path.join(ROOT, 'benches', 'ars_tcq_logic.sv'), os.path.join(ROOT, 'rtl', 'ars_cal.sv')]
            p = subprocess.run(['iverilog', '-g2012', '-s', 'bench_logic_tb', '-o', img] + src,
                               capture_output=True, text=True)
            self.assertEqual(p.returncode, 0, p.stderr)
            p = subprocess.run(['vvp', '-n', img, f'+vos={vos}', *extra], capture_output=True, text=True)
        return p.stdout

    def test_positive_offset(self):
        out = self.run_tb(3.1)
        self.assertEqual(out.count('PASS'), 8, out)
        self.assertNotIn('FAIL', out)

    def test_negative_offset(self):
        out = self.run_tb(-7.3)
        self.assertEqual(out.count('PASS'), 8, out)
        self.assertNotIn('FAIL', out)

    def test_swapped_sign_fails(self):
        # a comparator of the wrong sign drives every search to a wrong answer: the checks fail
        out = self.run_tb(3.1, '+swap')
        self.assertIn('FAIL', out)
        self.assertIn('FAIL pass3 trim 32', out)


if __name__ == '__main__':
    unittest.main()
