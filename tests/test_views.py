# ----------------------------------------------------------------------------
# test_views.py    pins agree across the views of each cell
# ----------------------------------------------------------------------------

import re

import pytest

from elmwatch import cellfile, generators, magic

from conftest import ROOT

CELLS = list(generators.ALL)


def description(name):
    return cellfile.read(name)


def subckt_ports(name):
    return cellfile.schematic(name)[0]


def module_ports(name):
    text = (ROOT / "cells" / name / f"{name}.v").read_text()
    found = re.search(rf"^module {name} \(([^)]*)\);", text, re.M)
    assert found, f"{name}.v has no module {name}"
    return [port.strip() for port in found[1].split(",") if port.strip()]


@pytest.mark.parametrize("name", CELLS)
def test_pins_agree(name):
    pins = description(name)["pin"]
    cell = generators.ALL[name]()
    layout_ports = [(port.name, port.direction, port.use) for port in cell.ports + magic.rail_ports(cell)]
    assert [(pin["name"], pin["direction"], pin["use"]) for pin in pins] == layout_ports
    assert subckt_ports(name) == [pin["name"] for pin in pins]
    assert module_ports(name) == [pin["name"] for pin in pins if pin["use"] not in ("power", "ground")]


@pytest.mark.parametrize("name", CELLS)
def test_spacing_rule_is_stated(name):
    spacing = description(name)["spacing"]
    assert spacing["pairs"] or len(spacing["reason"].split()) >= 4
    assert description(name)["sites"] == generators.ALL[name]().sites
