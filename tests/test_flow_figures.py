"""Tests of flow/flow_figures.py against typed-out flow reports in tests/cases/flow_*."""
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'flow', 'flow_figures.py')


def case(name):
    return os.path.join(ROOT, 'tests', 'cases', name)


def run(drc='flow_drc_clean.rpt', route='flow_route_clean.log', ant='flow_antennas_clean.log',
        final='flow_report.log', corners=(('slow', 'flow_sta_slow.rpt'), ('fast', 'flow_sta_fast.rpt'))):
    args = [case(drc), case(route), case(ant), case(final)]
    args += [f'{name}={case(path)}' for name, path in corners]
    p = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, _, v = line.partition(' = ')
        figs[k] = float(v)
    return p.returncode, figs, p.stdout + p.stderr


class FlowFigures(unittest.TestCase):
    def test_known_answer(self):
        rc, f, out = run()
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['violations'], 0)
        self.assertEqual(f['setup_slack_slow_ns'], 0.2975)
        self.assertEqual(f['hold_slack_slow_ns'], 0.2448)
        self.assertEqual(f['setup_slack_fast_ns'], 0.5969)
        self.assertEqual(f['hold_slack_fast_ns'], 0.0745)
        self.assertEqual(f['cells'], 121)          # 1093 less 972 fillers
        self.assertEqual(f['area_um2'], 1905.0)

    def test_worst_in_both_orders(self):
        # setup is worst at slow, hold at fast: each pick comes first in one order, last in the other
        for corners in ((('slow', 'flow_sta_slow.rpt'), ('fast', 'flow_sta_fast.rpt')),
                        (('fast', 'flow_sta_fast.rpt'), ('slow', 'flow_sta_slow.rpt'))):
            rc, f, out = run(corners=corners)
            self.assertEqual(rc, 0, out)
            self.assertEqual(f['setup_slack_ns'], 0.2975)
            self.assertEqual(f['hold_slack_ns'], 0.0745)

    def test_negative_slack_keeps_its_sign(self):
        rc, f, out = run(corners=(('slow', 'flow_sta_slow.rpt'), ('fast', 'flow_sta_violated.rpt')))
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['setup_slack_ns'], -0.1234)
        self.assertEqual(f['hold_slack_ns'], 0.05)

    def test_dummy_loads_need_no_parasitics(self):
        # three clock-tree dummy loads drive no net: unannotated, and no reason to fail
        rc, f, out = run(corners=(('slow', 'flow_sta_dummyload.rpt'), ('fast', 'flow_sta_fast.rpt')))
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['setup_slack_ns'], 0.2508)
        self.assertEqual(f['hold_slack_ns'], 0.0745)

    def test_violations_add_up(self):
        # two DRC markers, the router's last count 2, the antenna check after the last route 1 net
        rc, f, out = run(drc='flow_drc_two.rpt', route='flow_route_two.log')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['drc_violations'], 2)
        self.assertEqual(f['antenna_violations'], 1)
        self.assertEqual(f['violations'], 3)

    def test_router_count_stands_beside_an_empty_report(self):
        rc, f, out = run(route='flow_route_two.log')
        self.assertEqual(rc, 0, out)
        self.assertEqual(f['drc_violations'], 2)

    def test_missing_inputs_fail(self):
        for kw in ({'drc': 'flow_none.rpt'}, {'route': 'flow_none.log'}, {'ant': 'flow_none.log'},
                   {'final': 'flow_none.log'},
                   {'corners': (('slow', 'flow_sta_slow.rpt'), ('fast', 'flow_none.rpt'))}):
            rc, f, out = run(**kw)
            self.assertEqual(rc, 1, (kw, out))
            self.assertNotIn('violations', f, kw)

    def test_garbled_or_cut_inputs_fail(self):
        bad = [{'drc': 'flow_drc_garbled.rpt'},
               {'route': 'flow_route_cut.log'},          # cut before the antenna check
               {'route': 'flow_report.log'},             # no router count at all
               {'final': 'flow_report_cut.log'}]
        for name in ('cut', 'garbled', 'untimed', 'unannotated', 'partial', 'miscount', 'unconstrained'):
            bad.append({'corners': (('slow', 'flow_sta_slow.rpt'), ('fast', f'flow_sta_{name}.rpt'))})
        for kw in bad:
            rc, f, out = run(**kw)
            self.assertEqual(rc, 1, (kw, out))
            self.assertEqual(f, {}, kw)

    def test_no_corner_fails(self):
        rc, f, out = run(corners=())
        self.assertNotEqual(rc, 0, out)
        self.assertEqual(f, {})


if __name__ == '__main__':
    unittest.main()
