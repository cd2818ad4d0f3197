#!/usr/bin/env python3
"""Picture of a GDS top cell in the kit's layer colours, drawn with KLayout's layout view."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def plot(gds, png, cell=None, width=900, layers=None, max_kb=300):
    if not Path(gds).is_file():
        raise ValueError(f'{gds} is missing')
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    tops = [top.name for top in layout.top_cells()]
    if cell:
        if not layout.has_cell(cell):
            raise ValueError(f'{gds} has no cell {cell} (top cells: {", ".join(tops)})')
        view.select_cell(layout.cell(cell).cell_index(), index)
    elif len(tops) != 1:
        raise ValueError(f'{gds} has {len(tops)} top cells ({", ".join(tops)}); name one')
    shown = layout.cell(cell or tops[0])
    if shown.bbox().empty():
        raise ValueError(f'cell {shown.name} of {gds} is empty')

    if layers:
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)

    # A dense drawing compresses badly, so the picture is made smaller until it fits the size limit.
    box = shown.dbbox()
    for _ in range(5):
        height = min(max(round(width * box.height() / box.width()), 150), width)
        view.save_image(str(png), width, height)
        if Path(png).stat().st_size <= max_kb * 1000:
            return shown.name, box, (width, height)
        width = round(width * 0.8)
    raise ValueError(f'{png} is still over {max_kb} kB at {width} pixels wide')


def main(argv=None):
    kit_layers = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.tech/klayout/tech/sky130A.lyp'
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('gds')
    parser.add_argument('png')
    parser.add_argument('--cell', help='default: the only top cell')
    parser.add_argument('--width', type=int, default=900, help='pixels; the height follows the cell')
    parser.add_argument('--max-kb', type=float, default=300)
    parser.add_argument('--layers', default=kit_layers, type=Path, help='KLayout layer properties')
    args = parser.parse_args(argv)
    if not args.layers.is_file():
        raise ValueError(f'{args.layers} is missing')
    name, box, pixels = plot(args.gds, args.png, args.cell, args.width, args.layers, args.max_kb)
    print(f'{args.png}: cell {name}, {box.width():.2f} x {box.height():.2f} um, {pixels[0]} x {pixels[1]} pixels')


if __name__ == '__main__':
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f'plot_layout: {error}')
