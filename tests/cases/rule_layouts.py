"""Small layouts with a known answer on each side of each bound of the project's own rule script."""

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def write(path, shapes):
    """shapes: (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in shapes:
        box(cell, layout, layer, *corners)
    layout.write(str(path))
    return path


def tie():
    """A 1 um square p+ substrate tie at the origin."""
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)]


def n_plus(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top)]


# LU.b: (name, shapes, worst distance in um, meets the rule)
TIE_CASES = [
    ("near", tie() + n_plus(19.0, 0, 20, 1), 19.0, True),
    ("far", tie() + n_plus(21.0, 0, 22, 1), 21.0, False),
    # a strip that starts close and runs out of reach: its far end counts
    ("strip", tie() + n_plus(5.0, 0, 23, 1), 22.0, False),
    # diagonal: 15 um both ways from the tie's corner is 21.2 um away, which a square-grown tie would pass
    ("diagonal", tie() + n_plus(15.5, 15.5, 16, 16), 21.21, False),
    ("diagonal_near", tie() + n_plus(14.0, 14.0, 14.5, 14.5), 19.09, True),
    # the same N+ inside an n-well is not a substrate area
    ("in_well", tie() + n_plus(40.0, 0, 41, 1) + [(NWELL, 39, -1, 42, 2)], 0.0, True),
    # two areas, near first and far first, so the worst is picked either way
    ("near_far", tie() + n_plus(10.0, 0, 11, 1) + n_plus(22.0, 3, 23, 4), 22.20, False),
    ("far_near", tie() + n_plus(22.0, 3, 23, 4) + n_plus(10.0, 0, 11, 1), 22.20, False),
    ("no_tie", n_plus(0, 0, 1, 1), float("inf"), False),
]


def wide_pair(layer, width, length, space, run, narrow=0.2):
    """A wide line and a narrow one beside it over the given parallel run."""
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + narrow, run)]


# wide-line spacing: (name, shapes, rule, violates)
WIDE_CASES = [
    ("m1_close", wide_pair(METAL1, 0.5, 5, 0.20, 2), "M1.e", True),
    ("m1_apart", wide_pair(METAL1, 0.5, 5, 0.23, 2), "M1.e", False),
    ("m1_narrow", wide_pair(METAL1, 0.28, 5, 0.20, 2), "M1.e", False),
    ("m1_short_run", wide_pair(METAL1, 0.5, 5, 0.20, 0.8), "M1.e", False),
    ("m1_huge_close", wide_pair(METAL1, 12, 20, 0.5, 15), "M1.f", True),
    ("m1_huge_apart", wide_pair(METAL1, 12, 20, 0.65, 15), "M1.f", False),
    ("m1_huge_short_run", wide_pair(METAL1, 12, 20, 0.5, 8), "M1.f", False),
    ("m3_close", wide_pair(METAL3, 0.5, 5, 0.22, 2), "M3.e", True),
    ("m3_apart", wide_pair(METAL3, 0.5, 5, 0.26, 2), "M3.e", False),
    ("m3_narrow", wide_pair(METAL3, 0.36, 5, 0.22, 2), "M3.e", False),
    ("tm2_close", wide_pair(TOPMETAL2, 6, 60, 4, 55, narrow=2), "TM2.bR", True),
    ("tm2_apart", wide_pair(TOPMETAL2, 6, 60, 5.5, 55, narrow=2), "TM2.bR", False),
    ("tm2_short_run", wide_pair(TOPMETAL2, 6, 60, 4, 40, narrow=2), "TM2.bR", False),
    ("tm2_narrow", wide_pair(TOPMETAL2, 4.5, 60, 4, 55, narrow=2), "TM2.bR", False),
]
