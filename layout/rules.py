import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_UM = 20.0            # LU.b: N+ active outside a well to its nearest substrate tie
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width_um: float          # a line strictly wider than this
    run_um: float            # over a parallel run strictly longer than this
    space_um: float


# SPACING BESIDE WIDE LINES
# Metal1 (8/0), Metal2 to Metal5 (10, 30, 50, 67), TopMetal2 (134)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
WIDE_RULES = [
    WideRule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("M1.f", ("Metal1",), 10.0, 10.0, 0.6),
    WideRule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    WideRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
]


class RuleError(RuntimeError):
    pass


def region(top, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius_dbu):
    """Polygon inscribed in the circle of this radius: the grown region never reaches past it."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(top, layout, limit_um=LATCHUP_UM):
    """N+ active in the substrate (outside NWell and PWell block) farther than limit_um from every
    pSD tap in the substrate. Returns (N+ region, the part too far)."""
    dbu = layout.dbu
    substrate = region(top, layout, NWELL) + region(top, layout, PWELL_BLOCK)
    activ = region(top, layout, ACTIV) - substrate
    psd = region(top, layout, PSD)
    n_plus = activ - psd - region(top, layout, NSD_BLOCK)
    ties = activ & psd
    # the inscribed 256-gon falls short of the circle by 1.5 nm at 20 um
    reach = ties.minkowski_sum(circle(limit_um / dbu)) if not ties.is_empty() else db.Region()
    return n_plus, n_plus - reach


def wide_spacing(top, layout, rule, dbu=None):
    """Edge pairs where a metal shape comes closer than rule.space_um to a part of a line wider than
    rule.width_um, over a parallel run longer than rule.run_um. Returns {layer: (wide parts, pairs)}."""
    dbu = dbu or layout.dbu
    half = round(rule.width_um / 2 / dbu)
    found = {}
    for name in rule.layers:
        metal = region(top, layout, METALS[name])
        # opening by half the width keeps the parts strictly wider than the width
        wide = metal.sized(-half).sized(half) & metal
        space, run = round(rule.space_um / dbu), round(rule.run_um / dbu) + 1
        # the separation check lets a wide line's own edge shield it from another wide line: those come from the space check
        pairs = metal.separation_check(wide, space, whole_edges=False, metrics=db.Metrics.Projection, min_projection=run)
        pairs += wide.space_check(space, whole_edges=False, metrics=db.Metrics.Projection, min_projection=run)
        unique = db.EdgePairs()
        for box, pair in {str(pair.bbox()): pair for pair in pairs.each()}.items():
            unique.insert(pair)
        found[name] = (wide, unique)
    return found


def check(path, cell_name=None):
    """Every rule on one cell: (lines of report, number of violations)."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    report, violations = [], 0

    n_plus, far = latchup(top, layout)
    if n_plus.is_empty():
        raise RuleError(f"{top.name} holds no N+ active outside a well, so LU.b found nothing to judge")
    far_count = far.count()
    violations += far_count
    report.append(f"LU.b: {n_plus.count()} N+ areas, {far_count} parts beyond {LATCHUP_UM:g} um of a substrate tie")
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        report.append(f"  LU.b at {box}")

    metal_seen = False
    for rule in WIDE_RULES:
        for name, (wide, pairs) in wide_spacing(top, layout, rule).items():
            metal_seen = metal_seen or not region(top, layout, METALS[name]).is_empty()
            count = pairs.count()
            violations += count
            report.append(f"{rule.name} {name}: {wide.count()} wide parts, {count} spaces under {rule.space_um:g} um")
            for pair in pairs.each():
                report.append(f"  {rule.name} {name} at {pair.bbox().to_dtype(layout.dbu)}")
    if not metal_seen:
        raise RuleError(f"{top.name} holds no metal on the checked layers")
    return report, violations


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        report, violations = check(*argv)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    print(f"violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
