# ----------------------------------------------------------------------------
# platform.py    run-time flow platform for elmw_hv_site rows
# ----------------------------------------------------------------------------

import os
import re
import shutil
import sys
from pathlib import Path

from . import site
from .template import TEMPLATE

ROOT      = Path(__file__).resolve().parent.parent
SOURCE    = ROOT / "platform" / "elmw_hv"
TECH_LEF  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
KLAYOUT   = Path("ihp-sg13g2/libs.tech/klayout/tech")
UPPER     = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class PlatformError(RuntimeError):
    pass


def pdk(path):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / path).exists():
        raise PlatformError(f"$PDK_ROOT/{path} is missing")
    return Path(root) / path


# ---- tracks ------------------------------------------------------------------

def layer_pitches(text):
    """{layer: (direction, pitch, offset)} of the routing layers of a technology LEF."""
    found = {}
    for name, body in re.findall(r"^LAYER (\S+)\s*\n(.*?)^END \1", text, re.M | re.S):
        kind = re.search(r"^\s*TYPE\s+(\w+)", body, re.M)
        if not kind or kind[1] != "ROUTING":
            continue
        direction = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)", body, re.M)
        offset = re.search(r"^\s*OFFSET\s+([\d.]+)", body, re.M)
        if not direction or not pitch:
            raise PlatformError(f"layer {name} of the technology LEF has no DIRECTION or PITCH")
        found[name] = (direction[1], float(pitch[1]), float(offset[1]) if offset else 0.0)
    return found


def tracks(tech, t=TEMPLATE):
    """{layer: (x offset, x pitch, y offset, y pitch)}; Metal1 and Metal2 from the template."""
    vertical = (t.metal2_offset, t.metal2_pitch)
    horizontal = (0.0, t.metal1_pitch)
    found = {"Metal1": (*vertical, *horizontal), "Metal2": (*vertical, *horizontal)}
    for layer in UPPER:
        if layer not in tech:
            raise PlatformError(f"the technology LEF has no routing layer {layer}")
        direction, pitch, offset = tech[layer]
        if direction == "VERTICAL":
            found[layer] = (offset, pitch, *horizontal)
        else:
            found[layer] = (*vertical, offset, pitch)
    return found


def tracks_tcl(found):
    lines = ["# make_tracks.tcl, written by elmwatch.platform from elmwatch/template.py and the technology LEF"]
    for layer, (x_offset, x_pitch, y_offset, y_pitch) in found.items():
        lines.append(f"make_tracks {layer:<9} -x_offset {x_offset:.3f} -x_pitch {x_pitch:.3f} -y_offset {y_offset:.3f} -y_pitch {y_pitch:.3f}")
    return "\n".join(lines) + "\n"


# ---- cell LEF ------------------------------------------------------------------

def merged_lef(site_text, cell_files):
    """One LEF with the site and every cell's MACRO, for a flow that reads a single SC_LEF."""
    head = site_text.split("END LIBRARY")[0].rstrip()
    macros = []
    for path in cell_files:
        found = [match[0] for match in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", Path(path).read_text(), re.M | re.S)]
        if len(found) != 1:
            raise PlatformError(f"{path} holds {len(found)} MACRO blocks where one is needed")
        macros += found
    return head + "\n\n" + "\n".join(macros) + "\nEND LIBRARY\n"


# ---- the platform ------------------------------------------------------------

def write(target, lef_folder=ROOT / "lef"):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for path in sorted(SOURCE.iterdir()):
        shutil.copy(path, target / path.name)
    tech = layer_pitches(pdk(TECH_LEF).read_text())
    (target / "make_tracks.tcl").write_text(tracks_tcl(tracks(tech)))
    cells = sorted(path for path in Path(lef_folder).glob("elmw_hv_*.lef") if path.stem != TEMPLATE.site_name)
    if not cells:
        raise PlatformError(f"no cell LEF in {lef_folder}")
    (target / "elmw_hv.lef").write_text(merged_lef(site.text(), cells))
    lyt = pdk(KLAYOUT / "sg13g2.lyt").read_text()
    lyt, count = re.subn(r"<map-file>[^<]*</map-file>", f"<map-file>{pdk(KLAYOUT / 'sg13g2.map')}</map-file>", lyt)
    if count != 1:
        raise PlatformError("the kit's sg13g2.lyt names no single map-file")
    (target / "sg13g2.lyt").write_text(lyt)
    return target


if __name__ == "__main__":
    try:
        print(f"wrote {write(sys.argv[1] if len(sys.argv) > 1 else 'build/platform/elmw_hv')}")
    except PlatformError as error:
        sys.exit(f"platform: {error}")
