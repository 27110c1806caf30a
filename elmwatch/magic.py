# ----------------------------------------------------------------------------
# magic.py    Magic Tcl writer and batch runner
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import layout
from .layout import Rect
from .template import TEMPLATE

RC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
TIMEOUT = 300


class MagicError(RuntimeError):
    pass


# ---- template items that every cell carries --------------------------------

def template_shapes(cell, t=TEMPLATE):
    """Rails, tie stripes with their contacts, and NWell."""
    width, rail = cell.width, t.rail_width / 2
    shapes = [("nwell", Rect.of(*t.nwell(width)))]
    contact = t.rules["Cnt.a"] / 2
    for kind, cut, (y1, y2), centre in (("hvpsd", "hvpsc", t.ptie, 0.0), ("hvnsd", "hvnsc", t.ntie, t.height)):
        shapes.append((kind, Rect.of(0, y1, width, y2)))
        shapes += [(cut, Rect.of(x - contact, centre - contact, x + contact, centre + contact)) for x in t.metal2_tracks(width)]
    shapes.append(("metal1", Rect.of(0, -rail, width, rail)))
    shapes.append(("metal1", Rect.of(0, t.height - rail, width, t.height + rail)))
    return shapes


def rail_ports(cell, t=TEMPLATE):
    rail = t.rail_width / 2
    return [layout.Port("VDD", Rect.of(0, t.height - rail, cell.width, t.height + rail), "inout", "power"),
            layout.Port("VSS", Rect.of(0, -rail, cell.width, rail), "inout", "ground")]


def psd_hints(cell, t=TEMPLATE):
    return cell.psd if cell.psd is not None else [Rect.of(*t.psd(cell.width))]


def hints(rects):
    return " ".join(f"{value:.3f}" for rect in rects for value in (rect.x1, rect.y1, rect.x2, rect.y2))


# ---- the script ------------------------------------------------------------

def script(cell, outputs, t=TEMPLATE):
    """The Tcl that draws one cell and writes its .mag, GDS and LEF into outputs {kind: folder}."""
    layout.check(cell, t)
    width = cell.width
    psd = psd_hints(cell, t)
    ports = cell.ports + rail_ports(cell, t)
    lines = ["drc off", "snap internal", "units microns", f"load {cell.name} -silent", ""]

    lines.append("# ---- template items")
    for kind, rect in template_shapes(cell, t):
        lines += [f"box {rect.microns()}", f"paint {kind}"]

    lines += ["", "# ---- devices and wiring"]
    order = {"nwell": 0, "hvndiff": 1, "hvpdiff": 1, "hvpsd": 1, "hvnsd": 1, "poly": 2}
    for kind, rect in sorted(cell.shapes, key=lambda shape: order.get(shape[0], 3)):
        lines += [f"box {rect.microns()}", f"paint {kind}"]

    lines += ["", "# ---- ports"]
    for index, port in enumerate(ports, 1):
        lines += [f"box {port.rect.microns()}", "paint metal1",
                  f"label {port.name} c metal1",
                  f"port make {index}",
                  f"port use {port.use}",
                  f"port class {port.direction}"]

    if cell.labels:
        lines += ["", "# ---- internal nets"]
        for net, rect in cell.labels:
            lines += [f"box {rect.microns()}", f"label {net} c metal1"]

    lines += ["", "# ---- properties",
              f"property FIXED_BBOX \"0 0 {width:.3f} {t.height:.3f}\"",
              f"property MASKHINTS_THKOX \"{hints([Rect.of(*t.thkox(width))])}\"",
              f"property MASKHINTS_PSD \"{hints(psd)}\"",
              f"property LEFclass \"{cell.lef_class}\"",
              f"property LEFsite {t.site_name}",
              "property LEFsymmetry \"X Y\"",
              "property LEFsource USER", ""]

    lines += ["# ---- outputs",
              f"lef write {outputs['lef']}/{cell.name}.lef -nomaster",
              f"gds write {outputs['gds']}/{cell.name}.gds",
              f"save {outputs['mag']}/{cell.name}.mag",
              "quit -noprompt", ""]
    return "\n".join(lines)


# ---- running ---------------------------------------------------------------

def magic_binary():
    found = shutil.which(os.environ.get("MAGIC", "magic"))
    if not found:
        raise MagicError("no Magic binary on PATH (or in $MAGIC)")
    return found


def rc_file():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / RC).is_file():
        raise MagicError(f"no Magic start-up file at $PDK_ROOT/{RC}")
    return Path(root) / RC


def run(cell, build, t=TEMPLATE):
    """Draw one cell in its own run folder under build/magic and return the written files."""
    build = Path(build).resolve()
    outputs = {kind: build / kind for kind in ("mag", "gds", "lef")}
    folder = build / "magic" / cell.name
    for path in [folder, *outputs.values()]:
        path.mkdir(parents=True, exist_ok=True)
    text = script(cell, outputs, t)
    (folder / f"{cell.name}.tcl").write_text(text)
    command = [magic_binary(), "-dnull", "-noconsole", "-rcfile", str(rc_file()), f"{cell.name}.tcl"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    written = {kind: outputs[kind] / f"{cell.name}.{kind}" for kind in outputs}
    missing = [str(path) for path in written.values() if not path.is_file()]
    errors = re.findall(r"^(?:Error|.*[Ee]rror while).*$", done.stdout + done.stderr, re.M)
    if done.returncode or missing or errors:
        raise MagicError(f"{cell.name}: Magic exit {done.returncode}, missing {missing}, {errors[:3]}; see {folder}/magic.log")
    restore_hints(written["mag"], cell, t)
    # LEF 5.6 made NOWIREEXTENSIONATPIN obsolete, and readers warn on it (LEFPARS-2008)
    lef = re.sub(r"^\s*NOWIREEXTENSIONATPIN\b.*\n", "", written["lef"].read_text(), flags=re.M)
    written["lef"].write_text(f"# {cell.name}.lef, written by Magic's lef write through elmwatch.magic\n{lef}")
    return written


def restore_hints(path, cell, t=TEMPLATE):
    """Magic 8.3.629 saves mask-hint properties without their values, so they are written back in .mag units."""
    text = path.read_text()
    scale = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    unit = 0.01 * (int(scale[1]) / int(scale[2]) if scale else 1)
    values = {"MASKHINTS_THKOX": [Rect.of(*t.thkox(cell.width))], "MASKHINTS_PSD": psd_hints(cell, t)}
    for name, rects in values.items():
        numbers = " ".join(str(round(value / unit)) for rect in rects for value in (rect.x1, rect.y1, rect.x2, rect.y2))
        text = re.sub(rf"^string {name}\s*$", f"string {name} {numbers}", text, flags=re.M)
    path.write_text(text)
