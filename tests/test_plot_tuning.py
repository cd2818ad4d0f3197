import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    'plot_tuning', Path(__file__).resolve().parents[1] / 'benches' / 'plot_tuning.py')
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)


def write_log(path, skip=None, extra=''):
    lines = ['first = 1e-9']
    for band in plot_tuning.BANDS:
        for code in plot_tuning.CODES:
            if (band, code) != skip:
                lines.append(f'f_b{band}_c{code}_mhz = {100 * (band + 1) + code / 127:.6f}')
    for band in plot_tuning.FINE_BANDS:
        for code in (0, 127):
            for fine in plot_tuning.FINE_ENDS:
                if (band, code, fine) != skip:
                    lines.append(f'f_b{band}_c{code}_f{fine}_mhz = {100 * (band + 1) + code / 127 - fine / 63:.6f}')
    path.write_text('\n'.join(lines) + '\n' + extra)


def test_known_values(tmp_path):
    write_log(tmp_path / 'run.log')
    points = plot_tuning.read_log(tmp_path / 'run.log')
    assert points[(0, 0)] == pytest.approx(100.0)
    assert points[(7, 127)] == pytest.approx(801.0)
    assert points[(3, 64)] == pytest.approx(400 + 64 / 127, rel=1e-6)


def test_fine_ends_known_values(tmp_path):
    write_log(tmp_path / 'run.log')
    ends = plot_tuning.read_fine(tmp_path / 'run.log')
    assert len(ends) == 8
    assert ends[(0, 0, 0)] == pytest.approx(100.0)
    assert ends[(7, 127, 63)] == pytest.approx(800.0)
    assert ends[(7, 0, 63)] == pytest.approx(799.0)
    assert plot_tuning.read_log(tmp_path / 'run.log')[(7, 127)] == pytest.approx(801.0)


def test_missing_fine_end_fails(tmp_path):
    write_log(tmp_path / 'run.log', skip=(7, 127, 0))
    with pytest.raises(ValueError, match='fine ends missing'):
        plot_tuning.read_fine(tmp_path / 'run.log')


def test_garbled_fine_line_fails(tmp_path):
    write_log(tmp_path / 'run.log', extra='f_b0_c0_fx_mhz = 300\n')
    with pytest.raises(ValueError, match='unreadable'):
        plot_tuning.read_fine(tmp_path / 'run.log')


def test_repeated_fine_end_fails(tmp_path):
    write_log(tmp_path / 'run.log', extra='f_b0_c127_f63_mhz = 300\n')
    with pytest.raises(ValueError, match='twice'):
        plot_tuning.read_fine(tmp_path / 'run.log')


def test_csv_keeps_corners_apart(tmp_path):
    write_log(tmp_path / 'a.log')
    write_log(tmp_path / 'b.log')
    plot_tuning.main([f'tt={tmp_path / "a.log"}', f'ss={tmp_path / "b.log"}', '--csv', str(tmp_path / 'out.csv')])
    rows = (tmp_path / 'out.csv').read_text().splitlines()
    assert rows[0] == 'corner,band,code,mhz'
    assert len(rows) == 1 + 2 * 24
    assert rows[1] == 'tt,0,0,100.0000'
    assert rows[25] == 'ss,0,0,100.0000'


def test_missing_point_fails(tmp_path):
    write_log(tmp_path / 'run.log', skip=(5, 64))
    with pytest.raises(ValueError, match='missing'):
        plot_tuning.read_log(tmp_path / 'run.log')


def test_garbled_line_fails(tmp_path):
    write_log(tmp_path / 'run.log', extra='f_b2_c64_mhz = nan-ish\n')
    with pytest.raises(ValueError):
        plot_tuning.read_log(tmp_path / 'run.log')


def test_repeated_point_fails(tmp_path):
    write_log(tmp_path / 'run.log', extra='f_b2_c64_mhz = 300\n')
    with pytest.raises(ValueError, match='twice'):
        plot_tuning.read_log(tmp_path / 'run.log')


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_tuning.read_log(tmp_path / 'absent.log')


def test_plot_written(tmp_path):
    write_log(tmp_path / 'run.log')
    plot_tuning.main([f'tt={tmp_path / "run.log"}', '--png', str(tmp_path / 'p.png')])
    assert (tmp_path / 'p.png').stat().st_size > 1000


def test_schematic_and_extracted_drawn_together(tmp_path):
    write_log(tmp_path / 'schematic.log')
    text = (tmp_path / 'schematic.log').read_text().splitlines()
    scaled = [line if not line.startswith('f_b') else f'{line.split(" = ")[0]} = {0.6 * float(line.split(" = ")[1]):.6f}'
              for line in text]
    (tmp_path / 'extracted.log').write_text('\n'.join(scaled) + '\n')
    plot_tuning.main([f'tt={tmp_path / "schematic.log"}', '--extracted', str(tmp_path / 'extracted.log'),
                      '--png', str(tmp_path / 'p.png')])
    assert (tmp_path / 'p.png').stat().st_size > 1000

    points = plot_tuning.read_log(tmp_path / 'schematic.log')
    extracted = plot_tuning.read_log(tmp_path / 'extracted.log')
    axes = plot_tuning.plot(tmp_path / 'q.png', 'tt', points, None, extracted)
    curves = {line.get_gid(): list(line.get_ydata()) for line in axes.get_lines() if line.get_gid()}
    assert curves['schematic band 0'] == pytest.approx([100.0, 100 + 64 / 127, 101.0])
    assert curves['extracted band 0'] == pytest.approx([60.0, 0.6 * (100 + 64 / 127), 60.6])
    assert curves['extracted band 7'][0] == pytest.approx(480.0)
    labels = [text.get_text() for text in axes.get_legend().get_texts()]
    assert labels[-2:] == ['schematic', 'extracted']
    assert 'schematic and extracted' in axes.get_title()


def test_extracted_table_with_a_missing_point_fails(tmp_path):
    write_log(tmp_path / 'schematic.log')
    write_log(tmp_path / 'extracted.log', skip=(3, 127))
    with pytest.raises(ValueError, match='missing'):
        plot_tuning.main([f'tt={tmp_path / "schematic.log"}', '--extracted', str(tmp_path / 'extracted.log'),
                          '--png', str(tmp_path / 'p.png')])
