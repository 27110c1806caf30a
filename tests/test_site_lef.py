# ----------------------------------------------------------------------------
# test_site_lef.py    the site LEF writer against the template
# ----------------------------------------------------------------------------

import dataclasses
import re

from elmwatch import site
from elmwatch.template import TEMPLATE


def parsed(text):
    body = re.search(r"^SITE (\S+)\n(.*?)^END \1$", text, re.M | re.S)
    assert body, "no SITE block"
    size = re.search(r"SIZE (\S+) BY (\S+) ;", body[2])
    return body[1], float(size[1]), float(size[2]), re.search(r"CLASS (\S+) ;", body[2])[1], re.search(r"SYMMETRY (\S+) ;", body[2])[1]


def test_site_lef_holds_the_template_numbers(tmp_path):
    path = site.write(tmp_path / "site.lef")
    name, width, height, kind, symmetry = parsed(path.read_text())
    assert (name, width, height) == (TEMPLATE.site_name, TEMPLATE.site_width, TEMPLATE.height)
    assert (kind, symmetry) == ("CORE", "Y")


def test_site_lef_follows_a_changed_template():
    other = dataclasses.replace(TEMPLATE, site_name="other_site", site_width=0.42, height=3.78)
    assert parsed(site.text(other))[:3] == ("other_site", 0.42, 3.78)
