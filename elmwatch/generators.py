# ----------------------------------------------------------------------------
# generators.py    layouts of the row cells
# ----------------------------------------------------------------------------

from .layout import Cell, Port, Rect
from .settoff import settoff_1
from .template import TEMPLATE, snap

T = TEMPLATE
RULE = T.rules

CONTACT   = RULE["Cnt.a"]
ENCLOSURE = RULE["Cnt.c"]
TO_GATE   = RULE["Cnt.f"]
EXTENSION = RULE["Act.c"]
POLY_CAP  = RULE["Gat.c"]
ENDCAP    = RULE["M1.c1"]
GATE_PAD  = CONTACT / 2 + RULE["Cnt.d"]
WIRE_HALF = RULE["M1.a"] / 2
SPACE     = RULE["M1.b"]
LONG_HALF, SHORT_HALF = (side / 2 for side in T.landing())
LENGTH    = 0.45
PIN_HALF  = 0.12

# ---- device sizes, from the sizing run -------------------------------------

SIZES = {
    "elmw_hv_inv_1": {"wn": 0.64, "wp": 1.74},
    "elmw_hv_buf_1": {"wn1": 0.44, "wp1": 1.40, "wn": 0.64, "wp": 1.74},
    "elmw_hv_tie_1": {"wn": 0.50, "wp": 1.00},
}


# ---- building blocks -------------------------------------------------------

class Row:
    """One diffusion strip: contacts and gates side by side from x = left."""

    def __init__(self, kind, y1, y2, left, pattern):
        self.kind, self.y1, self.y2 = kind, y1, y2
        self.spans, x = [], left
        for item in pattern:
            if item in "cC":
                if not self.spans:
                    x += ENCLOSURE
                else:
                    x += TO_GATE if item == "c" else RULE["Gat.d"] + ENCLOSURE
                self.spans.append(("c", x, x + CONTACT))
                x += CONTACT
            else:
                x += TO_GATE if self.spans else EXTENSION
                self.spans.append(("g", x, x + LENGTH))
                x += LENGTH
        x += ENCLOSURE if pattern[-1] in "cC" else EXTENSION
        self.left, self.right = left, snap(x)

    def contacts(self):
        return [(x1, x2) for kind, x1, x2 in self.spans if kind == "c"]

    def gates(self):
        return [(x1, x2) for kind, x1, x2 in self.spans if kind == "g"]

    def shapes(self):
        diff, fet, cut = {"n": ("hvndiff", "hvnfet", "hvndc"), "p": ("hvpdiff", "hvpfet", "hvpdc")}[self.kind]
        found = [(diff, Rect.of(self.left, self.y1, self.right, self.y2))]
        found += [(fet, Rect.of(x1, self.y1, x2, self.y2)) for x1, x2 in self.gates()]
        found += [(cut, self.contact(x1)) for x1, _ in self.contacts()]
        return found

    def contact(self, x1):
        return Rect.of(x1, self.y1 + ENCLOSURE, x1 + CONTACT, self.y2 - ENCLOSURE)

    def metal(self, index, x2=None, down=None, up=None):
        """Metal1 over contact column index, grown right to x2 and stretched to y = down or up."""
        left, right = self.contacts()[index]
        y1, y2 = self.y1 + ENCLOSURE - ENDCAP, self.y2 - ENCLOSURE + ENDCAP
        return ("metal1", Rect.of(left, y1 if down is None else down,
                                  right if x2 is None else x2, y2 if up is None else up))


def nmos(width, left, pattern):
    return Row("n", T.nmos_band[0], T.nmos_band[0] + width, left, pattern)


def pmos(width, left, pattern):
    return Row("p", T.pmos_band[1] - width, T.pmos_band[1], left, pattern)


def centred_on(x):
    """The left end of a contact-gate-contact diffusion whose gate is centred on x."""
    return snap(x - LENGTH / 2 - TO_GATE - CONTACT - ENCLOSURE)


def gate_poly(x1, x2, y1, y2):
    """Poly of one gate column from y1 to y2; the channels are painted over it as fets."""
    return ("poly", Rect.of(x1, y1, x2, y2))


def poly_contact(x, y):
    half = CONTACT / 2
    return ("pc", Rect.of(x - half, y - half, x + half, y + half))


def track(j):
    return T.metal1_track(j)


def wiring(shapes, nrow, prow, gates):
    """Device shapes and the gate poly that runs from below nrow to above prow for each gate x-span."""
    found = nrow.shapes() + prow.shapes()
    for x1, x2 in gates:
        found.append(gate_poly(x1, x2, nrow.y1 - POLY_CAP, prow.y2 + POLY_CAP))
    return found + shapes


def one_stage(name):
    """An nmos and a pmos of one gate each, the gate centred on the second Metal2 track."""
    size = SIZES[name]
    left = centred_on(T.metal2_track(1))
    nrow, prow = nmos(size["wn"], left, "cgc"), pmos(size["wp"], left, "cgc")
    (g1, g2), = nrow.gates()
    return nrow, prow, g1, g2, snap((g1 + g2) / 2)


# ---- cells -----------------------------------------------------------------

def inv_1():
    nrow, prow, g1, g2, middle = one_stage("elmw_hv_inv_1")
    (source, _), (drain, _) = nrow.contacts()
    out_x2 = T.metal2_track(2) + SHORT_HALF
    a = Rect.of(source, track(5) - PIN_HALF, drain - SPACE, track(5) + PIN_HALF)
    shapes = wiring([
        nrow.metal(0, down=0),
        prow.metal(0, up=T.height),
        poly_contact(middle, track(5)),
    ], nrow, prow, [(g1, g2)])
    ports = [Port("A", a, "input"),
             Port("Y", Rect.of(drain, nrow.y1 + ENCLOSURE - ENDCAP, out_x2, prow.y2 - ENCLOSURE + ENDCAP), "output")]
    return Cell("elmw_hv_inv_1", 3, shapes, ports)


def buf_1():
    """Two stages on one diffusion; the first is narrower, with a jog Gat.d clear of its gate."""
    size = SIZES["elmw_hv_buf_1"]
    jog = RULE["Gat.d"]
    left = 0.205
    nrow, prow = nmos(size["wn"], left, "cgCgc"), pmos(size["wp"], left, "cgCgc")
    n1, p1 = nmos(size["wn1"], left, "cg"), pmos(size["wp1"], left, "cg")
    (g1a, g1b), (g2a, g2b) = nrow.gates()
    c1, c2, c3 = nrow.contacts()
    step = snap(g1b + jog)
    low, high = track(4), track(5)
    x_out = T.metal2_track(4) + SHORT_HALF
    y_lo, y_hi = nrow.y1 + ENCLOSURE - ENDCAP, prow.y2 - ENCLOSURE + ENDCAP

    shapes = []
    for tall, short in ((nrow, n1), (prow, p1)):
        diff, fet, cut = tall.shapes()[0][0], tall.shapes()[1][0], tall.shapes()[-1][0]
        shapes += [(diff, Rect.of(step, tall.y1, tall.right, tall.y2)),
                   (diff, Rect.of(short.left, short.y1, step, short.y2)),
                   (fet, Rect.of(g1a, short.y1, g1b, short.y2)),
                   (fet, Rect.of(g2a, tall.y1, g2b, tall.y2)),
                   (cut, short.contact(c1[0])),
                   (cut, tall.contact(c2[0])),
                   (cut, tall.contact(c3[0]))]
    shapes += [
        gate_poly(g1a, g1b, n1.y1 - POLY_CAP, p1.y2 + POLY_CAP),
        gate_poly(g2a, g2b, nrow.y1 - POLY_CAP, prow.y2 + POLY_CAP),
        poly_contact(snap((g1a + g1b) / 2), high),
        poly_contact(snap((g2a + g2b) / 2), low),
        ("metal1", Rect.of(c1[0], n1.y1 + ENCLOSURE - ENDCAP, c1[1], p1.y2 - ENCLOSURE + ENDCAP)),
        ("metal1", Rect.of(c1[0], low - WIRE_HALF, snap((g2a + g2b) / 2) + CONTACT / 2 + ENDCAP, low + WIRE_HALF)),
        nrow.metal(1, down=0),
        prow.metal(1, up=T.height),
        ("metal1", Rect.of(c3[0], y_lo, x_out, y_hi)),
    ]
    a = Rect.of(snap((g1a + g1b) / 2) - CONTACT / 2 - ENDCAP, high - PIN_HALF, T.metal2_track(2) + LONG_HALF, high + PIN_HALF)
    ports = [Port("A", a, "input"), Port("X", Rect.of(c3[0], y_lo, x_out, y_hi), "output")]
    return Cell("elmw_hv_buf_1", 5, shapes, ports)


def tie_1():
    nrow, prow, g1, g2, middle = one_stage("elmw_hv_tie_1")
    (left, left_end), (right, _) = nrow.contacts()
    low, high = track(4), track(6)
    hi = Rect.of(left, low - PIN_HALF, right - SPACE, low + PIN_HALF)
    lo = Rect.of(left_end + SPACE, high - PIN_HALF, T.metal2_track(2) + SHORT_HALF, high + PIN_HALF)
    shapes = nrow.shapes() + prow.shapes() + [
        gate_poly(g1, g2, nrow.y1 - POLY_CAP, low + GATE_PAD),
        gate_poly(g1, g2, high - GATE_PAD, prow.y2 + POLY_CAP),
        poly_contact(middle, low),
        poly_contact(middle, high),
        nrow.metal(0, down=0),
        nrow.metal(1, x2=lo.x2, up=lo.y2),
        prow.metal(0, down=hi.y1),
        prow.metal(1, up=T.height),
    ]
    return Cell("elmw_hv_tie_1", 3, shapes, [Port("HI", hi, "output"), Port("LO", lo, "output")])


def fill_1():
    return Cell("elmw_hv_fill_1", 1, [], [], "CORE SPACER")


def tap_1():
    """Row end cap: a P+ column below NWell and an N+ column inside it, outer side at x = 0."""
    width = T.width_of(2)
    edge, contact = T.edge_active, CONTACT
    column_right = width - RULE["pSD.a"] - RULE["pSD.d1"]
    x = edge + ENCLOSURE + contact / 2
    p_top = T.nwell_y[0] - RULE["NW.f1"]
    n_bottom = T.nwell_y[0] + RULE["NW.e1"]
    p_column = Rect.of(edge, T.ptie[0], width - edge, p_top)
    n_column = Rect.of(edge, n_bottom, column_right, T.ntie[1])
    p_cut = Rect.of(x - contact / 2, contact / 2 + RULE["Cnt.b"], x + contact / 2, p_top - ENCLOSURE)
    n_cut = Rect.of(x - contact / 2, n_bottom + ENCLOSURE, x + contact / 2, T.height - contact / 2 - RULE["Cnt.b"])
    shapes = [
        ("hvpsd", p_column),
        ("hvnsd", n_column),
        ("hvpsc", p_cut),
        ("hvnsc", n_cut),
        ("metal1", Rect.of(p_cut.x1, 0, p_cut.x2, p_cut.y2 + ENDCAP)),
        ("metal1", Rect.of(n_cut.x1, n_cut.y1 - ENDCAP, n_cut.x2, T.height)),
    ]
    psd = [Rect.of(column_right + RULE["pSD.d1"], T.psd_band[0], width, T.psd_band[1])]
    return Cell("elmw_hv_tap_1", 2, shapes, [], "CORE WELLTAP", psd)


ALL = {f"elmw_hv_{make.__name__}": make for make in (inv_1, tap_1, fill_1, buf_1, tie_1, settoff_1)}
