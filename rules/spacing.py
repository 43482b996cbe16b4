# ============================================================================
# spacing.py           space beside wide metal lines over parallel runs
# ============================================================================

from dataclasses import dataclass

import klayout.db

from rules import Result, Violation

# The least space is searched up to this many times the rule's space.
WINDOW = 4


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    width: float      # um, a line wider than this is wide
    run: float        # um, a parallel run longer than this counts
    space: float      # um
    exclude: str | None = None


RULES = [Rule("M1.e", "Metal1", 0.3, 1.0, 0.22), Rule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _number in range(2, 6):
    RULES.append(Rule(f"M{_number}.e", f"Metal{_number}", 0.39, 1.0, 0.24))
    RULES.append(Rule(f"M{_number}.f", f"Metal{_number}", 10.0, 10.0, 0.6))
# The kit's deck leaves inductor areas out of TM2.bR.
RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND"))

# Every device and tie of the kit draws Metal1.
REQUIRED_LAYER = "Metal1"


def options(distance, run):
    """Arguments of a projection check over runs longer than run."""
    return (distance, False, klayout.db.Metrics.Projection, None, run + 1, None, True,
            klayout.db.Region.NoOppositeFilter, klayout.db.Region.NoRectFilter, False,
            klayout.db.PropertyConstraint.IgnoreProperties,
            klayout.db.ZeroDistanceMode.NeverIncludeZeroDistance)


def wide_parts(metal, half):
    """Parts of the metal wider than twice half, by shrinking and growing back."""
    return metal.sized(-half).sized(half)


def spaces(sheet, rule):
    """Edge pairs beside wide parts closer than the search window."""
    metal = sheet.region(rule.layer)
    base = metal - sheet.region(rule.exclude) if rule.exclude else metal
    wide = wide_parts(base, sheet.units(rule.width / 2))
    narrow = metal - wide
    window = sheet.units(rule.space * WINDOW)
    run = sheet.units(rule.run)
    # A wide line's edge shields its own metal edge, so the wide pairs are checked apart.
    pairs = list(narrow.separation_check(wide, *options(window, run)).each())
    pairs += list(wide.space_check(*options(window, run)).each())
    return wide, pairs


def check(sheet, rule):
    """Result of one wide-line spacing rule."""
    meaning = (f"least space beside a line wider than {rule.width:g} um"
               f" over a run above {rule.run:g} um")
    result = Result(rule.name, rule.space, None, meaning)
    metal = sheet.region(rule.layer)
    if metal.is_empty():
        if rule.layer == REQUIRED_LAYER:
            result.error = f"no {rule.layer} shapes"
        else:
            result.meaning = f"no {rule.layer} shapes"
        return result
    wide, pairs = spaces(sheet, rule)
    if wide.is_empty():
        result.meaning = f"no {rule.layer} line wider than {rule.width:g} um"
        return result
    if not pairs:
        result.meaning = (f"no space below {rule.space * WINDOW:g} um beside a line wider than"
                          f" {rule.width:g} um over a run above {rule.run:g} um")
        return result
    result.value = sheet.microns(min(pair.distance() for pair in pairs))
    limit = sheet.units(rule.space)
    seen = set()
    for pair in sorted(pairs, key=lambda pair: (pair.distance(), str(pair.bbox()))):
        if pair.distance() >= limit:
            continue
        key = str(pair.bbox())
        if key in seen:
            continue
        seen.add(key)
        text = f"space {sheet.microns(pair.distance()):.3f} um over {sheet.box_text(pair.bbox())}"
        result.violations.append(Violation(sheet.microns(pair.distance()), text))
    return result


def check_all(sheet):
    """Results of every wide-line spacing rule."""
    return [check(sheet, rule) for rule in RULES]
