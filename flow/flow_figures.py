"""flow_figures: violation, slack and size figures of the ars_cal flow, from its reports and logs.

usage: flow_figures.py DRC_RPT ROUTE_LOG ANTENNA_RPT FINAL_LOG CORNER=STA_RPT [CORNER=STA_RPT ...]
  DRC_RPT      detailed router's DRC report of the last iteration (5_route_drc.rpt; empty when clean)
  ROUTE_LOG    detailed routing log (5_2_route.log): last violation count, then check_antennas
  ANTENNA_RPT  check_antennas report of the routed design (drt_antennas.log; must exist, its count
               is the last ANT-0002 line of ROUTE_LOG)
  FINAL_LOG    final report log (6_report.log): cell usage table and design area
  STA_RPT      OpenSTA log of one library loaded alone (run_flow.sh writes it)
Prints "name = number" lines; exits 1 when a file, a section or a number is missing or unreadable.
"""
import math
import os
import re
import sys

NUM = r'(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)'


class Unreadable(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise Unreadable(f'missing: {path}')
    with open(path, errors='replace') as f:
        return f.read()


def last_int(pattern, text, what):
    hits = re.findall(pattern, text, re.M)
    if not hits:
        raise Unreadable(f'no {what}')
    return int(hits[-1])


def drc_violations(drc_rpt, route_log):
    """Markers in the last DRC report, and the router's own last count; the larger."""
    rpt = read(drc_rpt)
    log = read(route_log)
    markers = len(re.findall(r'^violation type:', rpt, re.M))
    if rpt.strip() and markers == 0:
        raise Unreadable(f'no "violation type:" entry in a non-empty {drc_rpt}')
    counted = last_int(r'\[INFO DRT-0199\]\s+Number of violations = (\d+)\.', log,
                       f'final violation count (DRT-0199) in {route_log}')
    return max(markers, counted)


def antenna_violations(antenna_rpt, route_log):
    """Nets that break the antenna rule at the check after detailed routing (its last ANT-0002)."""
    read(antenna_rpt)
    log = read(route_log)
    # check_antennas runs after detailed routing; the router's own DRT-0199 lines come before it
    tail = log[log.rfind('DRT-0199'):] if 'DRT-0199' in log else ''
    return last_int(r'\[INFO ANT-0002\] Found (\d+) net violations\.', tail,
                    f'antenna check after detailed routing (ANT-0002) in {route_log}')


def size(final_log):
    """Cells other than fillers, and design area without them."""
    text = read(final_log)
    m = re.search(r'^Cell type report:.*?\n(.*?)^\s*Total\s+(\d+)\s+' + NUM, text, re.M | re.S)
    if not m:
        raise Unreadable(f'no cell type report with a total in {final_log}')
    fill = re.search(r'^\s*Fill cell\s+(\d+)\s', m.group(1), re.M)
    cells = int(m.group(2)) - (int(fill.group(1)) if fill else 0)
    areas = re.findall(r'^Design area ' + NUM + r' um\^2', text, re.M)
    if not areas:
        raise Unreadable(f'no design area in {final_log}')
    return cells, float(areas[-1])


def slack(sta_rpt):
    """Worst setup (max) and hold (min) slack of one corner, in ns, with its parasitics all read."""
    text = read(sta_rpt)
    bare = set(re.findall(r'^unconnected_output (\S+)\s*$', text, re.M))
    for kind in ('unannotated', 'partially unannotated'):
        m = re.search(r'^Found (\d+) ' + kind + r' drivers\.\n((?:[ \t]+\S+\n)*)', text, re.M)
        if not m:
            raise Unreadable(f'no parasitic annotation count ({kind}) in {sta_rpt}')
        pins = m.group(2).split()
        if len(pins) != int(m.group(1)):
            raise Unreadable(f'{m.group(1)} {kind} drivers counted, {len(pins)} listed in {sta_rpt}')
        wired = [p for p in pins if p not in bare]
        if wired:
            raise Unreadable(f'{kind} drivers on nets in {sta_rpt} ({" ".join(wired)}): '
                             'the SPEF does not cover the netlist')
    trouble = re.findall(r'^(?:Error.*|Warning: There (?:is|are) .*)$', text, re.M)
    if trouble:
        raise Unreadable(f'{sta_rpt}: ' + '; '.join(trouble))
    out = []
    for name in ('setup_slack', 'hold_slack'):
        hits = re.findall(r'^' + name + r' (\S+)\s*$', text, re.M)
        if len(hits) != 1:
            raise Unreadable(f'{len(hits)} "{name}" lines in {sta_rpt}')
        try:
            v = float(hits[0])
        except ValueError:
            raise Unreadable(f'{name} "{hits[0]}" is not a number in {sta_rpt}')
        # OpenSTA prints its infinity (about 1e39) when no path is timed
        if not math.isfinite(v) or abs(v) > 1e3:
            raise Unreadable(f'{name} {hits[0]} in {sta_rpt}: no timed path')
        out.append(v)
    return tuple(out)


def main(argv):
    if len(argv) < 6:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    drc_rpt, route_log, antenna_rpt, final_log = argv[1:5]
    corners = []
    for arg in argv[5:]:
        name, sep, path = arg.partition('=')
        if not sep or not name or not path:
            print(f'flow_figures: "{arg}" is not CORNER=STA_RPT', file=sys.stderr)
            return 2
        corners.append((name, path))
    try:
        drc = drc_violations(drc_rpt, route_log)
        ant = antenna_violations(antenna_rpt, route_log)
        cells, area = size(final_log)
        per = [(name, *slack(path)) for name, path in corners]
    except Unreadable as e:
        print(f'flow_figures: {e}', file=sys.stderr)
        return 1
    print(f'drc_violations = {drc}')
    print(f'antenna_violations = {ant}')
    print(f'violations = {drc + ant}')
    for name, setup, hold in per:
        print(f'setup_slack_{name}_ns = {setup:.4f}')
        print(f'hold_slack_{name}_ns = {hold:.4f}')
    print(f'setup_slack_ns = {min(s for _, s, _ in per):.4f}')
    print(f'hold_slack_ns = {min(h for _, _, h in per):.4f}')
    print(f'cells = {cells}')
    print(f'area_um2 = {area:.1f}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
