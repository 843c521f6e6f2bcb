"""plots: the datasheet's plots (doc/plot_*.png) from the outputs of `signoff run signoff/ars.toml`.

    plots.py [SPEC_DIR] [--out DIR] [--plots tdec,hist,booster] [--draws N] [--booster-run RUN]

SPEC_DIR is the run's spec folder (default build/signoff/ars/spec); DIR is doc/. Each plot is
640 x 400 px, a 64-colour PNG under 60 kB (a larger file fails):
  plot_tdec.png         decision time against overdrive (0.1, 0.3, 1, 3, 10 mV, log axis) at each
                        corner of the model bench, the core's (extracted leaves where the cells
                        list has them) and the model's: core_tdec_ps_* and model_tdec_ps_* of
                        every model/<corner>/command.log;
  plot_offset_hist.png  the post-trim residual of the model's yield draws at tt
                        (model/tt/yield_draws.txt: one '# draw K vos_mv V code C residual_mv R'
                        line a draw, as model/ars_yield_tb.sv prints them with +list);
  plot_booster.png      VDD - TRKB_BST and TRK over the last three clock periods of blk_booster
                        (blk_booster/RUN/blk_booster.raw; RUN tt_sample_1 by default, since the
                        configuration runs blk_booster at 27 C only for its mismatch rows).
Every input is read and checked before any drawing: a missing file, a garbled or repeated line,
a figure out of range, a record cut short, or figures that disagree with what the model bench
printed from the same data (tdec_err_pct, residual_worst_mv, yield_within_2mv_pct) exit 1, and
no plot is written from it. matplotlib is imported only to draw (make plots runs this in a venv
that has it).
"""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawread import RawError, read_raw  # noqa: E402
import model_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ODS = ('p0p1', 'p0p3', 'p1', 'p3', 'p10')
OD_MV = (0.1, 0.3, 1.0, 3.0, 10.0)
LIMIT_MV = 2.0                  # offset_trimmed and model_yield_worst
SWING = (1.30, 1.40)            # booster_swing_settled min, booster_swing_peak max (V)
CORNER_ORDER = ('tt', 'ss', 'ff')
FIG = re.compile(r'^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$')
DRAW = re.compile(r'^# draw (\d+) vos_mv (\S+) code (\d+) residual_mv (\S+)$')
SIZE_IN = (6.4, 4.0)            # at 100 dpi: 640 x 400 px
DPI = 100
MAX_BYTES = 60000               # each plot under 60 kB, for the repository


class PlotError(Exception):
    pass


def number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise PlotError(f'{what}: {text!r} is not a number')
    if not math.isfinite(v):
        raise PlotError(f'{what}: {text} is not finite')
    return v


def read_figures(path):
    """The 'name = number' lines of a command bench's log; '#' lines are comments, any other
    non-empty line, a value that is no number, or a name given twice is garbled."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise PlotError(f'cannot read {path}: {e.strerror}')
    out = {}
    for k, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith('#'):
            continue
        m = FIG.match(line)
        if not m:
            raise PlotError(f'{path}:{k}: garbled line {line[:60]!r}')
        name, val = m.groups()
        if name in out:
            raise PlotError(f'{path}:{k}: {name} given twice')
        out[name] = number(val, f'{path}:{k}: {name}')
    return out


def worst_error_pct(model, core):
    """Largest |model - core| / core in %, over paired decision times: the model bench's own
    measurement (scripts/model_bench.py, worst_error), on the lists paired by position."""
    if len(model) != len(core) or not core:
        raise PlotError('model and core lists differ in length')
    try:
        return model_bench.worst_error(dict(enumerate(model)), dict(enumerate(core)))
    except model_bench.BenchError as e:
        raise PlotError(str(e))


def corner_key(name):
    base = name.split('_')[0]
    return (CORNER_ORDER.index(base) if base in CORNER_ORDER else len(CORNER_ORDER), name)


def tdec_series(spec):
    """[(corner, core_ps, model_ps)] from every model/<corner>/command.log, the five overdrives in
    OD_MV's order; a corner folder without its log or figures fails, and so does a log whose
    tdec_err_pct is not the worst error of its own ten figures."""
    top = os.path.join(spec, 'model')
    try:
        corners = sorted((d for d in os.listdir(top) if os.path.isdir(os.path.join(top, d))),
                         key=corner_key)
    except OSError as e:
        raise PlotError(f'cannot list {top}: {e.strerror}')
    if not corners:
        raise PlotError(f'{top}: no corner folder')
    out = []
    for c in corners:
        log = os.path.join(top, c, 'command.log')
        fig = read_figures(log)
        try:
            core = [fig[f'core_tdec_ps_{o}'] for o in ODS]
            model = [fig[f'model_tdec_ps_{o}'] for o in ODS]
            err = fig['tdec_err_pct']
        except KeyError as e:
            raise PlotError(f'{log}: no {e.args[0]}')
        if not all(t > 0 for t in core + model):
            raise PlotError(f'{log}: a decision time that is not positive')
        if abs(worst_error_pct(model, core) - err) > 0.01:
            raise PlotError(f'{log}: tdec_err_pct {err:g} is not the worst error of its figures '
                            f'({worst_error_pct(model, core):.4g})')
        out.append((c, core, model))
    return out


def read_draws(path, n):
    """The residuals (mV) of draws 0 .. n-1 of a yield record, in order; a line that is not a draw,
    a draw out of order, a code outside 0..63, a negative residual or a count other than n fails."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise PlotError(f'cannot read {path}: {e.strerror}')
    res = []
    for k, line in enumerate(lines, 1):
        if not line.strip():
            continue
        m = DRAW.match(line.strip())
        if not m:
            raise PlotError(f'{path}:{k}: garbled line {line[:60]!r}')
        idx, code = int(m.group(1)), int(m.group(3))
        number(m.group(2), f'{path}:{k}: vos_mv')
        r = number(m.group(4), f'{path}:{k}: residual_mv')
        if idx != len(res):
            raise PlotError(f'{path}:{k}: draw {idx} where draw {len(res)} was due')
        if not 0 <= code <= 63:
            raise PlotError(f'{path}:{k}: code {code} outside 0..63')
        if r < 0:
            raise PlotError(f'{path}:{k}: negative residual {r}')
        res.append(r)
    if len(res) != n:
        raise PlotError(f'{path}: {len(res)} draws, {n} expected')
    return res


def yield_summary(res):
    """(worst residual in mV, share within LIMIT_MV in %)."""
    if not res:
        raise PlotError('no draws')
    return max(res), 100.0 * sum(1 for r in res if r <= LIMIT_MV) / len(res)


def hist_data(spec, n):
    """The tt draws, checked against the figures the model bench printed from them."""
    folder = os.path.join(spec, 'model', 'tt')
    res = read_draws(os.path.join(folder, 'yield_draws.txt'), n)
    worst, within = yield_summary(res)
    log = os.path.join(folder, 'command.log')
    fig = read_figures(log)
    try:
        lw, lp = fig['residual_worst_mv'], fig['yield_within_2mv_pct']
    except KeyError as e:
        raise PlotError(f'{log}: no {e.args[0]}')
    if abs(lw - worst) > 1e-3 or abs(lp - within) > 0.051:
        raise PlotError(f'{folder}: the draws give worst {worst:.4f} mV, {within:.1f} % within '
                        f'2 mV; the log printed {lw:g} mV, {lp:g} %')
    return res, worst, within, fig.get('yield_sigma_mv')


def wave(sig, node, path):
    for key in (f'v({node})', node):
        if key in sig:
            return sig[key]
    raise PlotError(f'{path}: no v({node})')


def raw_title(path):
    """The raw file's title (signoff's '* run at ...' header line), for the plot's title."""
    try:
        with open(path, 'rb') as f:
            first = f.readline().decode('latin-1').strip()
    except OSError as e:
        raise PlotError(f'cannot read {path}: {e.strerror}')
    if not first.startswith('Title:'):
        raise PlotError(f'{path}: no Title line')
    return first[len('Title:'):].strip().lstrip('*').strip()


def booster_data(spec, run):
    """(title, t_ns, trk, swing) over the last three clock periods (15 ns) of the run."""
    path = os.path.join(spec, 'blk_booster', run, 'blk_booster.raw')
    title = raw_title(path)
    sig = read_raw(path)
    if 'time' not in sig:
        raise PlotError(f'{path}: no time vector')
    t = sig['time']
    trk, trkb, vddb = (wave(sig, n, path) for n in ('trk', 'trkb', 'vddb'))
    t0 = t[-1] - 15e-9
    if t0 < t[0]:
        raise PlotError(f'{path}: the run is shorter than 15 ns')
    keep = t >= t0
    return f'{run} ({title})', t[keep] * 1e9, trk[keep], (vddb - trkb)[keep]


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError('matplotlib is not installed in this Python (make plots makes build/plotenv)')
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    plt.rcParams.update({'font.size': 9, 'axes.grid': True, 'grid.alpha': 0.3})
    return plt


def save(plt, fig, path):
    """Written as a 64-colour palette PNG (a tenth of matplotlib's RGBA file); over MAX_BYTES fails."""
    from PIL import Image               # matplotlib's own dependency
    fig.tight_layout()
    fig.canvas.draw()
    img = Image.frombuffer('RGBA', fig.canvas.get_width_height(), fig.canvas.buffer_rgba(), 'raw', 'RGBA', 0, 1)
    plt.close(fig)
    img.convert('RGB').quantize(colors=64).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f'{path}: {size} bytes, over {MAX_BYTES}')
    print(f'wrote {path} ({size} bytes, {img.width} x {img.height} px)')


def draw_tdec(plt, series, path):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    colours = plt.rcParams['axes.prop_cycle'].by_key()['color']
    for k, (c, core, model) in enumerate(series):
        col = colours[k % len(colours)]
        ax.plot(OD_MV, core, 'o-', color=col, markersize=4, label=c)
        ax.plot(OD_MV, model, 'x--', color=col, markersize=5)
    ax.plot([], [], 'o-', color='0.3', label='core (solid)')
    ax.plot([], [], 'x--', color='0.3', label='model (dashed)')
    ax.set_xscale('log')
    ax.set_xlabel('overdrive above the threshold (mV)')
    ax.set_ylabel('LCLK fall to VALID (ps)')
    ax.set_title('Decision time against overdrive, model bench: core and model')
    ax.legend(fontsize=7, ncol=2)
    save(plt, fig, path)


def draw_hist(plt, data, path):
    res, worst, within, sigma = data
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    top = max(LIMIT_MV, worst) * 1.05
    nbin = max(10, int(math.ceil(top / 0.1)))
    ax.hist(res, bins=nbin, range=(0.0, nbin * 0.1), color='#4477aa')
    ax.axvline(LIMIT_MV, color='#cc3311', linestyle='--', label=f'limit {LIMIT_MV:g} mV')
    ax.set_yscale('log')
    ax.set_xlabel('post-trim residual at the pins (mV)')
    ax.set_ylabel('draws (log scale)')
    about = f', sigma {sigma:g} mV' if sigma is not None else ''
    ax.set_title(f'Model, tt: {len(res)} draws{about}; worst {worst:.2f} mV, '
                 f'{within:.1f} % within {LIMIT_MV:g} mV')
    ax.legend()
    save(plt, fig, path)


def draw_booster(plt, data, path):
    title, t, trk, sw = data
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.plot(t, trk, color='0.6', label='TRK')
    ax.plot(t, sw, color='#4477aa', label='VDD - TRKB_BST')
    for k, v in enumerate(SWING):
        ax.axhline(v, color='#cc3311', linestyle='--', linewidth=0.8,
                   label=f'limits {SWING[0]:.2f}, {SWING[1]:.2f} V' if k == 0 else None)
    ax.set_xlabel('time (ns)')
    ax.set_ylabel('V')
    ax.set_title(f'Booster swing, blk_booster {title}')
    ax.legend(loc='center right')
    save(plt, fig, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description='the datasheet plots from a signoff run')
    ap.add_argument('spec', nargs='?', default=os.path.join(ROOT, 'build', 'signoff', 'ars', 'spec'))
    ap.add_argument('--out', default=os.path.join(ROOT, 'doc'))
    ap.add_argument('--plots', default='tdec,hist,booster')
    ap.add_argument('--draws', type=int, default=1000)
    ap.add_argument('--booster-run', default='tt_sample_1')
    a = ap.parse_args(argv)
    want = a.plots.split(',')
    bad = set(want) - {'tdec', 'hist', 'booster'}
    if bad or not want:
        print(f'plots: unknown plot {sorted(bad)}')
        return 1
    try:
        if not os.path.isdir(a.spec):
            raise PlotError(f'{a.spec} is no folder')
        data = {}
        if 'tdec' in want:
            data['tdec'] = tdec_series(a.spec)
        if 'hist' in want:
            data['hist'] = hist_data(a.spec, a.draws)
            print(f'hist: draws = {len(data["hist"][0])}, residual_worst_mv = {data["hist"][1]:.4f}, '
                  f'within_2mv_pct = {data["hist"][2]:.1f}')
        if 'booster' in want:
            data['booster'] = booster_data(a.spec, a.booster_run)
        plt = pyplot()
        os.makedirs(a.out, exist_ok=True)
        if 'tdec' in data:
            draw_tdec(plt, data['tdec'], os.path.join(a.out, 'plot_tdec.png'))
        if 'hist' in data:
            draw_hist(plt, data['hist'], os.path.join(a.out, 'plot_offset_hist.png'))
        if 'booster' in data:
            draw_booster(plt, data['booster'], os.path.join(a.out, 'plot_booster.png'))
    except (PlotError, RawError) as e:
        print(f'plots: {e}')
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
