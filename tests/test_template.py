# ----------------------------------------------------------------------------
# test_template.py    template arithmetic against the layout rules
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from elmwatch import template
from elmwatch.template import TEMPLATE


def test_template_meets_every_rule():
    assert template.faults(TEMPLATE) == []


def test_bands_sit_on_their_rule_limits():
    rule = TEMPLATE.rules
    assert TEMPLATE.nwell_y[0] - TEMPLATE.nmos_band[1] == pytest.approx(rule["NW.d1"])
    assert TEMPLATE.pmos_band[0] - TEMPLATE.nwell_y[0] == pytest.approx(rule["NW.c1"])
    assert TEMPLATE.pmos_band[0] - TEMPLATE.psd_band[0] == pytest.approx(rule["pSD.i1"])
    assert TEMPLATE.psd_band[1] - TEMPLATE.pmos_band[1] == pytest.approx(rule["pSD.i1"])
    assert TEMPLATE.ntie[0] - TEMPLATE.psd_band[1] == pytest.approx(rule["pSD.d1"])
    assert TEMPLATE.nwell_y[1] - TEMPLATE.ntie[1] == pytest.approx(rule["NW.e1"])


# ---- one step past each limit ----------------------------------------------

PAST = [
    ("nmos_band",     (0.58, 1.49),       "NW.d1"),
    ("nmos_band",     (0.57, 1.48),       "pSD.j1"),
    ("pmos_band",     (2.71, 4.46),       "NW.c1"),
    ("pmos_band",     (2.72, 4.47),       "pSD.i1"),
    ("psd_band",      (2.33, 4.86),       "pSD.i1"),
    ("psd_band",      (2.32, 4.87),       "pSD.d1"),
    ("nwell_y",       (2.10, 5.80),       "NW.e1"),
    ("nwell_y",       (2.11, 5.81),       "NW.c1"),
    ("nwell_y",       (2.09, 5.81),       "NW.d1"),
    ("nwell_side",    0.61,               "NW.e1"),
    ("thkox_grow",    0.42,               "TGO.e"),
    ("tie_height",    0.29,               "Cnt.c"),
    ("edge_active",   0.10,               "Act.b"),
    ("edge_poly",     0.12,               "Gat.b1"),
    ("edge_metal1",   0.085,              "M1.b"),
    ("pin_area",      0.085,              "M1.d"),
    ("metal1_tracks", tuple(range(1, 11)), "M1.e"),
    ("metal1_tracks", tuple(range(2, 12)), "M1.e"),
    ("height",        5.00,               "grid"),
    ("metal2_offset", 0.20,               "grid"),
]


@pytest.mark.parametrize("field, value, rule", PAST, ids=[f"{f}-{r}" for f, _, r in PAST])
def test_one_step_past_a_limit_breaks_its_rule(field, value, rule):
    broken = dataclasses.replace(TEMPLATE, **{field: value})
    found = template.faults(broken)
    assert any(f"breaks {rule} " in line for line in found), found
    with pytest.raises(ValueError):
        template.check(broken)


def test_a_looser_rule_value_moves_the_limit():
    rules = dict(TEMPLATE.rules, **{"NW.d1": 0.63})
    assert any("NW.d1" in line for line in template.faults(dataclasses.replace(TEMPLATE, rules=rules)))

