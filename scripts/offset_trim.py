"""offset_trim: the command bench of the offset rows (one mismatch sample a run).

Runs, in $SIGNOFF_DIR, ngspice decks made of signoff's header ($SIGNOFF_HEADER: models, corner,
seed of the sample) and cells ($SIGNOFF_NETLIST) in front of benches/offset_trim.sp:
  1. the trim search (ars_cal in d_cosim) at the corner, then the bench's input searches:
     pass 0 mid CM, 1 CM 0.6 V, 2 CM VDD (trimmed), 3 trim forced to 32 (untrimmed); with
     ARS_OFFSET_FULL=1 (make offset-full, outside CI) also 4 trim 0 and 5 trim 63 (DAC range and
     step at the pins) and 6 after a second search with 2 mV left on the line during CAL (review R7);
  2. the code from 1 held at the other temperature end (-40 C <-> 105 C; 105 C from 27 C):
     pass 0 with that code, same seed (second review, case 1); with ARS_OFFSET_FULL=1 then pass 3
     (untrimmed at that end);
  3. the CAL switch's resistance at mid common mode from an operating point (review R7).
Prints, as "name = number": residual_mv, untrimmed_mv, cm_shift_mv, residual_held_mv,
held_temp_c, trim_code, cal_r_ohm, dac_corr_mv (what the code takes off: untrimmed minus
trimmed); with ARS_OFFSET_FULL=1 also dac_range_mv, dac_step_mv, residual_live_mv and the split of
the held residual: untrimmed_other_mv (untrimmed offset at the other end) and dac_corr_other_mv.
Below 1.05 V (the 1.0 V stretch rows, which judge the residual alone) only run 1's pass 0 is made
and residual_mv and trim_code are printed. Exits 1 when a simulation fails, a
figure is missing or garbled, or the search did not finish.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIG = re.compile(r'^([A-Za-z_][A-Za-z_0-9]*) = (\S+)\s*$')
PASSES = ('pass0_mv', 'pass1_mv', 'pass2_mv', 'pass3_mv')
PASSES_FULL = PASSES + ('pass4_mv', 'pass5_mv', 'pass6_mv')
# each pass's search window (mV, +/-): a result at its edge means the search ran out of range
# (or the comparator never answered), which is no measurement
WINDOW = {'pass0_mv': 16, 'pass1_mv': 16, 'pass2_mv': 16, 'pass3_mv': 64, 'pass4_mv': 64,
          'pass5_mv': 64, 'pass6_mv': 16}


class BenchError(Exception):
    pass


def figures(text, wanted):
    """The 'name = number' lines of an ngspice log, for the names wanted; each must be there once."""
    found = {}
    for line in text.splitlines():
        m = FIG.match(line.strip())
        if not m or m.group(1) not in wanted:
            continue
        name, val = m.groups()
        try:
            v = float(val)
        except ValueError:
            raise BenchError(f'{name}: not a number: {val!r}')
        if v != v or v in (float('inf'), float('-inf')):
            raise BenchError(f'{name}: not finite: {val!r}')
        if name in found:
            raise BenchError(f'{name}: printed twice')
        found[name] = v
    missing = [w for w in wanted if w not in found]
    if missing:
        raise BenchError(f'missing figures: {", ".join(missing)}')
    return found


def in_window(figs):
    for name, v in figs.items():
        if name in WINDOW and abs(v) >= 0.98 * WINDOW[name]:
            raise BenchError(f'{name} = {v} mV is at the edge of its +/-{WINDOW[name]} mV search')


def derive(main, held, cal):
    """The bench's figures from the three runs' raw figures (all in mV, ohm)."""
    if main['search_done'] != 1:
        raise BenchError('the trim search did not finish')
    in_window(main)
    in_window(held)
    trimmed = [main['pass0_mv'], main['pass1_mv'], main['pass2_mv']]
    out = {
        'residual_mv': abs(main['pass0_mv']),
        'untrimmed_mv': main['pass3_mv'],
        'cm_shift_mv': max(trimmed) - min(trimmed),
        'residual_held_mv': abs(held['pass0_mv']),
        'dac_corr_mv': main['pass3_mv'] - main['pass0_mv'],
        'trim_code': main['trim_code'],
        'cal_r_ohm': cal['cal_r_ohm'],
    }
    if 'pass3_mv' in held:
        out.update(untrimmed_other_mv=held['pass3_mv'], dac_corr_other_mv=held['pass3_mv'] - held['pass0_mv'])
    if 'pass4_mv' in main:
        span = main['pass4_mv'] - main['pass5_mv']   # code 0 minus code 63: a code step lowers the threshold
        out.update(dac_range_mv=span / 2, dac_step_mv=span / 63, residual_live_mv=abs(main['pass6_mv']))
    return out


def set_params(body, held, code, short, full=0):
    body, n = re.subn(r'(?m)^\.param held = 0 code = 32$', f'.param held = {held} code = {code}', body)
    body, m = re.subn(r'(?m)^\.param short = 0$', f'.param short = {short}', body)
    body, k = re.subn(r'(?m)^\.param full = 0$', f'.param full = {full}', body)
    if n != 1 or m != 1 or k != 1:
        raise BenchError('benches/offset_trim.sp lacks its held/code/short/full parameter lines')
    return body


def other_end(temp):
    return 105.0 if temp < 33.0 else -40.0


def deck(header, netlist, body, temp=None):
    head = open(header).read()
    if temp is not None:
        head, n = re.subn(r'(?m)^\.temp\s+\S+', f'.temp {temp:g}', head)
        if n != 1:
            raise BenchError('no single .temp line in the header')
    lines = body.replace('$ROOT', ROOT).splitlines()
    return '\n'.join([lines[0], head, f'.include {netlist}'] + lines[1:]) + '\n'


def run(workdir, name, text, wanted):
    path = os.path.join(workdir, name + '.sp')
    open(path, 'w').write(text)
    p = subprocess.run(['ngspice', '-b', path], cwd=workdir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    open(os.path.join(workdir, name + '.log'), 'w').write(log)
    if p.returncode != 0 or re.search(r'(?im)^\s*error', log):
        raise BenchError(f'{name}: ngspice failed (see {name}.log)')
    return figures(p.stdout, wanted)


CAL_DECK = """offset_trim: CAL switch resistance at mid common mode
.param vcm_mid = {(0.6 + vdd)/2}
VDD vdd 0 {vdd}
VA a 0 {vcm_mid}
VB b 0 {vcm_mid - 1m}
VC cal 0 {vdd}
VCB calb 0 0
XCAL vdd 0 a b cal calb ars_caltg
.control
op
let r = 1m/abs(i(va))
echo "cal_r_ohm = $&r"
.endc
.end
"""


def main():
    try:
        env = {k: os.environ[k] for k in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_TEMP')}
    except KeyError as e:
        print(f'offset_trim: {e.args[0]} is not set (run through signoff)')
        return 1
    work = env['SIGNOFF_DIR']
    body = open(os.path.join(ROOT, 'benches', 'offset_trim.sp')).read()
    short = float(os.environ.get('SIGNOFF_VDD', '0')) < 1.05
    try:
        if short:
            sbody = set_params(body, 0, 32, 1)
            f = run(work, 'trim', deck(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'], sbody),
                    ('pass0_mv', 'trim_code', 'search_done'))
            if f['search_done'] != 1:
                raise BenchError('the trim search did not finish')
            in_window(f)
            print(f"residual_mv = {abs(f['pass0_mv']):.6g}")
            print(f"trim_code = {f['trim_code']:.6g}")
            return 0
        full = os.environ.get('ARS_OFFSET_FULL', '0') == '1'
        main_f = run(work, 'trim', deck(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'],
                                        set_params(body, 0, 32, 0, int(full))),
                     (PASSES_FULL if full else PASSES) + ('trim_code', 'search_done'))
        code = int(round(main_f['trim_code']))
        t_held = other_end(float(env['SIGNOFF_TEMP']))
        held_body = set_params(body, 1, code, 1, int(full))
        held_f = run(work, 'held', deck(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'], held_body, t_held),
                     ('pass0_mv', 'pass3_mv') if full else ('pass0_mv',))
        cal_f = run(work, 'calsw', deck(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'], CAL_DECK),
                    ('cal_r_ohm',))
        out = derive(main_f, held_f, cal_f)
    except (BenchError, OSError, ValueError) as e:
        print(f'offset_trim: {e}')
        return 1
    out['held_temp_c'] = t_held
    for k, v in out.items():
        print(f'{k} = {v:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
