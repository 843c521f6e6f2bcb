"""Tests of the calibration logic's bench around the model (benches/ars_cal_model_tb.sv, row
logic_bench): its count on the product RTL, on the planted logic fault, and its stop on a missing or
garbled input. Run: python3 -m unittest discover tests"""
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, 'benches', 'ars_cal_model_tb.sv')
RTL = os.path.join(ROOT, 'rtl', 'ars_cal.sv')
MODEL = os.path.join(ROOT, 'model', 'ars_model.sv')
FAULT = os.path.join(ROOT, 'tests', 'faults', 'cal_trim_not_reset.patch')
# the model at typical, as the logic bench runs it
ARGS = {'a': '0.9', 'A': '6', 'vos': '0', 'tau': '0.07', 't0': '0.35', 'vsat': '0.5',
        'vn': '0.3e-3', 'step': '0.8e-3', 'seed': '1'}
CASES = 1745        # checks of the bench's schedule


def bench(tmp, sources, **args):
    """Compile the bench with `sources` and run it; (return code, figures, output)."""
    vvp = os.path.join(tmp, 'tb.vvp')
    c = subprocess.run(['iverilog', '-g2012', '-o', vvp, '-s', 'ars_cal_model_tb', BENCH, *sources],
                       capture_output=True, text=True)
    if c.returncode != 0:
        return c.returncode, {}, c.stdout + c.stderr
    plus = ['+%s=%s' % kv for kv in {**ARGS, **args}.items() if kv[1] is not None]
    p = subprocess.run(['vvp', '-n', vvp, *plus], capture_output=True, text=True, cwd=tmp)
    figs = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r'(\w+) = (\S+)', line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return p.returncode, figs, p.stdout + p.stderr


class LogicBench(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix='logic_bench_')

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_tools(self):
        # a bench that cannot run must fail, never skip
        for tool in ('iverilog', 'vvp', 'patch'):
            self.assertIsNotNone(shutil.which(tool), tool)

    def test_known_answer(self):
        # the product RTL finds every code the ideal SAR finds: no failed check, the full count
        rc, f, out = bench(self.tmp, [RTL, MODEL])
        self.assertEqual(rc, 0, out)
        self.assertEqual(f, {'cases': CASES, 'failures': 0}, out)
        self.assertNotIn('FAIL', out)
        self.assertIn('step 0.8000 mV', out)

    def test_planted_fault(self):
        # trim left out of the reset: counted by the reset checks, and by them only
        rtl = os.path.join(self.tmp, 'ars_cal.sv')
        with open(FAULT) as fp:
            p = subprocess.run(['patch', '-s', '-o', rtl, RTL], stdin=fp, capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        rc, f, out = bench(self.tmp, [rtl, MODEL])
        self.assertEqual(rc, 0, out)
        self.assertEqual(f.get('cases'), CASES, out)
        fails = [l for l in out.splitlines() if l.startswith('FAIL ')]
        self.assertGreater(f.get('failures', 0), 0, out)
        self.assertEqual(f['failures'], len(fails), out)
        for l in fails:
            self.assertRegex(l, r'^FAIL reset after edge \d+: outputs ')

    def test_missing_model(self):
        rc, f, out = bench(self.tmp, [RTL])
        self.assertNotEqual(rc, 0, out)
        self.assertNotIn('failures', f)

    def test_garbled_model(self):
        cut = os.path.join(self.tmp, 'ars_model.sv')
        with open(MODEL) as src, open(cut, 'w') as dst:
            dst.write(src.read()[: 2 * os.path.getsize(MODEL) // 3])
        rc, f, out = bench(self.tmp, [RTL, cut])
        self.assertNotEqual(rc, 0, out)
        self.assertNotIn('failures', f)

    def test_missing_parameter(self):
        rc, f, out = bench(self.tmp, [RTL, MODEL], step=None)
        self.assertNotEqual(rc, 0, out)
        self.assertNotIn('failures', f)

    def test_garbled_parameter(self):
        rc, f, out = bench(self.tmp, [RTL, MODEL], vn='0.3mV')
        self.assertNotEqual(rc, 0, out)
        self.assertNotIn('failures', f)

    def test_noise_off_stops(self):
        # the noisy cases would be noiseless: the bench stops rather than counting them
        rc, f, out = bench(self.tmp, [RTL, MODEL], vn='0')
        self.assertNotEqual(rc, 0, out)
        self.assertNotIn('failures', f)


if __name__ == '__main__':
    unittest.main()
