import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'layout'))
import plot_layout  # noqa: E402


def write_gds(path, tops=('dco',)):
    layout = db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(68, 20)
    for name in tops:
        layout.create_cell(name).shapes(metal1).insert(db.Box(0, 0, 20000, 5000))
    layout.write(str(path))


def test_picture_written_with_the_cell_shape(tmp_path):
    write_gds(tmp_path / 'dco.gds')
    name, box, pixels = plot_layout.plot(tmp_path / 'dco.gds', tmp_path / 'out' / 'dco.png', width=400)
    assert name == 'dco'
    assert (box.width(), box.height()) == pytest.approx((20.0, 5.0))
    assert pixels == (400, 150)
    assert 1000 < (tmp_path / 'out' / 'dco.png').stat().st_size < 300000


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match='missing'):
        plot_layout.plot(tmp_path / 'absent.gds', tmp_path / 'dco.png')


def test_two_top_cells_need_a_name(tmp_path):
    write_gds(tmp_path / 'two.gds', ('dco', 'spare'))
    with pytest.raises(ValueError, match='2 top cells'):
        plot_layout.plot(tmp_path / 'two.gds', tmp_path / 'dco.png')
    assert plot_layout.plot(tmp_path / 'two.gds', tmp_path / 'dco.png', cell='spare', width=300)[0] == 'spare'


def test_absent_cell_fails(tmp_path):
    write_gds(tmp_path / 'dco.gds')
    with pytest.raises(ValueError, match='no cell ring'):
        plot_layout.plot(tmp_path / 'dco.gds', tmp_path / 'dco.png', cell='ring')
