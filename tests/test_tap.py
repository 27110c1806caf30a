# ----------------------------------------------------------------------------
# test_tap.py    the tap cell's N+ column stays N+
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from elmwatch import generators, magic
from elmwatch.template import TEMPLATE

ACTIV, NWELL, PSD = (1, 0), (31, 0), (14, 0)


def column(cell):
    kind, rect = next(shape for shape in cell.shapes if shape[0] == "hvnsd")
    return db.Box(*(round(value * 1000) for value in (rect.x1, rect.y1, rect.x2, rect.y2)))


def n_plus_in_nwell(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    return (region(ACTIV) & region(NWELL)) - region(PSD)


def test_the_column_is_active_in_nwell_without_psd(built_gds):
    cell = generators.tap_1()
    box = column(cell)
    assert box.bottom >= round((TEMPLATE.nwell_y[0] + TEMPLATE.rules["NW.e1"]) * 1000)
    left = db.Region(box) - n_plus_in_nwell(built_gds("elmw_hv_tap_1"))
    assert left.is_empty(), f"pSD or no NWell over {left.area() / 1e6:.3f} um2 of the N+ column"


def test_the_full_psd_band_would_turn_the_column_p_plus(tmp_path):
    banded = dataclasses.replace(generators.tap_1(), psd=None)
    written = magic.run(banded, tmp_path)
    box = column(banded)
    covered = db.Region(box) - n_plus_in_nwell(written["gds"])
    assert covered.area() > 0.8 * box.area()


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        n_plus_in_nwell(tmp_path / "none.gds")
