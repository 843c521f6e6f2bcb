"""stress_scan: the largest voltage between any two terminals of any sg13_lv device.

Reads the expanded netlist that ngspice's `listing e` wrote and the transient raw file, and
prints, as figures, max_terminal_v (largest |V(a) - V(b)| over all terminal pairs d g s b of
every sg13_lv device and every time point) and the junctions' forward bias: pplus_over_nwell_v
(largest rise of a pMOS p+ source or drain over its n-well), nplus_below_sub_v (largest fall of an
nMOS n+ source or drain below its p-substrate or p-well) and well_fwd_v, the larger of the two.
The worst devices are printed as comments. With T_FROM (seconds), well_fwd_v is taken from T_FROM on
(after power-up) and well_fwd_all_v over the whole run. A device whose node is missing from the
raw file, an empty device list, no time point after T_FROM or an unreadable file ends with exit
status 1: nothing is read as zero.

Usage: stress_scan.py LISTING RAW [T_FROM]
"""
import re
import sys
import itertools
import numpy as np
from rawread import read_raw, RawError

DEV = re.compile(r'^\s*\d+\s*:\s*(n\S*\.n(sg13_lv_(?:n|p)mos))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s', re.I)


def devices(listing):
    try:
        text = open(listing, encoding='latin-1').read().splitlines()
    except OSError as e:
        raise RawError(f'cannot read {listing}: {e}')
    out = []
    for line in text:
        m = DEV.match(line)
        if m:
            out.append((m.group(1).lower(), m.group(2).lower(),
                        [n.lower() for n in m.groups()[2:6]]))
    if not out:
        raise RawError(f'{listing}: no sg13_lv device found')
    return out


def wave(sig, node):
    if node == 'time' and 'time' in sig:
        return sig['time']
    if node in ('0', 'gnd'):
        return None
    for key in (node, f'v({node})'):
        if key in sig:
            return sig[key]
    raise RawError(f'node {node} is not in the raw file')


def scan(listing, raw, t_from=None):
    sig = read_raw(raw)
    zero = np.zeros_like(next(iter(sig.values())))
    late = np.ones_like(zero, dtype=bool)
    if t_from is not None:
        late = wave(sig, 'time') >= t_from
        if not late.any():
            raise RawError(f'no time point after {t_from:g} s')
    per_dev = []               # (largest |V(a) - V(b)|, device, pair) of each device
    fwd = {'p': (-9.0, ''), 'n': (-9.0, '')}    # worst late forward bias and device, by kind
    fwd_all = -9.0
    for name, kind, nodes in devices(listing):
        v = {}
        for tag, node in zip('dgsb', nodes):
            w = wave(sig, node)
            v[tag] = zero if w is None else w
        per_dev.append(max((float(np.max(np.abs(v[a] - v[b]))), name, a + b)
                           for a, b in itertools.combinations('dgsb', 2)))
        sign = 1.0 if kind.endswith('pmos') else -1.0
        fb = np.maximum(sign * (v['d'] - v['b']), sign * (v['s'] - v['b']))
        fwd_all = max(fwd_all, float(np.max(fb)))
        f = float(np.max(fb[late]))
        k = 'p' if kind.endswith('pmos') else 'n'
        if f > fwd[k][0]:
            fwd[k] = (f, name)
    top = sorted(per_dev, reverse=True)[:5]
    return top, fwd, fwd_all


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__)
        return 2
    try:
        t_from = float(argv[3]) if len(argv) == 4 else None
        top, fwd, vfa = scan(argv[1], argv[2], t_from)
        vmax, dev, pair = top[0]
        vf, fdev = max(fwd.values())
    except ValueError:
        print(f'stress_scan: T_FROM is not a number: {argv[3]!r}')
        return 1
    except RawError as e:
        print(f'stress_scan: {e}')
        return 1
    print(f'max_terminal_v = {vmax:.4f}')
    print(f'pplus_over_nwell_v = {fwd["p"][0]:.4f}')
    print(f'nplus_below_sub_v = {fwd["n"][0]:.4f}')
    print(f'well_fwd_v = {vf:.4f}')
    print(f'well_fwd_all_v = {vfa:.4f}')
    print(f'# worst terminal pair: {dev} {pair}; worst p+ over n-well: {fwd["p"][1]}; '
          f'worst n+ below substrate: {fwd["n"][1]}')
    for m, name, pair in top:
        print(f'# {m:.4f} V {name} {pair}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
