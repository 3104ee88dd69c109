import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

from benches.jitter import LABELS, SOURCES


def worst_result(folder):
    paths = sorted(Path(folder).glob('jitter_n*.json'))
    if not paths:
        raise ValueError(f'{folder} holds no jitter_n*.json')
    results = [json.loads(path.read_text()) for path in paths]
    return max(results, key=lambda result: result['jitter_rms_ps'])


def plot(result, output, run):
    offsets = np.asarray(result['offsets_hz'])
    curves = result['details']['output_dbc']
    figure, axes = plt.subplots(figsize=(6, 4.2))
    total = np.zeros(len(offsets))
    for source in SOURCES:
        level = np.asarray(curves[source])
        total += 10 ** (level / 10)
        axes.semilogx(offsets, level, linewidth=1,
                      label=f'{LABELS[source]} ({result["jitter_ps"][source]:.2f} ps)')
    axes.semilogx(offsets, 10 * np.log10(total), 'k', linewidth=2,
                  label=f'total ({result["jitter_rms_ps"]:.2f} ps rms)')
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(max(-170, 10 * np.log10(total).min() - 40), 10 * np.log10(total).max() + 10)
    axes.set_xlabel('offset from the carrier (Hz)')
    axes.set_ylabel('L (dBc/Hz)')
    axes.grid(True, which='both', alpha=0.3)
    axes.legend(fontsize=6, loc='lower left')
    point = result['point']
    axes.set_title(f'model estimate, N = {point["modulus"]} at {point["corner"]}, band {point["band"]}, '
                   f'vctrl {point["vctrl"]:.3f} V\n{run}', fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(prog='benches.phase_noise_plot')
    parser.add_argument('folder', type=Path, help='run folder of the jitter bench')
    parser.add_argument('output', type=Path)
    parser.add_argument('--run', required=True, help='the run that made the data, for the title')
    arguments = parser.parse_args()
    plot(worst_result(arguments.folder), arguments.output, arguments.run)


if __name__ == '__main__':
    main()
