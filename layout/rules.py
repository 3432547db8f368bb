#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype) from the kit's sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LATCH-UP TIES
TIE_REACH = 20.0  # um, LU.b
CIRCLE_POINTS = 256  # the disk falls short of the true circle by 1.5 nm at 20 um
DISTANCE_STEP = 0.005  # um, the drawing grid


# WIDE-METAL SPACING
# From SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25.
@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float  # the line is wider than this
    run: float  # over a parallel run longer than this
    space: float
    exempt: tuple = None  # layer whose area is not checked


SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
                 SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                      SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exempt=IND))

LOOK_FACTOR = 2  # the smallest space is reported up to twice the rule's space


class RuleError(Exception):
    pass


@dataclass
class Result:
    cell: str
    rule: str
    passed: bool
    figure: float = None  # um, worst distance to a tie or worst space
    count: int = 0
    text: str = ""
    places: list = field(default_factory=list)


class Cell:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        if path.stat().st_size == 0:
            raise RuleError(f"{path}: empty file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: not readable as a layout ({error})") from None

        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def to_dbu(self, um):
        return int(round(um / self.dbu))

    def place(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


# N+ ACTIV IN PWELL TO A SUBSTRATE TIE
# Every part of the N+ area is held to the reach of a round disk. The kit's deck flags only
# N+ shapes that touch no tie's reach at all, and it grows the ties in octagon steps.

def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
              for step in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(cell, area, ties, reach):
    return area - ties.minkowski_sum(disk(cell.to_dbu(reach)))


def farthest_distance(cell, area, ties):
    low, high = 0.0, (area + ties).bbox().perimeter() * cell.dbu / 2 + 1
    while high - low > DISTANCE_STEP:
        middle = (low + high) / 2
        if uncovered(cell, area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


# Derived layers as in SG13G2 Layout Rules, section 4.2, and the kit's DRC deck.
def latchup(cell):
    activ = cell.region(ACTIV)
    psd = cell.region(PSD)
    nwell = cell.region(NWELL)
    not_pwell = nwell + cell.region(PWELL_BLOCK)

    n_plus = activ - psd - cell.region(NSD_BLOCK)
    n_plus_in_pwell = n_plus - not_pwell
    ties = (activ & psd) - not_pwell

    # A P+ gate outside NWell would be counted as a substrate tie, so the rule cannot be judged.
    stray_gates = (cell.region(GATPOLY) & activ & psd) - nwell
    if not stray_gates.is_empty():
        raise RuleError(f"{cell.name}: P+ Activ under GatPoly outside NWell at "
                        f"{cell.place(stray_gates.bbox())}")

    if n_plus_in_pwell.is_empty():
        return Result(cell.name, "LU.b", True, text="no N+ Activ outside NWell")

    if ties.is_empty():
        places = [cell.place(polygon.bbox()) for polygon in n_plus_in_pwell.merged().each()]
        return Result(cell.name, "LU.b", False, count=len(places), places=places,
                      text="no substrate tie for the N+ Activ outside NWell")

    worst = farthest_distance(cell, n_plus_in_pwell, ties)
    far = uncovered(cell, n_plus_in_pwell, ties, TIE_REACH).merged()
    places = [cell.place(polygon.bbox()) for polygon in far.each()]
    return Result(cell.name, "LU.b", not places, figure=worst, count=len(places), places=places,
                  text=f"worst N+ Activ to substrate tie {worst:.3f} um, limit {TIE_REACH:g} um")


# WIDE-METAL SPACING

# Shielding is off because with it KLayout misses the notch between a wide line and a narrow
# arm of the same polygon.
def spaces(cell, metal, wide, rule, limit):
    return metal.separation_check(wide, cell.to_dbu(limit), metrics=db.Metrics.Euclidian,
                                  min_projection=cell.to_dbu(rule.run) + 1, shielded=False)


def wide_spacing(cell, rule):
    metal = cell.region(METALS[rule.layer])
    if metal.is_empty():
        return Result(cell.name, rule.name, True, text=f"no {rule.layer} drawn")

    lines = metal - cell.region(rule.exempt) if rule.exempt else metal
    half = cell.to_dbu(rule.width / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(cell.name, rule.name, True, text=f"no {rule.layer} line wider than {rule.width:g} um")

    errors = list(spaces(cell, metal, wide, rule, rule.space).each())
    places = [f"{pair.distance() * cell.dbu:.3f} um at {cell.place(pair.bbox())}" for pair in errors]
    if errors:
        worst = min(pair.distance() for pair in errors) * cell.dbu
        return Result(cell.name, rule.name, False, figure=worst, count=len(errors), places=places,
                      text=f"{len(errors)} violations, worst space {worst:.3f} um, limit {rule.space:g} um")

    nearby = [pair.distance() for pair in spaces(cell, metal, wide, rule, LOOK_FACTOR * rule.space).each()]
    if not nearby:
        return Result(cell.name, rule.name, True,
                      text=f"0 violations, no space under {LOOK_FACTOR * rule.space:g} um")
    smallest = min(nearby) * cell.dbu
    return Result(cell.name, rule.name, True, figure=smallest,
                  text=f"0 violations, smallest space {smallest:.3f} um, limit {rule.space:g} um")


# ONE CELL

def judge(path):
    cell = Cell(path)

    drawn = {name: not cell.region(layer).is_empty() for name, layer in METALS.items()}
    devices = not (cell.region(ACTIV) + cell.region(GATPOLY)).is_empty()
    if not devices and not any(drawn.values()):
        raise RuleError(f"{cell.name}: nothing on Activ, GatPoly or any metal")
    if devices and not drawn["Metal1"]:
        raise RuleError(f"{cell.name}: no Metal1 where devices are drawn")

    return [latchup(cell)] + [wide_spacing(cell, rule) for rule in SPACING_RULES]


def main(arguments):
    if not arguments:
        print("usage: rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2

    failed = unjudged = 0
    for path in arguments:
        try:
            results = judge(path)
        except RuleError as error:
            print(f"ERROR  {error}")
            unjudged += 1
            continue
        for result in results:
            print(f"{result.cell:<16} {result.rule:<7} {'pass' if result.passed else 'FAIL'}  {result.text}")
            for place in result.places:
                print(f"{'':<16} {result.rule:<7}       {place}")
            failed += not result.passed

    if unjudged:
        print(f"RULES ERROR: {unjudged} of {len(arguments)} files not judged, {failed} rules failed")
        return 2
    if failed:
        print(f"RULES FAIL: {failed} rules failed")
        return 1
    print(f"RULES PASS: {len(arguments)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
