# ----------------------------------------------------------------------------
# site.py    the site LEF, written from the template
# ----------------------------------------------------------------------------

from pathlib import Path

from .template import TEMPLATE


def text(t=TEMPLATE):
    return "\n".join([
        "# elmw_hv_site.lef, written by elmwatch.site from elmwatch/template.py",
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
