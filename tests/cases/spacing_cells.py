# ----------------------------------------------------------------------------
# spacing_cells.py    toy cells drawn for the spacing tests
# ----------------------------------------------------------------------------

import klayout.db as db

# SG13G2 GDS numbers, typed from the kit's layer table rather than taken from the code under test
LAYERS = {
    "activ":    (1, 0),
    "poly":     (5, 0),
    "cont":     (6, 0),
    "metal1":   (8, 0),
    "label":    (8, 25),
    "metal2":   (10, 0),
    "via1":     (19, 0),
    "boundary": (189, 4),
}

HEIGHT = 5.04
SITE   = 0.48
SITES  = 10
WIDTH  = SITES * SITE
CUT    = 0.16
LAND   = 0.26
SQUARE = 0.5


# ---- pieces ------------------------------------------------------------------

def square(x, y, side):
    return (x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def tap(net, x, y):
    """A contact under a labelled Metal1 landing."""
    return [("cont", square(x, y, CUT)), ("metal1", square(x, y, LAND)), ("label", net, x, y)]


def node(net, x1, y1, x2, y2):
    """A diffusion tapped at its centre."""
    return [("activ", (x1, y1, x2, y2))] + tap(net, (x1 + x2) / 2, (y1 + y2) / 2)


# ---- cells -------------------------------------------------------------------

def pair(gap, rise=0.0):
    """A and B, B gap to the right of A and raised by rise."""
    return node("A", 1.0, 1.0, 1.5, 1.5) + node("B", 1.5 + gap, 1.0 + rise, 2.0 + gap, 1.5 + rise)


def three():
    """B 1.0 um right of A, C 2.0 um above A."""
    return node("A", 1.0, 1.0, 1.5, 1.5) + node("B", 2.5, 1.0, 3.0, 1.5) + node("C", 1.0, 3.5, 1.5, 4.0)


def floating():
    """A, and F whose only contact lands on gate poly."""
    return node("A", 1.0, 1.0, 1.5, 1.5) + [("poly", (2.6, 0.8, 3.4, 4.2))] + tap("F", 3.0, 3.0)


def over_metal2(second_via=True):
    """R labelled on a Metal1 island that meets its diffusion only over Metal2."""
    items = node("A", 0.5, 1.0, 1.0, 1.5) + [
        ("activ",  (3.0, 1.0, 3.5, 1.5)),
        ("cont",   square(3.25, 1.25, CUT)),
        ("metal1", (3.12, 1.12, 3.38, 4.2)),
        ("metal1", (0.9, 3.8, 1.4, 4.2)),
        ("label",  "R", 1.15, 4.0),
        ("via1",   (1.05, 3.9, 1.25, 4.1)),
        ("metal2", (0.95, 3.8, 3.4, 4.2)),
    ]
    return items + ([("via1", (3.15, 3.9, 3.35, 4.1))] if second_via else [])


def gate_split():
    """One Activ crossed by a 0.45 um gate, S tapped left of it and D right of it."""
    return [("activ", (0.6, 1.0, 2.2, 1.6)), ("poly", (1.2, 0.8, 1.65, 1.8))] + tap("S", 0.9, 1.3) + tap("D", 1.925, 1.3)


def near(side, gap):
    """T, a square diffusion gap from one edge and more than 2 um from the other three."""
    middle_x, middle_y = (WIDTH - SQUARE) / 2, (HEIGHT - SQUARE) / 2
    x1, y1 = {"left":   (gap, middle_y),
              "right":  (WIDTH - gap - SQUARE, middle_y),
              "bottom": (middle_x, gap),
              "top":    (middle_x, HEIGHT - gap - SQUARE)}[side]
    return node("T", x1, y1, x1 + SQUARE, y1 + SQUARE)


# ---- writing -----------------------------------------------------------------

def write(path, name, items, boundary=(0, 0, WIDTH, HEIGHT)):
    """One flat cell in a GDS at path, with a prBoundary unless boundary is None."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary is not None:
        top.shapes(layout.layer(*LAYERS["boundary"])).insert(db.DBox(*boundary))
    for item in items:
        if item[0] == "label":
            _, text, x, y = item
            top.shapes(layout.layer(*LAYERS["label"])).insert(db.DText(text, x, y))
        else:
            top.shapes(layout.layer(*LAYERS[item[0]])).insert(db.DBox(*item[1]))
    layout.write(str(path))
    return path
