"""Tests of the model bench's own measurements (scripts/model_bench.py): the latch fit, the worst
error between model and core, the cells' sources, and a run without signoff's environment."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

SCRIPTS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'scripts')
sys.path.insert(0, SCRIPTS)
import model_bench  # noqa: E402
from offset_trim import BenchError  # noqa: E402

VIN = [0.1, 0.3, 1.0, 3.0, 10.0]


def tdec(tau, t0, vin_mv):
    return [t0 + tau * math.log(model_bench.VSAT / (v * 1e-3)) for v in vin_mv]


class LatchFit(unittest.TestCase):
    def test_known_answer(self):
        tau, t0 = model_bench.fit_latch(VIN, tdec(53.0, 420.0, VIN))
        self.assertAlmostEqual(tau, 53.0, places=6)
        self.assertAlmostEqual(t0, 420.0, places=6)

    def test_order_of_points(self):
        t = tdec(40.0, 300.0, VIN)
        tau, t0 = model_bench.fit_latch(VIN[::-1], t[::-1])
        self.assertAlmostEqual(tau, 40.0, places=6)
        self.assertAlmostEqual(t0, 300.0, places=6)

    def test_factor_two_and_swapped_axis_show(self):
        # tau doubled shows as tau; times given in the wrong order give a negative slope: refused
        tau, _ = model_bench.fit_latch(VIN, tdec(106.0, 420.0, VIN))
        self.assertAlmostEqual(tau, 106.0, places=6)
        with self.assertRaises(BenchError):
            model_bench.fit_latch(VIN, tdec(53.0, 420.0, VIN)[::-1])

    def test_short_or_unequal_lists_fail(self):
        with self.assertRaises(BenchError):
            model_bench.fit_latch(VIN[:2], tdec(53.0, 420.0, VIN[:2]))
        with self.assertRaises(BenchError):
            model_bench.fit_latch(VIN, tdec(53.0, 420.0, VIN)[:4])


class WorstError(unittest.TestCase):
    def test_known_answer(self):
        core = {'p1': 800.0, 'n1': 1000.0}
        self.assertAlmostEqual(model_bench.worst_error({'p1': 840.0, 'n1': 1000.0}, core), 5.0)
        self.assertAlmostEqual(model_bench.worst_error({'p1': 400.0, 'n1': 1000.0}, core), 50.0)

    def test_either_order(self):
        core = {'p1': 800.0, 'n1': 1000.0}
        a = {'p1': 760.0, 'n1': 1100.0}     # 5 % and 10 %
        b = {'p1': 880.0, 'n1': 950.0}      # 10 % and 5 %
        self.assertAlmostEqual(model_bench.worst_error(a, core), 10.0)
        self.assertAlmostEqual(model_bench.worst_error(b, core), 10.0)

    def test_missing_or_bad_decision_fails(self):
        with self.assertRaises(BenchError):
            model_bench.worst_error({'p1': 800.0}, {'p1': 800.0, 'n1': 900.0})
        with self.assertRaises(BenchError):
            model_bench.worst_error({'p1': 800.0}, {'p1': 0.0})
        with self.assertRaises(BenchError):
            model_bench.worst_error({}, {})


class Sources(unittest.TestCase):
    def test_marks(self):
        with tempfile.NamedTemporaryFile('w', suffix='.spice', delete=False) as f:
            f.write('* The cells of bench model\n* ars_preamp, extracted by Magic\n.subckt ars_preamp a\n'
                    '.ends\n* ars_latch\n.subckt ars_latch a\n.ends\n')
        try:
            s = model_bench.sources(f.name)
            self.assertEqual(s['ars_preamp'], 'extracted')
            self.assertEqual(s['ars_latch'], 'schematic')
        finally:
            os.unlink(f.name)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model_bench.sources('/nonexistent/cells.spice')


class Environment(unittest.TestCase):
    def test_no_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
        p = subprocess.run([sys.executable, os.path.join(SCRIPTS, 'model_bench.py')],
                           capture_output=True, text=True, env=env)
        self.assertEqual(p.returncode, 1)
        self.assertIn('not set', p.stdout)


if __name__ == '__main__':
    unittest.main()
