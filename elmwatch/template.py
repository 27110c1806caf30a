# ----------------------------------------------------------------------------
# template.py    the fixed cell template and its rule arithmetic
# ----------------------------------------------------------------------------

import dataclasses

# ---- rules of the SG13G2 Layout Rules, in um or um2 ------------------------

RULES = {
    "NW.a":   0.62,
    "NW.c1":  0.62,
    "NW.d1":  0.62,
    "NW.e1":  0.62,
    "NW.f1":  0.62,
    "Act.a":  0.15,
    "Act.b":  0.21,
    "Act.c":  0.23,
    "TGO.a":  0.27,
    "TGO.e":  0.86,
    "Gat.b1": 0.25,
    "Gat.c":  0.18,
    "Gat.d":  0.07,
    "pSD.a":  0.31,
    "pSD.c1": 0.03,
    "pSD.d1": 0.03,
    "pSD.i1": 0.40,
    "pSD.j1": 0.40,
    "Cnt.a":  0.16,
    "Cnt.b":  0.18,
    "Cnt.c":  0.07,
    "Cnt.d":  0.07,
    "Cnt.e":  0.14,
    "Cnt.f":  0.11,
    "M1.a":   0.16,
    "M1.b":   0.18,
    "M1.c1":  0.05,
    "M1.d":   0.09,
    "M1.e":   0.22,
    "Mn.a":   0.20,
    "Mn.b":   0.21,
    "V1.a":   0.19,
    "V1.b":   0.22,
    "V1.c":   0.01,
    "V1.c1":  0.05,
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# ---- the template ----------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Template:
    site_name:      str   = "elmw_hv_site"
    site_width:     float = 0.48
    height:         float = 5.04
    metal1_pitch:   float = 0.42
    metal1_tracks:  tuple = tuple(range(2, 11))
    metal2_pitch:   float = 0.48
    metal2_offset:  float = 0.24
    rail_width:     float = 0.48
    nmos_band:      tuple = (0.58, 1.48)
    pmos_band:      tuple = (2.72, 4.46)
    nwell_y:        tuple = (2.10, 5.81)
    nwell_side:     float = 0.62
    thkox_grow:     float = 0.43
    psd_band:       tuple = (2.32, 4.86)
    tie_height:     float = 0.30
    edge_active:    float = 0.105
    edge_poly:      float = 0.125
    edge_metal1:    float = 0.09
    pin_area:       float = 0.09
    rules:          dict  = dataclasses.field(default_factory=lambda: dict(RULES))

    # ---- derived positions ----

    @property
    def ptie(self):
        return (-self.tie_height / 2, self.tie_height / 2)

    @property
    def ntie(self):
        return (self.height - self.tie_height / 2, self.height + self.tie_height / 2)

    def metal1_track(self, j):
        return snap(self.metal1_pitch * j)

    def metal2_track(self, i):
        return snap(self.metal2_offset + self.metal2_pitch * i)

    def metal2_tracks(self, width):
        return [self.metal2_track(i) for i in range(round(width / self.metal2_pitch))]

    def landing(self):
        """Metal1 under a Via1: (long side, short side)."""
        rule = self.rules
        return rule["V1.a"] + 2 * rule["V1.c1"], rule["V1.a"] + 2 * rule["V1.c"]

    def width_of(self, sites):
        return snap(sites * self.site_width)

    def nwell(self, width):
        return (-self.nwell_side, self.nwell_y[0], width + self.nwell_side, self.nwell_y[1])

    def thkox(self, width):
        grow = self.thkox_grow
        return (-grow, -grow, width + grow, self.height + grow)

    def psd(self, width):
        return (0.0, self.psd_band[0], width, self.psd_band[1])


TEMPLATE = Template()


# ---- rule arithmetic -------------------------------------------------------

def relations(t):
    """(name, rule, margin) for every relation the template rests on; a margin below zero breaks the rule."""
    rule = t.rules
    rail = t.rail_width / 2
    lowest, highest = t.metal1_track(min(t.metal1_tracks)), t.metal1_track(max(t.metal1_tracks))
    return [
        ("cell height is twelve Metal1 tracks",  "grid",   -abs(t.height - 12 * t.metal1_pitch)),
        ("site width is the Metal2 pitch",       "grid",   -abs(t.site_width - t.metal2_pitch)),
        ("Metal2 pitch holds a wire and a space", "Mn.b",  t.metal2_pitch - rule["Mn.a"] - rule["Mn.b"]),
        ("Metal2 track through the site centre", "grid",   -abs(t.metal2_offset - t.site_width / 2)),
        ("lowest Metal1 track to the VSS rail",  "M1.e",   lowest - rule["M1.a"] / 2 - rail - rule["M1.e"]),
        ("highest Metal1 track to the VDD rail", "M1.e",   t.height - rail - highest - rule["M1.a"] / 2 - rule["M1.e"]),
        ("tie stripe holds a contact",           "Cnt.c",  t.tie_height - rule["Cnt.a"] - 2 * rule["Cnt.c"]),
        ("P+ tie stripe to the nmos band",       "Act.b",  t.nmos_band[0] - t.ptie[1] - rule["Act.b"]),
        ("tie pSD to the nmos gate",             "pSD.j1", t.nmos_band[0] - t.ptie[1] - rule["pSD.c1"] - rule["pSD.j1"]),
        ("nmos band to NWell",                   "NW.d1",  t.nwell_y[0] - t.nmos_band[1] - rule["NW.d1"]),
        ("NWell over the pmos band",             "NW.c1",  t.pmos_band[0] - t.nwell_y[0] - rule["NW.c1"]),
        ("pSD band below the pmos gate",         "pSD.i1", t.pmos_band[0] - t.psd_band[0] - rule["pSD.i1"]),
        ("pSD band above the pmos gate",         "pSD.i1", t.psd_band[1] - t.pmos_band[1] - rule["pSD.i1"]),
        ("pSD band to the nmos gate",            "pSD.j1", t.psd_band[0] - t.nmos_band[1] - rule["pSD.j1"]),
        ("pSD band to the N+ tie stripe",        "pSD.d1", t.ntie[0] - t.psd_band[1] - rule["pSD.d1"]),
        ("pSD band width",                       "pSD.a",  t.psd_band[1] - t.psd_band[0] - rule["pSD.a"]),
        ("pmos band to the N+ tie stripe",       "Act.b",  t.ntie[0] - t.pmos_band[1] - rule["Act.b"]),
        ("NWell above the N+ tie stripe",        "NW.e1",  t.nwell_y[1] - t.ntie[1] - rule["NW.e1"]),
        ("NWell beside the N+ tie stripe",       "NW.e1",  t.nwell_side - rule["NW.e1"]),
        ("NWell width",                          "NW.a",   t.nwell_y[1] - t.nwell_y[0] - rule["NW.a"]),
        ("ThickGateOx over the tie stripe ends", "TGO.a",  t.thkox_grow - rule["TGO.a"]),
        ("ThickGateOx of neighbours merges",     "TGO.e",  2 * t.thkox_grow - rule["TGO.e"]),
        ("active to a side edge",                "Act.b",  2 * t.edge_active - rule["Act.b"]),
        ("GatPoly to a side edge",               "Gat.b1", 2 * t.edge_poly - rule["Gat.b1"]),
        ("Metal1 to a side edge",                "M1.b",   2 * t.edge_metal1 - rule["M1.b"]),
        ("pin area",                             "M1.d",   t.pin_area - rule["M1.d"]),
    ]


def faults(t=TEMPLATE):
    """The relations that the template breaks, as readable lines."""
    return [f"{name} breaks {rule} by {-margin:.3f} um" for name, rule, margin in relations(t) if margin < -1e-9]


def check(t=TEMPLATE):
    if found := faults(t):
        raise ValueError("template: " + "; ".join(found))
    return t

