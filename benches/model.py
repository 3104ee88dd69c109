import argparse
import json
import math
import time
from pathlib import Path

from aurtx import bench, measure, spice
from benches.characterise import characterise, time_summary
from benches.jitter import estimate_all, loudest
from benches.logic import cold_start
from model.calibration import trim_code
from model.fit import NSEL, Fit
from model.rows import RELEASE_PHASES, lock_points, pull_in_error, reference_spur, search_points, worst


def fit_corner(env, folder):
    """Characterise the blocks at the corner in folder/characterise and return the fit and its file."""
    folder = Path(folder)
    seconds = {}
    data = characterise(env, folder / 'characterise', seconds)
    path = folder / 'fit.json'
    path.write_text(json.dumps(data, indent=1) + '\n')
    return Fit.from_dict(data), path, seconds


def place(point):
    return f'N = {12 + 2 * point.nsel}, band {point.band}, trim code {point.trim}, vctrl {point.vctrl:.3f} V'


def describe(point):
    return (f'{place(point)}, static phase {1e12 * point.static_phase_s:.1f} ps, detector gain '
            f'{point.gain_low:.3f} below and {point.gain_high:.3f} above it '
            f'({point.bandwidth_low_hz / 1e6:.3f} to {point.bandwidth_high_hz / 1e6:.3f} MHz, {point.margin_deg:.2f} deg)')


def describe_pull_in(fit, start):
    return (f'{start.error_s * 1e9:.2f} ns at N = {fit.modulus(start.nsel)}, band {start.band}, '
            f'release phase {start.phase:.3f}, pair {start.cycle} after the release')


def describe_transfer(fit):
    """One line of the transfer's charge per cycle at each error, and its point."""
    nsel, vctrl = fit.transfer_point
    points = ', '.join(f'{1e12 * error:.1f} ps {1e15 * charge:.3f} fC'
                       for error, charge in zip(fit.transfer_error, fit.transfer_charge))
    return f'detector transfer of the extracted pfdcp cell at N = {fit.modulus(nsel)} and {vctrl:.3f} V: {points}'


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog='benches.model')
    parser.add_argument('--part', choices=('whole', 'margin'), default='whole',
                        help='every model row, or the characterisation with the margin and bandwidth rows alone')
    return parser.parse_args(argv)


def loop_figures(fit):
    """Lock points at the calibrated trim, and the margin and bandwidth figures over them."""
    points = lock_points(fit, code=trim_code)
    if not points:
        raise RuntimeError('no band reaches N times the reference inside the vctrl window')
    for nsel in NSEL:
        if not any(point.nsel == nsel for point in points):
            raise RuntimeError(f'no band reaches {fit.modulus(nsel)} times the reference inside the vctrl window')
    for point in points:
        print(f'lock point {describe(point)}')

    # each point's loop at the transfer's local slope on each side of its settled static phase:
    # the narrowest bandwidth at the lower slope, the widest at the higher, the margin at both
    margin = worst(points, 'margin_deg')
    narrow = worst(points, 'bandwidth_low_hz')
    wide = worst(points, 'bandwidth_high_hz', lowest=False)
    figures = {
        'phase_margin_deg': round(margin.margin_deg, 2),
        'bandwidth_min_mhz': round(narrow.bandwidth_low_hz / 1e6, 4),
        'bandwidth_max_mhz': round(wide.bandwidth_high_hz / 1e6, 4),
    }
    print(f'smallest phase margin at {describe(margin)}')
    print(f'narrowest bandwidth at {describe(narrow)}')
    print(f'widest bandwidth at {describe(wide)}')

    # the same at the bands that the search can choose from the preset voltage
    chosen = search_points(fit, code=trim_code)
    for point in chosen:
        print(f'search from the {fit.preset_v:.3f} V preset can lock at {describe(point)}')
    figures.update({
        'phase_margin_search_deg': round(worst(chosen, 'margin_deg').margin_deg, 2),
        'bandwidth_search_min_mhz': round(worst(chosen, 'bandwidth_low_hz').bandwidth_low_hz / 1e6, 4),
        'bandwidth_search_max_mhz': round(worst(chosen, 'bandwidth_high_hz', lowest=False).bandwidth_high_hz / 1e6, 4),
    })
    return points, figures


def main(argv=None):
    options = arguments(argv)
    env = spice.environment()
    folder = Path(env.folder)
    started = time.time()

    fit, path, seconds = fit_corner(env, folder)
    characterised = time.time() - started
    print(f'every figure of this bench is a model figure, from the edge-by-edge model and loop analysis '
          f'fitted at {env.corner} ({fit.vdd:g} V, {fit.temp:g} C) in {path}')

    # detector transfer of the drawn cell
    if not fit.transfer_measured:
        raise RuntimeError(f'the fit in {path} holds no detector transfer')
    print(describe_transfer(fit))
    measure.print_figures({'detector_gain': round(fit.detector_gain, 4)})
    measure.print_figures({'filter_ratio': round(fit.filter_ratio, 3)})

    points, figures = loop_figures(fit)
    if options.part == 'margin':
        measure.print_figures(figures)
        print(f'characterisation took {characterised:.0f} s, the whole bench {time.time() - started:.0f} s')
        print(f'characterisation {time_summary(seconds)}')
        return

    # reference spur at every lock point
    clock = time.time()
    spurs = [(reference_spur(fit, point.nsel, point.band, point.vctrl, point.trim), point) for point in points]
    spur, spur_point = max(spurs, key=lambda pair: pair[0])
    if math.isfinite(spur):
        figures['ref_spur_dbc'] = round(spur, 2)
    else:
        print('the locked vctrl holds no component at the reference, so ref_spur_dbc is not printed')
    print(f'largest reference spur at {place(spur_point)}, from {len(points)} locked model runs '
          f'in {time.time() - clock:.0f} s')

    measure.print_figures(figures)
    unmet = []

    # pull-in from the preset voltage over the release phase, at the calibrated trim
    clock = time.time()
    free = pull_in_error(fit, restart=False, trim=trim_code)
    print(f'pull-in error with the divider running free through the search: {describe_pull_in(fit, free)}')
    restarted = pull_in_error(fit, trim=trim_code)
    print(f'pull-in error with the divider restarted at the edge into acquire: {describe_pull_in(fit, restarted)}, '
          f'{RELEASE_PHASES} release phases in each band the search can end on, in {time.time() - clock:.0f} s')
    measure.print_figures({'pull_in_error_ns': round(restarted.error_s * 1e9, 3)})

    # cold start of the controller RTL around the model
    clock = time.time()
    starts = {nsel: cold_start(str(path), nsel) for nsel in NSEL}
    for nsel, start in starts.items():
        print(f'cold start at N = {fit.modulus(nsel)}: band {start.get("band")}, '
              f'lock after {start.get("lock_time_us")} us, cal_fail {start.get("cal_fail")}')
    failed = [nsel for nsel, start in starts.items() if start.get('cal_fail') or start.get('lock_time_us') is None]
    if failed:
        unmet.append(f'the cold start did not lock at N = {", ".join(str(fit.modulus(nsel)) for nsel in failed)}')
    else:
        slowest = max(NSEL, key=lambda nsel: starts[nsel]['lock_time_us'])
        measure.print_figures({'lock_time_us': round(float(starts[slowest]['lock_time_us']), 3)})
        print(f'longest lock time at N = {fit.modulus(slowest)}, RTL cold starts took {time.time() - clock:.0f} s')

    # jitter at the search's band for every N and at the narrowest loop
    clock = time.time()
    results = estimate_all(env, folder / 'jitter', fit)
    for name, result in results.items():
        point = result['point']
        print(f'jitter at {name} (N = {point["modulus"]}, band {point["band"]}, vctrl {point["vctrl"]:.3f} V): '
              f'{result["jitter_rms_ps"]:.3f} ps')
    name = loudest(results)
    measure.print_figures({'jitter_rms_ps': round(float(results[name]['jitter_rms_ps']), 3)})
    for source, value in results[name]['jitter_ps'].items():
        print(f'jitter from {source} at {name}: {value:.4g} ps')
    print(f'largest jitter at {name}, {len(results)} points in {time.time() - clock:.0f} s')

    print(f'characterisation took {characterised:.0f} s, the whole bench {time.time() - started:.0f} s')
    print(f'characterisation {time_summary(seconds)}')
    if unmet:
        raise RuntimeError('; '.join(unmet))


if __name__ == '__main__':
    bench.run(main, 'model')
