"""The drawing test of scripts/plots.py: needs matplotlib, so `make plots` runs it in its venv
(it is no test_*.py, which `make unit` would discover in a Python without matplotlib)."""
import os
import unittest

from test_plots import Scratch, png_size, run, write_booster_raw


class Drawn(Scratch):
    def test_plots_drawn(self):
        d = os.path.join(self.spec, 'blk_booster', 'tt_sample_1')
        os.makedirs(d)
        write_booster_raw(os.path.join(d, 'blk_booster.raw'))
        out = os.path.join(self.tmp, 'doc')
        p = run(self.spec, '--out', out, '--draws', '6')
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        self.assertIn('residual_worst_mv = 6.7626', p.stdout)
        for name in ('plot_tdec.png', 'plot_offset_hist.png', 'plot_booster.png'):
            path = os.path.join(out, name)
            self.assertEqual(png_size(path), (640, 400), name)
            self.assertLess(os.path.getsize(path), 60000, name)




if __name__ == '__main__':
    unittest.main()
