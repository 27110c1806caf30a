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
KIT_DRC   = KLAYOUT / "drc" / "rule_decks" / "sg13g2_maximal.drc"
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
    head = re.sub(r"\A(#.*\n)*", "", site_text.split("END LIBRARY")[0]).rstrip()
    head = "# elmw_hv.lef, written by elmwatch.platform from lef/\n" + head
    macros = []
    for path in cell_files:
        found = [match[0] for match in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", Path(path).read_text(), re.M | re.S)]
        if len(found) != 1:
            raise PlatformError(f"{path} holds {len(found)} MACRO blocks where one is needed")
        macros += found
    return head + "\n\n" + "\n".join(macros) + "\nEND LIBRARY\n"


def macro_names(lef_text):
    return re.findall(r"^MACRO (\S+)$", lef_text, re.M)


# ---- netlists and decks ----------------------------------------------------------

def joined(cells, cell_folder, suffix, header, keyword):
    """Every cell's file of one suffix in one text, each refused unless it opens its cell by keyword."""
    parts = [header]
    for cell in cells:
        path = Path(cell_folder) / cell / f"{cell}{suffix}"
        if not path.is_file():
            raise PlatformError(f"{path} is missing")
        text = path.read_text()
        if not re.search(rf"^{re.escape(keyword)}\s+{cell}\b", text, re.M | re.I):
            raise PlatformError(f"{path} holds no {keyword} {cell}")
        parts.append(text.rstrip())
    return "\n\n".join(parts) + "\n"


def library_cdl(cells, cell_folder):
    """Every cell's schematic in one CDL, for the flow's write_cdl and LVS."""
    return joined(cells, cell_folder, ".spice", "* elmw_hv.cdl, written by elmwatch.platform from cells/*/*.spice", ".SUBCKT")


def library_verilog(cells, cell_folder):
    """Every cell's Verilog model in one file, so that a simulation reads the library as one file."""
    return joined(cells, cell_folder, ".v", "// elmw_hv.v, written by elmwatch.platform from cells/*/*.v", "module")


def drc_deck(kit_deck):
    """The kit's deck reads $input and $report, where the flow's drc target passes in_gds and report_file."""
    return "\n".join([
        "# elmw_hv.drc, written by elmwatch.platform to run the kit's KLayout DRC deck",
        "$input  = $in_gds",
        "$report = $report_file",
        f"# %include {kit_deck}",
        "",
    ])


# ---- flow settings ---------------------------------------------------------------

GUARD = re.compile(r"^# elmwatch.platform leaves this line out.*\n\$\(error .*\)\n\n", re.M)


def written_config(text):
    """The source config.mk without the line that stops a flow pointed at the source folder."""
    text, count = GUARD.subn("", text)
    if count != 1:
        raise PlatformError(f"{SOURCE / 'config.mk'} holds {count} source-folder guards where one is needed")
    return text


def named_paths(config_text):
    """Paths of config.mk under $(PLATFORM_DIR), $(PDK_ROOT) or $(FLOW_HOME), as (root, rest)."""
    found = []
    for line in config_text.splitlines():
        line = line.split("#")[0]
        found += re.findall(r"\$\((PLATFORM_DIR|PDK_ROOT|FLOW_HOME)\)(/[^\s)]+)", line)
    return found


def missing(folder, config_text=None):
    """Files that the folder's config.mk names and that do not exist, or globs that match nothing."""
    folder = Path(folder)
    config_text = config_text if config_text is not None else (folder / "config.mk").read_text()
    roots = {"PLATFORM_DIR": folder, "PDK_ROOT": os.environ.get("PDK_ROOT"), "FLOW_HOME": os.environ.get("FLOW_HOME")}
    absent = []
    for root, rest in named_paths(config_text):
        if not roots[root]:
            absent.append(f"$({root}){rest} (${root} is not set)")
            continue
        if not list(Path(roots[root]).glob(rest.lstrip("/"))):
            absent.append(f"$({root}){rest}")
    return absent


# ---- the platform ------------------------------------------------------------

def write(target, lef_folder=ROOT / "lef", lib_folder=ROOT / "lib", gds_folder=ROOT / "build" / "gds", cell_folder=ROOT / "cells"):
    target = Path(target)
    for name in ("lib", "gds", "cdl", "verilog", "drc"):
        shutil.rmtree(target / name, ignore_errors=True)
        (target / name).mkdir(parents=True)

    for path in sorted(SOURCE.iterdir()):
        if path.name != "config.mk":
            shutil.copy(path, target / path.name)
    config = written_config((SOURCE / "config.mk").read_text())
    (target / "config.mk").write_text(config)
    tech = layer_pitches(pdk(TECH_LEF).read_text())
    (target / "make_tracks.tcl").write_text(tracks_tcl(tracks(tech)))

    site_lef = Path(lef_folder) / site.FILE_NAME
    if not site_lef.is_file():
        raise PlatformError(f"{site_lef} is missing")
    cells = sorted(Path(lef_folder).glob("elmw_hv_*.lef"))
    if not cells:
        raise PlatformError(f"no cell LEF in {lef_folder}")
    lef = merged_lef(site_lef.read_text(), cells)
    (target / "elmw_hv.lef").write_text(lef)
    names = macro_names(lef)

    for path in sorted(Path(lib_folder).glob("elmw_hv_*.lib")):
        shutil.copy(path, target / "lib" / path.name)
    for name in names:
        gds = Path(gds_folder) / f"{name}.gds"
        if not gds.is_file():
            raise PlatformError(f"{gds} is missing; run make layouts first")
        shutil.copy(gds, target / "gds" / gds.name)
    (target / "cdl" / "elmw_hv.cdl").write_text(library_cdl(names, cell_folder))
    (target / "verilog" / "elmw_hv.v").write_text(library_verilog(names, cell_folder))
    (target / "drc" / "elmw_hv.drc").write_text(drc_deck(pdk(KIT_DRC)))

    lyt = pdk(KLAYOUT / "sg13g2.lyt").read_text()
    lyt, count = re.subn(r"<map-file>[^<]*</map-file>", f"<map-file>{pdk(KLAYOUT / 'sg13g2.map')}</map-file>", lyt)
    if count != 1:
        raise PlatformError("the kit's sg13g2.lyt names no single map-file")
    (target / "sg13g2.lyt").write_text(lyt)

    absent = missing(target, config)
    if absent:
        raise PlatformError(f"config.mk names files that are missing: {' '.join(absent)}")
    return target


if __name__ == "__main__":
    try:
        print(f"wrote {write(sys.argv[1] if len(sys.argv) > 1 else 'build/platform/elmw_hv')}")
    except PlatformError as error:
        sys.exit(f"platform: {error}")
