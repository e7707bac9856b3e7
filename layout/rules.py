"""Two of the kit's layout rules, measured on our drawn cells: the substrate-tie distance (LU.b) and
the space beside wide lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

    python3 layout/rules.py build/layout/qt_ring.gds [more.gds ...]

Each cell prints its figures as name = value lines and the script exits 1 on any violation, and 2
when a layout is missing or unreadable.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layers as (layer, datatype) in the kit's GDS map
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
# a circle of this many sides, drawn inside the true one, so that the grown tie area never claims
# a point farther than the rule allows
CIRCLE_SIDES = 128


@dataclass(frozen=True)
class WideRule:
    """Space that a line wider than width_um needs over a parallel run longer than run_um."""

    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    _n = _metal[-1]
    WIDE_RULES += [WideRule(f"M{_n}.e", _metal, 0.39, 1.0, 0.24), WideRule(f"M{_n}.f", _metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(RuntimeError):
    """The layout can't be read, or holds no single top cell."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def circle(radius_dbu):
    # inscribed polygon, so every vertex lies on the circle and every edge inside it
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


@dataclass
class TieReport:
    n_areas: int
    ties: int
    uncovered_um2: float
    worst_um: float


def tie_distance(layout, top, reach_um=TIE_REACH_UM, resolution_um=0.01):
    """N+ active outside any n-well that lies farther than reach_um from a p+ substrate tie.

    The area beyond reach is exact up to the inscribed circle, and the worst distance is the smallest
    reach that leaves none, to within resolution_um.
    """
    dbu = layout.dbu
    activ, psd, nwell = region(layout, top, ACTIV), region(layout, top, PSD), region(layout, top, NWELL)
    substrate_only = db.Region(top.bbox().enlarged(db.Vector(1, 1))) - nwell - region(layout, top, PWELL_BLOCK)
    n_plus = (activ - psd - region(layout, top, NSD_BLOCK)) & substrate_only
    ties = (activ & psd) & substrate_only
    if n_plus.is_empty():
        return TieReport(0, ties.count(), 0.0, 0.0)
    uncovered = n_plus - ties.minkowski_sum(circle(reach_um / dbu)) if not ties.is_empty() else n_plus
    return TieReport(n_plus.count(), ties.count(), uncovered.area() * dbu * dbu,
                     _worst_distance(n_plus, ties, dbu, resolution_um))


def _worst_distance(n_plus, ties, dbu, resolution_um):
    """Smallest reach that covers every N+ point, found by halving the interval."""
    if ties.is_empty():
        return math.inf
    low, high = 0.0, 1.0
    while not _covered(n_plus, ties, high, dbu):
        low, high = high, 2 * high
        if high > 1e4:
            return math.inf
    while high - low > resolution_um:
        middle = (low + high) / 2
        low, high = (low, middle) if _covered(n_plus, ties, middle, dbu) else (middle, high)
    return high


def _covered(n_plus, ties, reach_um, dbu):
    reach = ties.minkowski_sum(circle(reach_um / dbu))
    return (n_plus - reach).is_empty()


@dataclass
class WideReport:
    rule: WideRule
    violations: int
    closest_um: float


def wide_spacing(layout, top, rule):
    """Places where a line narrower than the rule's space comes beside a wide part over a long run.

    The wide part is what survives shrinking the line by half the width bound and growing it back.
    closest_um is the smallest such space found, or inf where there is none.
    """
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    half = round(rule.width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    wide.merge()
    if wide.is_empty():
        return WideReport(rule, 0, math.inf)
    checked = metal.separation_check(wide, round(rule.space_um / dbu), False, db.Metrics.Euclidian, None,
                                     round(rule.run_um / dbu) + 1, None)
    closest = math.inf
    for pair in checked.each():
        closest = min(closest, pair.distance() * dbu)
    return WideReport(rule, checked.count(), closest)


def check(path):
    """Figures of one layout, and whether it meets both rules."""
    layout, top = load(path)
    tie = tie_distance(layout, top)
    lines = [f"{top.name}.tie_n_areas = {tie.n_areas}",
             f"{top.name}.tie_uncovered_um2 = {tie.uncovered_um2:.4f}",
             f"{top.name}.tie_worst_um = {tie.worst_um:.3f}"]
    good = tie.uncovered_um2 == 0.0
    for rule in WIDE_RULES:
        report = wide_spacing(layout, top, rule)
        name = rule.name.replace(".", "_")
        lines.append(f"{top.name}.{name}_violations = {report.violations}")
        good &= report.violations == 0
    return good, lines


def main(paths):
    if not paths:
        print("rules: no layout given", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            good, lines = check(path)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        print(f"{Path(path).name}: {'meets' if good else 'VIOLATES'} LU.b and the wide-line spacing rules")
        failed |= not good
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
