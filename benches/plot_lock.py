#!/usr/bin/env python3
"""Lock transient of the loop bench: phase error, fine code and lock flag per reference cycle."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

HEADER = ['cycle', 'phase_error_ps', 'fine', 'lock', 'run']


def load(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f'plot_lock: {path} not found')
    lines = path.read_text().split('\n')
    if lines[0].split() != HEADER:
        sys.exit(f'plot_lock: {path} has an unexpected header')
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        sys.exit(f'plot_lock: {path}: {error}')
    if table.ndim != 2 or table.shape[1] != len(HEADER) or len(table) < 2:
        sys.exit(f'plot_lock: {path} holds no usable rows')
    return table


def draw(axes, table, title):
    cycle, error, fine, lock, run = table.T
    axes[0].plot(cycle, error, 'o-', markersize=3)
    axes[0].axhspan(-25, 25, color='tab:green', alpha=0.2)
    for k in cycle[run == 0]:
        axes[0].axvline(k, color='tab:orange', linewidth=0.8)
    axes[0].set_ylabel('phase error (ps)')
    axes[0].set_title(title, fontsize=9)
    axes[1].step(cycle, fine, where='post')
    axes[1].set_ylabel('code (fine LSB)')
    axes[2].step(cycle, lock, where='post', color='tab:red')
    axes[2].set_ylabel('lock')
    axes[2].set_yticks([0, 1])
    axes[2].set_xlabel('reference cycle')


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('cycles', help='loop_cycles.txt from the loop bench')
    parser.add_argument('--title', required=True, help='names the run, corner and what was transistors')
    parser.add_argument('--in-lock', help='in_lock_cycles.txt, the in-lock run on transistors')
    parser.add_argument('--in-lock-title')
    parser.add_argument('--out', default='doc/plots/lock_transient.png')
    args = parser.parse_args()
    tables = [(load(args.cycles), args.title)]
    if args.in_lock:
        if not args.in_lock_title:
            sys.exit('plot_lock: --in-lock needs --in-lock-title')
        tables.append((load(args.in_lock), args.in_lock_title))

    figure, axes = plt.subplots(3, len(tables), sharex='col', squeeze=False, figsize=(5.5 * len(tables), 5), dpi=80)
    for column, (table, title) in enumerate(tables):
        draw(axes[:, column], table, title)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == '__main__':
    main()
