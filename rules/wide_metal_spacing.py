"""Kit rules M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR on a built GDS: the space beside a wide line.

python3 -m rules.wide_metal_spacing GDS [GDS ...]
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from rules.layout import Layout, LayoutError


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    wider_um: float
    run_um: float
    space_um: float


# values of the kit's rule table (sg13g2_tech_default.json); each holds for a width and a run strictly above
RULES = [Rule("M1.e", "Metal1", 0.3, 1.0, 0.22), Rule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    RULES += [Rule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
              Rule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
LAYERS = list(dict.fromkeys(rule.layer for rule in RULES))

# spaces up to this many times the rule are measured for the smallest-space figure
SEARCH = 4.0


@dataclass
class Space:
    rule: Rule
    space_um: float
    x_um: float
    y_um: float


def wide_part(layout: Layout, metal: db.Region, rule: Rule) -> db.Region:
    """Parts of the lines wider than the rule's threshold: an opening by half of it, as the kit's deck does.

    A line exactly at the threshold shrinks to nothing and is not wide. TopMetal2 inside IND is left out,
    as the kit's deck leaves it out of TM2.bR.
    """
    half = layout.to_dbu(rule.wider_um / 2)
    lines = metal - layout.region("IND") if rule.layer == "TopMetal2" else metal
    return lines.sized(-half).sized(half)


def spaces(layout: Layout, metal: db.Region, rule: Rule) -> list[Space]:
    """Every space from a wide part to the metal beside it, over a parallel run above the rule's, up to SEARCH times the rule."""
    wide = wide_part(layout, metal, rule)
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, layout.to_dbu(rule.space_um * SEARCH), False, db.Region.Euclidian,
                                   None, layout.to_dbu(rule.run_um) + 1, None)
    found = []
    for pair in pairs.each():
        center = pair.bbox().center()
        found.append(Space(rule, layout.to_um(pair.distance()), layout.to_um(center.x), layout.to_um(center.y)))
    return found


def check(path: str) -> tuple[int, list[str]]:
    """Violations printed for one GDS, and a summary line a layer; LayoutError if no metal layer is drawn."""
    layout = Layout(path)
    metals = {name: layout.region(name) for name in LAYERS}
    drawn = [name for name in LAYERS if not metals[name].is_empty()]
    if not drawn:
        raise LayoutError(f"{path}: none of {', '.join(LAYERS)} is drawn, the wide-metal rules measured nothing")

    violations = 0
    summary = []
    for name in drawn:
        rules = [rule for rule in RULES if rule.layer == name]
        wide_lines = 0
        nearest: Space | None = None
        for rule in rules:
            wide_lines += wide_part(layout, metals[name], rule).count()
            for space in spaces(layout, metals[name], rule):
                if space.space_um < rule.space_um - 1e-9:
                    violations += 1
                    print(f"{rule.name} violation in {layout.name} at ({space.x_um:.3f}, {space.y_um:.3f}): "
                          f"space {space.space_um:.3f} um beside a {rule.layer} line wider than {rule.wider_um:g} um "
                          f"over a run above {rule.run_um:g} um, rule {rule.space_um:g} um")
                if nearest is None or space.space_um / rule.space_um < nearest.space_um / nearest.rule.space_um:
                    nearest = space
        if nearest is not None:
            summary.append(f"{layout.name} {name}: smallest space beside a wide line {nearest.space_um:.3f} um "
                           f"at ({nearest.x_um:.3f}, {nearest.y_um:.3f}), rule {nearest.rule.name} "
                           f"{nearest.rule.space_um:g} um")
        elif wide_lines:
            summary.append(f"{layout.name} {name}: {wide_lines} wide parts, none with a neighbour over the run "
                           f"within {SEARCH:g} times the rule")
        else:
            summary.append(f"{layout.name} {name}: no line wider than {min(rule.wider_um for rule in rules):g} um")
    absent = [name for name in LAYERS if name not in drawn]
    if absent:
        summary.append(f"{layout.name}: {', '.join(absent)} not drawn")
    return violations, summary


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rules.wide_metal_spacing", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    violations = errors = 0
    for path in args.gds:
        try:
            found, summary = check(path)
        except LayoutError as error:
            errors += 1
            print(f"wide-metal error: {error}")
            continue
        violations += found
        print("\n".join(summary))

    print(f"wide-metal ({', '.join(rule.name for rule in RULES)}): {violations} violations, "
          f"{errors} layouts not measured, {len(args.gds) - errors} layouts measured")
    return 1 if violations or errors else 0


if __name__ == "__main__":
    sys.exit(main())
