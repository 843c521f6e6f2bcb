"""powerup: the command bench of the power-up row (one corner a run).

Runs benches/powerup.sp twice in $SIGNOFF_DIR behind signoff's header and cells, as offset_trim
does: with VDD, VSHIFT and IBIAS ramped from 0 V (ramp = 1), and from a settled operating point
(ramp = 0). Prints, as "name = number": powerup_wrong (wrong decisions at +/-5 mV after the
calibration that followed the ramp), trim_code_ramp, trim_code_settled, and code_steps, the
distance between the two codes in DAC steps. Exits 1 when a simulation fails, a figure is missing
or garbled, a search did not finish, or fewer decisions were judged than the deck schedules.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from offset_trim import BenchError, deck, run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WANT = ('search_done', 'trim_code', 'judged', 'wrong_decisions')
JUDGED = 15


def set_ramp(body, ramp):
    body, n = re.subn(r'(?m)^\.param ramp = 1$', f'.param ramp = {ramp}', body)
    if n != 1:
        raise BenchError('benches/powerup.sp lacks its ramp parameter line')
    return body


def derive(ramped, settled):
    """The row's figures from the two runs' raw figures."""
    for name, f in (('ramped', ramped), ('settled', settled)):
        if f['search_done'] != 1:
            raise BenchError(f'{name} run: the trim search did not finish')
        if f['judged'] != JUDGED:
            raise BenchError(f'{name} run: {f["judged"]:g} decisions judged, not {JUDGED}')
    return {
        'powerup_wrong': ramped['wrong_decisions'],
        'settled_wrong': settled['wrong_decisions'],
        'trim_code_ramp': ramped['trim_code'],
        'trim_code_settled': settled['trim_code'],
        'code_steps': abs(ramped['trim_code'] - settled['trim_code']),
    }


def main():
    try:
        env = {k: os.environ[k] for k in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR')}
    except KeyError as e:
        print(f'powerup: {e.args[0]} is not set (run through signoff)')
        return 1
    body = open(os.path.join(ROOT, 'benches', 'powerup.sp')).read()
    try:
        f = {}
        for name, ramp in (('ramped', 1), ('settled', 0)):
            f[name] = run(env['SIGNOFF_DIR'], name,
                          deck(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'], set_ramp(body, ramp)), WANT)
        out = derive(f['ramped'], f['settled'])
    except (BenchError, OSError, ValueError) as e:
        print(f'powerup: {e}')
        return 1
    for k, v in out.items():
        print(f'{k} = {v:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
