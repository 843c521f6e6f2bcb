"""Tests of the timed model (model/ars_model.sv) and its benches, run through Icarus (iverilog, vvp)."""
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, 'model', 'ars_model.sv')
CAL = os.path.join(ROOT, 'rtl', 'ars_cal.sv')
BENCHES = {
    'tdec': [os.path.join(ROOT, 'model', 'ars_tdec_tb.sv'), MODEL],
    'prbs': [os.path.join(ROOT, 'model', 'ars_prbs_tb.sv'), MODEL, CAL],
    'yield': [os.path.join(ROOT, 'model', 'ars_yield_tb.sv'), MODEL, CAL],
    'pins': [os.path.join(ROOT, 'tests', 'cases', 'model_pins_tb.sv'), MODEL],
}
TYPICAL = dict(a=0.9, A=6, vos=2e-3, tau=0.07, t0=0.35, vsat=0.5, vn=0.3e-3, step=0.8e-3, seed=1)
OD_MV = {'0p1': 0.1, '0p3': 0.3, '1': 1.0, '3': 3.0, '10': 10.0}
FIGURE = re.compile(r'^(\w+) = (\S+)$')

_build = {}


def build():
    """Compile the benches once into a temporary folder; a missing tool raises (never a skip)."""
    if not _build:
        for tool in ('iverilog', 'vvp'):
            if shutil.which(tool) is None:
                raise RuntimeError(tool + ' is not on PATH')
        d = tempfile.mkdtemp(prefix='ars_model_')
        _build['dir'] = d
        for name, srcs in BENCHES.items():
            vvp = os.path.join(d, name + '.vvp')
            top = os.path.splitext(os.path.basename(srcs[0]))[0]
            p = subprocess.run(['iverilog', '-g2012', '-s', top, '-o', vvp, *srcs], capture_output=True, text=True)
            if p.returncode != 0:
                raise RuntimeError('iverilog ' + name + ': ' + p.stdout + p.stderr)
            _build[name] = vvp
    return _build


def tearDownModule():
    if 'dir' in _build:
        shutil.rmtree(_build['dir'], ignore_errors=True)


def args(params, **over):
    """Plusargs from a parameter dict; a value None drops the plusarg, a string is passed as it is."""
    p = dict(params, **over)
    return ['+%s=%s' % (k, v) for k, v in p.items() if v is not None]


def run(bench, plusargs, *extra):
    b = build()
    p = subprocess.run(['vvp', '-n', b[bench], *plusargs, *extra], capture_output=True, text=True,
                       cwd=b['dir'])
    figs = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return p.returncode, figs, p.stdout + p.stderr


def tdec_expected_ps(prm, od):
    """t0 + tau ln(vsat / |V|) with V = A a od (the bench sits at the threshold), in ps."""
    v = prm['A'] * prm['a'] * od
    t = prm['t0'] if v >= prm['vsat'] else prm['t0'] + prm['tau'] * math.log(prm['vsat'] / v)
    return t * 1e3


def prbs7_ones(n):
    """Ones among the first n bits of the decide bench's PRBS7 (x^7 + x^6 + 1, seed 0x5a, bit 0)."""
    lfsr, ones = 0x5a, 0
    for _ in range(n):
        ones += lfsr & 1
        lfsr = ((lfsr << 1) & 0x7f) | (((lfsr >> 6) ^ (lfsr >> 5)) & 1)
    return ones


def q(x):
    """Upper tail of N(0, 1)."""
    return 0.5 * math.erfc(x / math.sqrt(2))


class Tools(unittest.TestCase):
    def test_icarus_present(self):
        self.assertIsNotNone(shutil.which('iverilog'), 'iverilog missing')
        self.assertIsNotNone(shutil.which('vvp'), 'vvp missing')


class DecisionTime(unittest.TestCase):
    # noise set on purpose: the bench must zero it, or the times move
    PRM = dict(a=0.8, A=5, vos=3e-3, tau=0.09, t0=0.3, vsat=0.4, vn=1e-3, step=0.7e-3, seed=3)

    def check(self, prm):
        rc, f, out = run('tdec', args(prm))
        self.assertEqual(rc, 0, out)
        self.assertEqual(len(f), 10, out)
        for tag, od_mv in OD_MV.items():
            want = tdec_expected_ps(prm, od_mv * 1e-3)
            for s in 'pn':
                self.assertAlmostEqual(f['tdec_ps_%s%s' % (s, tag)], want, delta=1.0, msg=out)
        return f

    def test_known_answer(self):
        f = self.check(self.PRM)
        # the regeneration term matters: a factor 2 on tau moves 0.1 mV by far more than 1 ps
        self.assertGreater(f['tdec_ps_p0p1'] - 300.0, 500.0)
        wrong = dict(self.PRM, tau=2 * self.PRM['tau'])
        self.assertGreater(abs(tdec_expected_ps(wrong, 1e-4) - f['tdec_ps_p0p1']), 100.0)

    def test_typical(self):
        self.check(TYPICAL)

    def test_saturated(self):
        # vsat below A a od from 1 mV up: those decide in t0 exactly
        f = self.check(dict(self.PRM, vsat=3e-3))
        for tag in ('1', '3', '10'):
            self.assertAlmostEqual(f['tdec_ps_p' + tag], 300.0, delta=1e-3)

    def test_metastable_fails(self):
        # t0 beyond the 2.5 ns low phase: no decision lands before the rise, the bench must fail
        rc, f, out = run('tdec', args(self.PRM, t0=2.6))
        self.assertNotEqual(rc, 0, out)
        self.assertFalse(f, out)


class Pins(unittest.TestCase):
    def test_pins(self):
        # tests/cases/model_pins_tb.sv: one cycle a check, each toggling OUT where it decides
        rc, f, out = run('pins', args(TYPICAL, vn=0))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(f['pin_tdec_ps'], tdec_expected_ps(TYPICAL, 1e-3), delta=1.0)
        self.assertEqual(f['pin_valid_minus_out_ps'], 0.0, out)
        self.assertEqual(f['pin_valid_fall_minus_rise_ps'], 0.0, out)
        want = dict(pin_out_held_high=1, pin_meta_out=1, pin_meta_valid=0, pin_n_meta=1, pin_cal_out=0,
                    pin_trim_up_out=1, pin_trim_down_out=0, pin_unknown_trim_out_x=1, pin_n_dec=6)
        for k, v in want.items():
            self.assertEqual(f[k], v, k + '\n' + out)


class Plusargs(unittest.TestCase):
    def bad(self, bench, plusargs):
        rc, f, out = run(bench, plusargs)
        self.assertNotEqual(rc, 0, out)
        self.assertFalse(f, out)

    def test_missing(self):
        for key in TYPICAL:
            self.bad('tdec', args(TYPICAL, **{key: None}))
        self.bad('prbs', args(TYPICAL))                        # no +vdd=
        self.bad('yield', args(TYPICAL))                       # no +sigma=

    def test_garbled(self):
        self.bad('tdec', args(TYPICAL, tau='abc'))
        self.bad('tdec', args(TYPICAL, vos='2e-3x'))
        self.bad('tdec', args(TYPICAL, seed='1.5'))
        self.bad('tdec', args(TYPICAL, vsat=''))
        self.bad('prbs', args(TYPICAL, vdd='abc'))
        self.bad('yield', args(TYPICAL, sigma='abc'))

    def test_out_of_range(self):
        for key, val in (('tau', -0.07), ('a', 0), ('vsat', 0), ('vn', -1e-3), ('step', 0)):
            self.bad('tdec', args(TYPICAL, **{key: val}))


class Prbs(unittest.TestCase):
    def test_clean(self):
        # no noise: pin offset 2.22 mV, the search ends on the last code below it, 32 + 2 = 34
        rc, f, out = run('prbs', args(TYPICAL, vn=0), '+vdd=1.08')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f, {'prbs_errors': 0, 'prbs_decisions': 10000, 'prbs_metastable': 0,
                             'trim_code': 34}, out)

    def test_offset_beyond_range(self):
        # +/-40 mV at the pins saturates the trim; the residual (15.2, -14.4 mV) swamps 5 mV, so every
        # one (then every zero) is decided wrong: the count names which bit each decision was held to
        ones = prbs7_ones(10000)
        for vos_pins, code, errors in ((40e-3, 63, ones), (-40e-3, 0, 10000 - ones)):
            rc, f, out = run('prbs', args(TYPICAL, vn=0, vos=0.9 * vos_pins), '+vdd=1.08')
            self.assertEqual(rc, 0, out)
            self.assertEqual(f['trim_code'], code, out)
            self.assertEqual(f['prbs_errors'], errors, out)
            self.assertEqual(f['prbs_metastable'], 0, out)

    def test_noise(self):
        # threshold 7.5 mV above zero after the search (32.3 - 24.8 mV at code 63), vn 2.5 mV: a one
        # (+5 mV) is right with Q(1), a zero is wrong with Q(5); factor 2 on vn gives 3484 or 4924
        ones = prbs7_ones(10000)
        want = ones * (1 - q(1.0)) + (10000 - ones) * q(5.0)
        rc, f, out = run('prbs', args(TYPICAL, vn=2.5e-3, vos=0.9 * 32.3e-3), '+vdd=1.08')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['trim_code'], 63, out)
        sd = math.sqrt(ones * q(1.0) * (1 - q(1.0)))
        self.assertLess(abs(f['prbs_errors'] - want), 5 * sd, out)

    def test_all_metastable(self):
        # t0 3 ns: every decision would land after the rise; OUT stays at its power-up 0
        rc, f, out = run('prbs', args(TYPICAL, t0=3.0), '+vdd=1.08')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['prbs_metastable'], 10000, out)
        self.assertEqual(f['prbs_errors'], prbs7_ones(10000), out)

    def test_typical(self):
        rc, f, out = run('prbs', args(TYPICAL), '+vdd=1.08')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['prbs_decisions'], 10000, out)
        self.assertEqual(f['prbs_errors'], 0, out)
        self.assertIn(f['trim_code'], (34, 35), out)           # 2.22 mV sits 0.18 mV under code 35


def listing(out):
    rows = []
    for line in out.splitlines():
        if line.startswith('# draw '):
            w = line.split()
            rows.append((float(w[4]) * 1e-3, int(w[6]), float(w[8]) * 1e-3))
    return rows


def sar_code(vos_pins, step):
    """Last code whose pin threshold step (code - 32) is below the offset, within 0..63."""
    return min(63, max(0, 32 + math.ceil(vos_pins / step) - 1))


class Yield(unittest.TestCase):
    def test_zero_sigma(self):
        rc, f, out = run('yield', args(TYPICAL, vn=0), '+sigma=0')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['draws'], 1000, out)
        self.assertEqual(f['yield_within_2mv_pct'], 100.0, out)
        self.assertLessEqual(f['residual_worst_mv'], 0.8 + 1e-9, out)

    def test_uniform_residual(self):
        # step 2.5 mV, no noise: the residual is uniform over one step, so 80 % fall within 2 mV;
        # twice the step gives 40 %, half gives 100 %
        rc, f, out = run('yield', args(TYPICAL, vn=0, step=2.5e-3), '+sigma=10e-3')
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(f['yield_within_2mv_pct'], 80.0, delta=5.0)
        self.assertGreater(f['residual_worst_mv'], 2.3, out)
        self.assertLessEqual(f['residual_worst_mv'], 2.5, out)

    def check_listing(self, prm, sigma, seed):
        rc, f, out = run('yield', args(prm, seed=seed), '+sigma=%g' % sigma, '+list')
        self.assertEqual(rc, 0, out)
        rows = listing(out)
        self.assertEqual(len(rows), 1000)
        for vos_pins, code, resid in rows:
            if prm['vn'] == 0:
                self.assertEqual(code, sar_code(vos_pins, prm['step']), (vos_pins, code))
            self.assertAlmostEqual(resid, abs(vos_pins - prm['step'] * (code - 32)), delta=2e-9)
        worst = max(r[2] for r in rows)
        share = 100.0 * sum(r[2] <= 2e-3 for r in rows) / len(rows)
        self.assertAlmostEqual(f['residual_worst_mv'], worst * 1e3, delta=1e-3)
        self.assertAlmostEqual(f['yield_within_2mv_pct'], share, delta=0.05)
        return rows, f

    def test_saturating_draws(self):
        # sigma 1 V: nearly every draw lands past an end code; within 2 mV only for
        # -27.6 mV < x < 26.8 mV, 54.4 mV / (sqrt(2 pi) 1 V) = 2.2 %
        rows, f = self.check_listing(dict(TYPICAL, vn=0), 1.0, 5)
        self.assertTrue(any(c == 0 for _, c, _ in rows) and any(c == 63 for _, c, _ in rows))
        self.assertLess(f['yield_within_2mv_pct'], 5.0)
        self.assertGreater(f['residual_worst_mv'], 1000.0)

    def test_worst_in_any_order(self):
        # the largest residual sits at a different place in each seed's order
        places = set()
        for seed in (1, 2, 7):
            rows, f = self.check_listing(TYPICAL, 7e-3, seed)
            resid = [r[2] for r in rows]
            places.add(resid.index(max(resid)))
        self.assertEqual(len(places), 3)

    def test_noise_free_codes(self):
        self.check_listing(dict(TYPICAL, vn=0), 12e-3, 4)

    def test_typical(self):
        rc, f, out = run('yield', args(TYPICAL), '+sigma=7e-3')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['draws'], 1000, out)
        self.assertGreater(f['yield_within_2mv_pct'], 99.0, out)


if __name__ == '__main__':
    unittest.main()
