# ----------------------------------------------------------------------------
# site.py    the site LEF, written from the template
# ----------------------------------------------------------------------------

from pathlib import Path

from .template import TEMPLATE

# Sorts before every elmw_hv_* cell LEF, so a reader of lef/*.lef in name order meets the site first.
FILE_NAME = "elm_watch_site.lef"


def text(t=TEMPLATE):
    return "\n".join([
        f"# {FILE_NAME}, written by elmwatch.site from elmwatch/template.py",
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {t.site_name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {t.site_width:.3f} BY {t.height:.3f} ;",
        f"END {t.site_name}",
        "",
        "END LIBRARY",
        "",
    ])


def write(path, t=TEMPLATE):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(t))
    return path
