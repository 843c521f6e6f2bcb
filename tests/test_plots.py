"""Tests of the datasheet plot script (scripts/plots.py): its readers of the model bench's logs,
the yield draws and blk_booster's raw file, and that a missing or garbled input exits 1 before
anything is drawn. The drawing itself needs matplotlib, which the machine's Pythons lack: its test
is tests/plots_drawn_check.py, which `make plots` runs in its venv."""
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, 'scripts'))
import plots  # noqa: E402

CASE = os.path.join(HERE, 'cases', 'plots_spec')
TT_LOG = os.path.join(CASE, 'model', 'tt', 'command.log')
DRAWS = os.path.join(CASE, 'model', 'tt', 'yield_draws.txt')


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, 'scripts', 'plots.py')] + list(args),
                          capture_output=True, text=True)


def png_size(path):
    with open(path, 'rb') as f:
        head = f.read(24)
    return struct.unpack('>II', head[16:24])


class Scratch(unittest.TestCase):
    """A copy of the case folder to garble."""
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.spec = os.path.join(self.tmp, 'spec')
        shutil.copytree(CASE, self.spec)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def edit(self, rel, old, new):
        p = os.path.join(self.spec, rel)
        with open(p) as f:
            text = f.read()
        self.assertIn(old, text)
        with open(p, 'w') as f:
            f.write(text.replace(old, new))


class Figures(Scratch):
    def test_known_answer(self):
        f = plots.read_figures(TT_LOG)
        self.assertEqual(f['core_tdec_ps_p0p1'], 616.7)
        self.assertEqual(f['model_tdec_ps_p10'], 456.194)

    def test_garbled_value_fails(self):
        self.edit('model/tt/command.log', 'core_tdec_ps_p1 = 534.1', 'core_tdec_ps_p1 = 53x4.1')
        with self.assertRaises(plots.PlotError):
            plots.read_figures(os.path.join(self.spec, 'model/tt/command.log'))

    def test_line_that_is_no_figure_fails(self):
        self.edit('model/tt/command.log', 'core_tdec_ps_p1 = 534.1', 'model: ngspice exit 1')
        with self.assertRaises(plots.PlotError):
            plots.read_figures(os.path.join(self.spec, 'model/tt/command.log'))

    def test_name_twice_fails(self):
        self.edit('model/tt/command.log', 'core_tdec_ps_p1 = 534.1', 'core_tdec_ps_p1 = 534.1\ncore_tdec_ps_p1 = 534.1')
        with self.assertRaises(plots.PlotError):
            plots.read_figures(os.path.join(self.spec, 'model/tt/command.log'))

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_figures(os.path.join(self.spec, 'model/ss/command.log'))


class Tdec(Scratch):
    def test_known_answer_and_order(self):
        s = plots.tdec_series(CASE)
        self.assertEqual([c for c, _, _ in s], ['tt', 'tt_vdd_1.0'])
        corner, core, model = s[0]
        # 0.1 mV first, 10 mV last: a decision slows as the overdrive falls
        self.assertEqual(core, [616.7, 578.4, 534.1, 492.6, 447.0])
        self.assertEqual(model, [641.71, 597.454, 548.952, 504.695, 456.194])
        self.assertEqual(s[1][1][0], 1014.4)

    def test_worst_error_either_order(self):
        core = [500.0, 1000.0]
        self.assertAlmostEqual(plots.worst_error_pct([550.0, 1020.0], core), 10.0)
        self.assertAlmostEqual(plots.worst_error_pct([510.0, 1100.0], core), 10.0)
        self.assertAlmostEqual(plots.worst_error_pct([1000.0, 1000.0], core), 100.0)
        with self.assertRaises(plots.PlotError):
            plots.worst_error_pct([500.0], core)

    def test_core_and_model_swapped_fail(self):
        # the log's tdec_err_pct is |model - core| / core: read the other way round it disagrees
        log = 'model/tt/command.log'
        for o, c, m in (('p0p1', '616.7', '641.71'), ('p0p3', '578.4', '597.454'), ('p1', '534.1', '548.952'),
                        ('p3', '492.6', '504.695'), ('p10', '447', '456.194')):
            self.edit(log, f'model_tdec_ps_{o} = {m}', f'model_tdec_ps_{o} = X')
            self.edit(log, f'core_tdec_ps_{o} = {c}', f'core_tdec_ps_{o} = {m}')
            self.edit(log, f'model_tdec_ps_{o} = X', f'model_tdec_ps_{o} = {c}')
        with self.assertRaises(plots.PlotError):
            plots.tdec_series(self.spec)

    def test_missing_figure_fails(self):
        self.edit('model/tt_vdd_1.0/command.log', 'core_tdec_ps_p3 = 769.3\n', '')
        with self.assertRaises(plots.PlotError):
            plots.tdec_series(self.spec)

    def test_corner_without_log_fails(self):
        os.makedirs(os.path.join(self.spec, 'model', 'ss'))
        with self.assertRaises(plots.PlotError):
            plots.tdec_series(self.spec)

    def test_no_model_folder_fails(self):
        shutil.rmtree(os.path.join(self.spec, 'model'))
        with self.assertRaises(plots.PlotError):
            plots.tdec_series(self.spec)


class Draws(Scratch):
    def test_known_answer(self):
        res = plots.read_draws(DRAWS, 6)
        self.assertEqual(res[4], 6.762554)
        worst, within = plots.yield_summary(res)
        self.assertEqual(worst, 6.762554)
        self.assertAlmostEqual(within, 400.0 / 6)

    def test_worst_either_order(self):
        self.assertEqual(plots.yield_summary([0.5, 3.0, 1.0]), (3.0, 200.0 / 3))
        self.assertEqual(plots.yield_summary([3.0, 1.0, 0.5]), (3.0, 200.0 / 3))
        self.assertEqual(plots.yield_summary([2.0, 2.5])[1], 50.0)      # 2 mV itself is within

    def test_checked_against_the_log(self):
        res, worst, within, sigma = plots.hist_data(CASE, 6)
        self.assertEqual(len(res), 6)
        self.assertEqual(sigma, 6.32)

    def test_log_that_disagrees_fails(self):
        self.edit('model/tt/command.log', 'residual_worst_mv = 6.76255', 'residual_worst_mv = 4.07686')
        with self.assertRaises(plots.PlotError):
            plots.hist_data(self.spec, 6)

    def test_record_cut_short_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_draws(DRAWS, 7)

    def test_garbled_lines_fail(self):
        p = os.path.join(self.spec, 'model/tt/yield_draws.txt')
        for old, new in (('residual_mv 0.283376', 'residual_mv 0.28x376'),       # value
                         ('# draw 2 ', '# draw 3 '),                            # order
                         ('code 38', 'code 64'),                                # no such code
                         ('residual_mv 0.165615', 'residual_mv -0.165615'),     # sign
                         ('# draw 1 vos_mv', 'draw 1 vos_mv')):                 # format
            shutil.copy(DRAWS, p)
            self.edit('model/tt/yield_draws.txt', old, new)
            with self.assertRaises(plots.PlotError, msg=new):
                plots.read_draws(p, 6)


class Command(Scratch):
    def test_missing_spec_folder_exits_1(self):
        p = run(os.path.join(self.tmp, 'none'), '--out', self.tmp)
        self.assertEqual(p.returncode, 1, p.stdout + p.stderr)

    def test_missing_booster_raw_exits_1(self):
        p = run(self.spec, '--out', self.tmp, '--plots', 'booster')
        self.assertEqual(p.returncode, 1, p.stdout + p.stderr)
        self.assertIn('blk_booster.raw', p.stdout)

    def test_garbled_booster_raw_exits_1(self):
        d = os.path.join(self.spec, 'blk_booster', 'tt_sample_1')
        os.makedirs(d)
        shutil.copy(os.path.join(HERE, 'cases', 'stress_cut_short.rawtxt'), os.path.join(d, 'blk_booster.raw'))
        p = run(self.spec, '--out', self.tmp, '--plots', 'booster')
        self.assertEqual(p.returncode, 1, p.stdout + p.stderr)

    def test_missing_draws_exit_1_and_draw_nothing(self):
        os.remove(os.path.join(self.spec, 'model/tt/yield_draws.txt'))
        p = run(self.spec, '--out', self.tmp, '--plots', 'tdec,hist', '--draws', '6')
        self.assertEqual(p.returncode, 1, p.stdout + p.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.tmp, 'plot_tdec.png')))

    def test_unknown_plot_exits_1(self):
        p = run(self.spec, '--out', self.tmp, '--plots', 'tdec,eye')
        self.assertEqual(p.returncode, 1, p.stdout + p.stderr)



def write_booster_raw(path):
    """An ascii raw file of blk_booster's three vectors: 200 MHz TRK, a 1.35 V swing while it is high."""
    n, dt, vdd = 1811, 20e-12, 1.2
    lines = ['Title: * run at tt, 1.2 v, 27 c', 'Date: test', 'Plotname: Transient Analysis',
             'Flags: real', 'No. Variables: 4', f'No. Points: {n}', 'Variables:',
             '\t0\ttime\ttime', '\t1\tv(trk)\tvoltage', '\t2\tv(trkb)\tvoltage', '\t3\tv(vddb)\tvoltage',
             'Values:']
    for k in range(n):
        t = k * dt
        trk = vdd if t > 6e-9 and (t - 6e-9) % 5e-9 < 2.5e-9 else 0.0
        trkb = vdd - 1.35 if trk else vdd
        lines += [f' {k}\t{t:.9e}', f'\t{trk}', f'\t{trkb}', f'\t{vdd}']
    with open(path, 'w') as f:
        f.write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    unittest.main()
