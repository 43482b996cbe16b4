# ============================================================================
# latchup.py           LU.b, N+ areas outside NWell to substrate ties
# ============================================================================

import math

import klayout.db

from rules import Result, RulesError, Violation

NAME = "LU.b"
LIMIT = 20.0  # um
MEANING = "largest distance from N+ outside NWell to a substrate tie"

# The circle is inscribed, so a distance reads high by at most 0.004 %.
CIRCLE_POINTS = 360
BISECTIONS = 64


def substrate_areas(sheet):
    """N+ areas outside NWell and the contacted P+ ties beside them."""
    activ = sheet.region("Activ")
    psd = sheet.region("pSD")
    # PWell as the kit's deck derives it
    extent = klayout.db.Region(sheet.cell.bbox())
    digisub = sheet.region("DigiSub")
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - sheet.region("NWell") - sheet.region("PWell.block") - digisub_gap
    # N+ is Activ without pSD or nSD block
    nplus = (activ - (psd + sheet.region("nSD.block"))) & pwell
    ties = ((activ & psd) & pwell).overlapping(sheet.region("Cont"))
    return nplus, ties


def circle_points(radius):
    """Points of a polygon inscribed in a circle, from 0 degrees counter-clockwise."""
    return [(round(radius * math.cos(2 * math.pi * index / CIRCLE_POINTS)),
             round(radius * math.sin(2 * math.pi * index / CIRCLE_POINTS)))
            for index in range(CIRCLE_POINTS)]


def grown(pieces, radius):
    """Points within the radius of a convex piece, as polygons."""
    offsets = circle_points(radius)
    closed = offsets + offsets[:1]
    quarter = CIRCLE_POINTS // 4
    region = klayout.db.Region()
    for piece in pieces.each():
        if piece.is_box():
            # Rounded box built directly, as minkowski_sum is slow
            box = piece.bbox()
            centres = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
            points = [klayout.db.Point(x + dx, y + dy)
                      for corner, (x, y) in enumerate(centres)
                      for dx, dy in closed[corner * quarter:(corner + 1) * quarter + 1]]
            region.insert(klayout.db.Polygon(points))
        else:
            shape = klayout.db.Polygon([klayout.db.Point(x, y) for x, y in offsets])
            region.insert(piece.minkowski_sum(shape, True))
    return region


def uncovered(area, pieces, radius):
    """Part of the area farther than the radius from every piece."""
    if radius <= 0:
        return area - pieces
    return area - grown(pieces, radius)


def farthest(area, ties):
    """Largest distance from a point of the area to the nearest tie, in database units."""
    box = area.bbox()
    corners = [box.p1, box.p2, klayout.db.Point(box.left, box.top), klayout.db.Point(box.right, box.bottom)]
    # Upper bound: the farthest corner to one point of the best tie
    bound = min(max(corner.distance(next(tie.each_point_hull())) for corner in corners)
                for tie in ties.each())
    high = int(math.ceil(bound / math.cos(math.pi / CIRCLE_POINTS))) + 2
    window = klayout.db.Region(box.enlarged(high, high))
    pieces = ties.interacting(window).decompose_convex_to_region()
    if uncovered(area, pieces, 0).is_empty():
        return 0
    if not uncovered(area, pieces, high).is_empty():
        raise RulesError("distance bound missed, the measurement is broken")
    low = 0
    # Bisection to one database unit
    for _ in range(BISECTIONS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(area, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    else:
        raise RulesError("bisection did not close")
    return high


def check(sheet):
    """LU.b result of a layout."""
    result = Result(NAME, LIMIT, None, MEANING)
    nplus, ties = substrate_areas(sheet)
    if nplus.is_empty():
        result.error = "no N+ area outside NWell to measure"
        return result
    limit = sheet.units(LIMIT)
    worst = 0
    for polygon in nplus.each():
        area = klayout.db.Region(polygon)
        where = sheet.box_text(polygon.bbox())
        if ties.is_empty():
            result.violations.append(Violation(None, f"N+ area {where} has no substrate tie"))
            continue
        distance = farthest(area, ties)
        worst = max(worst, distance)
        if distance > limit:
            beyond = uncovered(area, ties.decompose_convex_to_region(), limit)
            text = (f"N+ area {where} reaches {sheet.microns(distance):.3f} um from a substrate tie,"
                    f" beyond {LIMIT:g} um over {sheet.box_text(beyond.bbox())}")
            result.violations.append(Violation(sheet.microns(distance), text))
    result.value = float("inf") if ties.is_empty() else sheet.microns(worst)
    return result
