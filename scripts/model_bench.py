"""model: the command bench of the model rows (one corner a run).

Takes the parameters of ars_model (model/ars_model.sv) from block simulations at this corner,
compares its decision time against overdrive with the core's, and runs its two long records.
Each ngspice deck is signoff's header ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST: a drawn leaf
is its extracted netlist) in front of a bench deck, run in $SIGNOFF_DIR:
  a        benches/model_shift.sp   a_track (shifter pair, gate over pin differential, 200 MS/s)
  A, vos   benches/model_preamp.sp  gain_a, vos_g_mv (null at code 32), step_g_mv (one code)
  tau, t0  benches/model_latch.sp   tdec at 0.1 .. 10 mV into the latch, fitted by least squares
                                    to tdec = t0 + tau ln(VSAT / V), VSAT = 0.1 V, over the
                                    decisions of the right sign (at least three; the latch
                                    remembers its last decision, which can win at 0.1 mV)
  vn       benches/noise.sp         vn_mv_rms (the .noise estimate)
  core     benches/model_core.sp    the macro's decision time, LCLK fall to the latch's VALID,
                                    0.1 .. 10 mV above its own threshold of a 0 -> 1 decision,
                                    each after a 0 (never used to fit)
The model runs in Icarus (build/model/*.vvp): ars_tdec_tb at the same overdrives (noise off),
ars_prbs_tb (10,000 PRBS decisions at +/-5 mV through ars_cal, noise on) and ars_yield_tb
(1,000 draws of the untrimmed offset, calibrated by ars_cal, noise on; each draw's line goes to
yield_draws.txt in $SIGNOFF_DIR, for the datasheet's histogram).
Prints, as "name = number", each figure with the source in its name: blk_* from block benches
(schematic or extracted, as the cells list says), core_* from the macro's transistors, model_*
from the model; tdec_err_pct, the largest |model - core| / core over the five decisions; the
records' prbs_errors, prbs_metastable, yield_within_2mv_pct and residual_worst_mv. Exits 1 when
a simulation fails or a parameter or figure is missing, garbled or out of range.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from offset_trim import BenchError, deck, figures, run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VSAT = 0.1                      # V: the latch input that the fitted t0 refers to
ODS = ('0p1', '0p3', '1', '3', '10')
OD_MV = (0.1, 0.3, 1.0, 3.0, 10.0)
DECISIONS = ['p' + o for o in ODS]      # the core's rising decisions; the model is symmetric
# untrimmed offset at the pins, rms of the mismatch samples (mean included): offset_trim's
# untrimmed_mv at 1.08 V in the CI run of 31286b1, ten samples at tt, nine at ss (its sample 7
# gave no value); the corners offset_trim does not run take the larger, tt's
SIGMA_MV = {'tt': 6.32, 'ss': 4.06}
SEED = 20261225


def fit_latch(vin_mv, tdec_ps):
    """tau and t0 (ps) of tdec = t0 + tau ln(VSAT / V) by least squares over the points."""
    if len(vin_mv) != len(tdec_ps) or len(vin_mv) < 3:
        raise BenchError('latch fit: fewer than three points')
    x = [math.log(VSAT / (v * 1e-3)) for v in vin_mv]
    n = len(x)
    mx, my = sum(x) / n, sum(tdec_ps) / n
    sxx = sum((xi - mx) ** 2 for xi in x)
    tau = sum((xi - mx) * (yi - my) for xi, yi in zip(x, tdec_ps)) / sxx
    t0 = my - tau * mx
    if not (tau > 0 and t0 >= 0):
        raise BenchError(f'latch fit out of range: tau {tau:.4g} ps, t0 {t0:.4g} ps')
    return tau, t0


def worst_error(model_ps, core_ps):
    """Largest |model - core| / core in %, over the decisions both have."""
    if set(model_ps) != set(core_ps) or not core_ps:
        raise BenchError('model and core decision lists differ')
    for k, c in core_ps.items():
        if not c > 0:
            raise BenchError(f'core decision {k}: {c} ps is no decision time')
    return max(abs(model_ps[k] - core_ps[k]) / core_ps[k] * 100.0 for k in core_ps)


def vvp(image, args, wanted, keep=None):
    """Run an Icarus image with plusargs; its 'name = number' lines for the names wanted. keep: a
    file for the run's '# ' lines (the yield record's draws with +list)."""
    p = subprocess.run(['vvp', '-n', image] + args, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f'{os.path.basename(image)}: vvp exit {p.returncode}: {(p.stdout + p.stderr)[-400:]}')
    if keep:
        open(keep, 'w').write(''.join(l + '\n' for l in p.stdout.splitlines() if l.startswith('# ')))
    return figures(p.stdout, wanted)


def sources(netlist):
    """'extracted' or 'schematic' for each cell of the cells file (signoff marks extracted ones)."""
    out = {}
    for m in re.finditer(r'(?m)^\* (\S+)(, extracted by Magic)?$', open(netlist).read()):
        out[m.group(1)] = 'extracted' if m.group(2) else 'schematic'
    return out


def main():
    try:
        env = {k: os.environ[k] for k in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR',
                                          'SIGNOFF_CORNER', 'SIGNOFF_VDD')}
    except KeyError as e:
        print(f'model: {e.args[0]} is not set (run through signoff)')
        return 1
    work, head, net = env['SIGNOFF_DIR'], env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST']
    corner = env['SIGNOFF_CORNER'].split('_')[0]
    sigma_mv = SIGMA_MV.get(corner, SIGMA_MV['tt'])

    def bench(name, wanted):
        body = open(os.path.join(ROOT, 'benches', name + '.sp')).read()
        return run(work, name, deck(head, net, body), wanted)

    try:
        src = sources(net)
        for cell in ('ars_shiftpair', 'ars_preamp', 'ars_latch'):
            if cell not in src:
                raise BenchError(f'{cell} is not in the cells file')
        sh = bench('model_shift', ('a_track', 'a_settled'))
        pre = bench('model_preamp', ('gain_a', 'vos_g_mv', 'step_g_mv'))
        lat = bench('model_latch', tuple(f'{n}_{k}' for k in range(5) for n in ('vin_mv', 'tdec_ps', 'sign_ok'))
                    + ('sign_errors',))
        noi = bench('noise', ('vn_mv_rms',))
        core = bench('model_core', tuple(f'core_tdec_ps_{d}' for d in DECISIONS)
                     + ('core_threshold_mv', 'sign_errors'))
        if core['sign_errors'] != 0:
            raise BenchError(f"the core decided {core['sign_errors']:g} overdrive cycles of the wrong sign")
        a, A = sh['a_track'], pre['gain_a']
        if not (0 < a < 1.5 and A > 0 and pre['step_g_mv'] > 0):
            raise BenchError(f"block figures out of range: a {a}, A {A}, step {pre['step_g_mv']} mV")
        good = [k for k in range(5) if lat[f'sign_ok_{k}'] == 1]
        tau, t0 = fit_latch([lat[f'vin_mv_{k}'] for k in good], [lat[f'tdec_ps_{k}'] for k in good])
        step_pin = pre['step_g_mv'] / a * 1e-3
        vn = noi['vn_mv_rms'] * 1e-3
        par = [f'+a={a:.6g}', f'+A={A:.6g}', f"+vos={pre['vos_g_mv'] * 1e-3:.6g}",
               f'+tau={tau * 1e-3:.6g}', f'+t0={t0 * 1e-3:.6g}', f'+vsat={VSAT:g}',
               f'+step={step_pin:.6g}', f'+seed={SEED}']
        img = os.path.join(ROOT, 'build', 'model')
        mod = vvp(os.path.join(img, 'ars_tdec_tb.vvp'), par + ['+vn=0'],
                  tuple(f'tdec_ps_{s}{o}' for o in ODS for s in ('p', 'n')))
        model_ps = {d: mod[f'tdec_ps_{d}'] for d in DECISIONS}
        core_ps = {d: core[f'core_tdec_ps_{d}'] for d in DECISIONS}
        err = worst_error(model_ps, core_ps)
        prbs = vvp(os.path.join(img, 'ars_prbs_tb.vvp'), par + [f'+vn={vn:.6g}', f"+vdd={env['SIGNOFF_VDD']}"],
                   ('prbs_errors', 'prbs_decisions', 'prbs_metastable', 'trim_code'))
        yld = vvp(os.path.join(img, 'ars_yield_tb.vvp'),
                  par + [f'+vn={vn:.6g}', f'+sigma={sigma_mv * 1e-3:.6g}', '+list'],
                  ('yield_within_2mv_pct', 'residual_worst_mv', 'draws'),
                  keep=os.path.join(work, 'yield_draws.txt'))
        if prbs['prbs_decisions'] != 10000 or yld['draws'] != 1000:
            raise BenchError('a record ran short')
    except (BenchError, OSError, ValueError) as e:
        print(f'model: {e}')
        return 1
    print(f"# sources: a from ars_shiftpair ({src['ars_shiftpair']}), A, vos, step from ars_preamp "
          f"({src['ars_preamp']}), tau, t0 from ars_latch ({src['ars_latch']}); core: "
          + ', '.join(f'{c} {s}' for c, s in sorted(src.items()) if c.startswith('ars_')))
    out = {'blk_a': a, 'blk_a_settled': sh['a_settled'], 'blk_A': A, 'blk_vos_mv': pre['vos_g_mv'],
           'blk_step_pin_mv': step_pin * 1e3, 'blk_tau_ps': tau, 'blk_t0_ps': t0,
           'blk_vn_mv': vn * 1e3, 'blk_latch_sign_errors': lat['sign_errors'],
           'core_threshold_mv': core['core_threshold_mv']}
    for d in DECISIONS:
        out[f'model_tdec_ps_{d}'] = model_ps[d]
        out[f'core_tdec_ps_{d}'] = core_ps[d]
    out.update(tdec_err_pct=err, prbs_errors=prbs['prbs_errors'], prbs_metastable=prbs['prbs_metastable'],
               prbs_trim_code=prbs['trim_code'], yield_sigma_mv=sigma_mv,
               yield_within_2mv_pct=yld['yield_within_2mv_pct'], residual_worst_mv=yld['residual_worst_mv'])
    for k, v in out.items():
        print(f'{k} = {v:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
