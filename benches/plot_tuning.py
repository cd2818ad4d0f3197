#!/usr/bin/env python3
"""DCO tuning curves from the run logs of the dco bench, of the schematic and of the extracted DCO."""
import argparse
import re
import sys
from pathlib import Path

BANDS = range(8)
CODES = (0, 64, 127)
FINE_BANDS = (0, 7)
FINE_ENDS = (0, 63)
FIGURE = re.compile(r'^f_b(\d+)_c(\d+)_mhz = (\S+)\s*$')
FINE = re.compile(r'^f_b(\d+)_c(\d+)_f(\d+)_mhz = (\S+)\s*$')


def read_lines(path):
    """Returns ({(band, code): MHz} at fine mid-code, {(band, code, fine): MHz} at the fine ends)."""
    points = {}
    ends = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith('f_b'):
            continue
        match = FIGURE.match(line)
        if match:
            table, key, text = points, (int(match[1]), int(match[2])), match[3]
        else:
            match = FINE.match(line)
            if not match:
                raise ValueError(f'{path}: unreadable line: {line!r}')
            table, key, text = ends, (int(match[1]), int(match[2]), int(match[3])), match[4]
        value = float(text)
        if key in table:
            raise ValueError(f'{path}: point {key} printed twice')
        if not value > 0:
            raise ValueError(f'{path}: point {key} has frequency {value}')
        table[key] = value
    return points, ends


def read_log(path):
    """Returns {(band, code): MHz}; any missing, repeated or unreadable point is an error."""
    points, _ = read_lines(path)
    missing = [(b, c) for b in BANDS for c in CODES if (b, c) not in points]
    if missing:
        raise ValueError(f'{path}: {len(missing)} points missing, first band {missing[0][0]} code {missing[0][1]}')
    return points


def read_fine(path):
    """Returns {(band, code, fine): MHz} at both fine ends, both coarse ends of bands 0 and 7."""
    _, ends = read_lines(path)
    wanted = [(b, c, f) for b in FINE_BANDS for c in (CODES[0], CODES[-1]) for f in FINE_ENDS]
    missing = [key for key in wanted if key not in ends]
    if missing:
        raise ValueError(f'{path}: {len(missing)} fine ends missing, first {missing[0]}')
    return ends


def write_csv(path, corners):
    rows = ['corner,band,code,mhz']
    for name, points in corners.items():
        rows += [f'{name},{b},{c},{points[(b, c)]:.4f}' for b in BANDS for c in CODES]
    Path(path).write_text('\n'.join(rows) + '\n')


def plot(path, name, points, ends=None, extracted=None, extracted_ends=None):
    """Draws the curves of one corner; with an extracted table beside the schematic's, both, dashed and solid."""
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    views = [('schematic', '-', points, ends)]
    if extracted:
        views.append(('extracted', '--', extracted, extracted_ends))
    for view, style, table, bars in views:
        for band in BANDS:
            axes.plot(CODES, [table[(band, c)] for c in CODES], linestyle=style, marker='o', markersize=3,
                      color=f'C{band}', label=f'band {band}' if view == 'schematic' else None, gid=f'{view} band {band}')
        for (band, code, fine), value in (bars or {}).items():
            if fine == FINE_ENDS[0]:
                axes.plot([code, code], [value, bars[(band, code, FINE_ENDS[1])]], color='k', linewidth=2)
    axes.axhspan(300, 600, color='0.9', zorder=0)
    axes.set_xlabel('coarse code (fine at 32, bars: fine 0 to 63)')
    axes.set_ylabel('frequency (MHz)')
    axes.set_title(f'DCO tuning, {" and ".join(view for view, *_ in views)}, {name}')
    axes.set_xticks(CODES)
    axes.grid(alpha=0.3)
    handles, labels = axes.get_legend_handles_labels()
    if extracted:
        handles += [Line2D([], [], color='k', linestyle=style) for _, style, *_ in views]
        labels += [view for view, *_ in views]
    axes.legend(handles, labels, fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    return axes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('logs', nargs='+', metavar='CORNER=RUNLOG', help='first one is plotted')
    parser.add_argument('--png', help='plot of the first corner')
    parser.add_argument('--extracted', metavar='RUNLOG', help='run of the extracted DCO at the first corner, drawn beside it')
    parser.add_argument('--csv', help='every corner, band and code')
    args = parser.parse_args(argv)

    corners = {}
    for item in args.logs:
        name, _, path = item.partition('=')
        if not path:
            parser.error(f'expected CORNER=RUNLOG, got {item!r}')
        corners[name] = read_log(path)

    if args.csv:
        write_csv(args.csv, corners)
    if args.extracted and not args.png:
        parser.error('--extracted is drawn in the plot, so it needs --png')
    if args.png:
        name, path = args.logs[0].partition('=')[::2]
        extracted = (read_log(args.extracted), read_fine(args.extracted)) if args.extracted else (None, None)
        plot(args.png, name, corners[name], read_fine(path), *extracted)


if __name__ == '__main__':
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f'plot_tuning: {error}')
