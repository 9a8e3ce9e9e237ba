"""Geometric check of a finished GDS: centroids of matched groups and closure of guard rings."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tilemint import tech

CENTROID_LIMIT_NM = 5
CENTRE_LIMIT_NM = tech.GRID  # a centroid must lie less than this from the array's centre, on each axis
RING_LAYERS = (("tap", tech.TAP), ("li1", tech.LI), ("met1", tech.MET1))


class GeometryError(Exception):
    """A GDS that could not be checked at all: missing, unreadable or without a single top cell."""


@dataclass
class GroupResult:
    cell: str
    name: str
    centroids: dict = field(default_factory=dict)  # device name to gate centroid (x, y) in nm
    error_nm: float = None  # largest distance between two centroids, None when the group could not be measured
    centre: tuple = None  # (x, y) in nm, the array's centre: the middle of the box around the units' diff
    centre_offset_nm: float = None  # largest per-axis offset of a centroid from centre, None when not measured

    @property
    def ok(self):
        coincide = self.error_nm is not None and self.error_nm <= CENTROID_LIMIT_NM
        centred = self.centre_offset_nm is not None and self.centre_offset_nm < CENTRE_LIMIT_NM
        return coincide and centred

    def offsets(self):
        """(offset in nm, device, axis) of every centroid from the array's centre, on x and on y."""
        if self.centre is None:
            return []
        # Centroids are ratios of integer moments, so we round off the float noise
        # before an offset is compared with the grid step: 5 nm must not come out as 4.9999999.
        return [
            (round(abs(centroid[axis] - self.centre[axis]), 6), device, "xy"[axis])
            for device, centroid in sorted(self.centroids.items())
            for axis in (0, 1)
        ]

    def line(self):
        error = "not measured" if self.error_nm is None else f"{self.error_nm:.1f} nm"
        if self.centre_offset_nm is None:
            offset = "not measured"
        else:
            largest, device, axis = max(self.offsets(), key=lambda found: found[0])
            offset = f"{largest:.1f} nm ({device} on {axis})"
        verdict = "ok" if self.ok else "FAIL"
        return (
            f"{self.cell} group {self.name}: centroid error {error}, "
            f"largest offset from the array's centre {offset}, limit {CENTROID_LIMIT_NM} nm, {verdict}"
        )


@dataclass
class RingResult:
    cell: str
    name: str
    failures: list = field(default_factory=list)  # what was found, one sentence each

    @property
    def closed(self):
        return not self.failures

    def lines(self):
        if self.closed:
            return [f"{self.cell} ring {self.name}: closed on {', '.join(label for label, _ in RING_LAYERS)}"]
        return [f"{self.cell} ring {self.name}: FAIL, {failure}" for failure in self.failures]


@dataclass
class GeometryResult:
    path: str
    top: str
    groups: dict  # group name to GroupResult
    rings: dict  # ring name to RingResult
    problems: list  # one line each, and the file passes only when it is empty
    lines: list  # the report, as the command line prints it

    @property
    def worst_error_nm(self):
        """The largest group error, or None when there is no group or one could not be measured."""
        return self._worst("error_nm")

    @property
    def worst_centre_offset_nm(self):
        """The largest offset from an array's centre, or None when there is no group or one could not be measured."""
        return self._worst("centre_offset_nm")

    def _worst(self, figure):
        values = [getattr(group, figure) for group in self.groups.values()]
        if not values or None in values:
            return None
        return max(values)

    @property
    def passed(self):
        return not self.problems


@dataclass
class _Unit:
    cell: db.Cell
    trans: db.ICplxTrans
    device: str
    group: str
    ring: str


@dataclass
class _Ring:
    cell: db.Cell
    trans: db.ICplxTrans
    name: str


def _text(value):
    return None if value is None else str(value)


class _Checker:
    def __init__(self, path):
        self.path = str(path)
        self.layout = self._read(Path(path))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            found = "no top cell" if not tops else f"{len(tops)} top cells ({', '.join(c.name for c in tops)})"
            raise GeometryError(f"{self.path}: {found}, the check needs exactly one")
        self.top = tops[0]
        self.nm_per_unit = self.layout.dbu * 1000
        self.units, self.rings, self.problems = [], [], []
        self.spoiled_groups = set()  # groups with a unit that cannot be attributed
        self._flat = {}

    def _read(self, path):
        if not path.is_file():
            raise GeometryError(f"{self.path}: no such GDS file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            reason = " ".join(str(error).split())
            raise GeometryError(f"{self.path}: klayout cannot read it ({reason})") from None
        return layout

    # Hierarchy walk

    def walk(self, cell, trans):
        for inst in cell.each_inst():
            child = self.layout.cell(inst.cell_index)
            role = _text(inst.property(tech.PROPERTY_ROLE))
            device = _text(inst.property(tech.PROPERTY_DEVICE))
            group = _text(inst.property(tech.PROPERTY_GROUP))
            ring = _text(inst.property(tech.PROPERTY_RING))
            for element in inst.cell_inst.each_cplx_trans():
                placed = trans * element
                if role is None:
                    self.walk(child, placed)
                elif role == "unit":
                    self._add_unit(child, placed, device, group, ring)
                elif role == "ring":
                    self._add_ring(child, placed, ring)
                else:
                    self.problem(f"{self.where(child, placed)} has unknown role \"{role}\", expected \"unit\" or \"ring\"")

    def _add_unit(self, cell, trans, device, group, ring):
        if device is None:
            self.problem(f"{self.where(cell, trans)} has role \"unit\" but no device property")
            self.spoiled_groups.add(group)
            return
        if ring is None:
            self.problem(f"unit of {device}, {self.where(cell, trans)}, has no ring property, every unit device must sit in a guard ring")
        self.units.append(_Unit(cell, trans, device, group, ring))

    def _add_ring(self, cell, trans, name):
        if name is None:
            self.problem(f"{self.where(cell, trans)} has role \"ring\" but no ring property naming it")
            return
        self.rings.append(_Ring(cell, trans, name))

    # Geometry helpers

    def nm(self, value):
        return value * self.nm_per_unit

    def point(self, x, y):
        return f"({self.nm(x):g}, {self.nm(y):g})"

    def where(self, cell, trans):
        return f"instance of cell {cell.name} at {self.point(trans.disp.x, trans.disp.y)} nm in {self.top.name}"

    def problem(self, text):
        self.problems.append(f"{self.path}: {text}")

    def flat(self, cell, layer, trans):
        """The cell's shapes on a layer, with its subcells, in top-cell coordinates."""
        key = (cell.cell_index(), layer)
        if key not in self._flat:
            index = self.layout.find_layer(*layer)
            self._flat[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        return self._flat[key].transformed(trans)

    # Centroid coincidence and centring

    def check_groups(self):
        members = {}
        for unit in self.units:
            if unit.group is not None:
                members.setdefault(unit.group, {}).setdefault(unit.device, []).append(unit)

        grouped = {}
        for unit in self.units:
            grouped.setdefault(unit.device, set()).add(unit.group)
        for device, groups in sorted(grouped.items()):
            if len(groups) > 1:
                names = ", ".join("no group" if name is None else name for name in sorted(groups, key=str))
                self.problem(f"device {device} has units in more than one group ({names})")
                self.spoiled_groups.update(name for name in groups if name is not None)

        results = {}
        for name in sorted(set(members) | (self.spoiled_groups - {None})):
            result = GroupResult(self.top.name, name)
            measured = name not in self.spoiled_groups
            devices = members.get(name, {})
            result.centre = self.array_centre(name, [unit for units in devices.values() for unit in units])
            for device, units in sorted(devices.items()):
                centroid = self.gate_centroid(name, device, units)
                if centroid is None:
                    measured = False
                else:
                    result.centroids[device] = centroid
            if len(devices) == 1:
                self.problem(f"group {name} in {self.top.name} has one device ({', '.join(devices)}), a matched group needs two or more")
            if len(devices) < 2:
                measured = False
            if measured:
                points = list(result.centroids.values())
                result.error_nm = max(
                    math.dist(first, second) for i, first in enumerate(points) for second in points[i + 1:]
                )
                if result.centre is not None:
                    result.centre_offset_nm = max(offset for offset, _, _ in result.offsets())
            results[name] = result
        return results

    def array_centre(self, group, units):
        """Centre of the box around the diff of every unit, in top-cell coordinates, in nm."""
        # We box the diff rather than the whole unit cell, because a unit's gate bar and
        # contacts sit above its diff only and would move the centre off the gates in y.
        outline = db.Box()
        complete = bool(units)
        for unit in units:
            box = self.flat(unit.cell, tech.DIFF, unit.trans).bbox()
            if box.empty():
                self.problem(f"group {group}: unit of {unit.device}, {self.where(unit.cell, unit.trans)}, has no diff, so the array's centre cannot be found")
                complete = False
                continue
            outline += box
        if not complete or outline.empty():
            return None
        return (self.nm((outline.left + outline.right) / 2), self.nm((outline.bottom + outline.top) / 2))

    def gate_centroid(self, group, device, units):
        """Area-weighted centroid of poly AND diff over the device's units, in nm."""
        area_sum = x_sum = y_sum = 0
        complete = True
        for unit in units:
            gate = self.flat(unit.cell, tech.POLY, unit.trans) & self.flat(unit.cell, tech.DIFF, unit.trans)
            area, x, y = _moments(gate.merged())
            if area == 0:
                self.problem(f"group {group}: unit of {device}, {self.where(unit.cell, unit.trans)}, has no gate area (poly over diff)")
                complete = False
                continue
            area_sum, x_sum, y_sum = area_sum + area, x_sum + x, y_sum + y
        if not complete or area_sum == 0:
            return None
        return (self.nm(x_sum / area_sum), self.nm(y_sum / area_sum))

    # Guard ring closure

    def check_rings(self):
        placed = {}
        for ring in self.rings:
            placed.setdefault(ring.name, []).append(ring)
        named = {}
        for unit in self.units:
            if unit.ring is not None:
                named.setdefault(unit.ring, []).append(unit)

        results = {}
        for name in sorted(set(placed) | set(named)):
            result = RingResult(self.top.name, name)
            units = named.get(name, [])
            if name not in placed:
                devices = ", ".join(sorted({unit.device for unit in units}))
                result.failures.append(f"guard ring {name} is missing (units of {devices} name it)")
            else:
                if len(placed[name]) > 1:
                    result.failures.append(f"guard ring {name} is placed {len(placed[name])} times")
                self.check_ring(result, placed[name], units)
            results[name] = result
        return results

    def check_ring(self, result, instances, units):
        holes = {}
        for label, layer in RING_LAYERS:
            shapes = db.Region()
            for ring in instances:
                shapes += self.flat(ring.cell, layer, ring.trans)
            # Kissing corners are kept apart, because a loop closed only at a corner is not closed.
            shapes = shapes.merged(True, 0)
            count = shapes.count()
            if count == 0:
                result.failures.append(f"{label} has no shapes")
                continue
            if count > 1:
                result.failures.append(f"{label} has {count} polygons where one closed loop is needed")
                continue
            polygon = next(iter(shapes.each()))
            if polygon.holes() == 0:
                result.failures.append(f"{label} has no hole, a gap cuts the loop")
            elif polygon.holes() > 1:
                result.failures.append(f"{label} has {polygon.holes()} holes where one is needed")
            else:
                holes[label] = db.Region(db.Polygon(list(polygon.each_point_hole(0))))

        for unit in units:
            outline = unit.cell.bbox().transformed(unit.trans)
            if outline.empty():
                result.failures.append(f"unit of {unit.device}, {self.where(unit.cell, unit.trans)}, has no shapes to place in the ring")
                continue
            outside = [label for label, hole in holes.items() if not (db.Region(outline) - hole).is_empty()]
            if outside:
                corners = f"{self.point(outline.left, outline.bottom)} to {self.point(outline.right, outline.top)} nm"
                result.failures.append(f"unit of {unit.device} at {corners} lies outside the hole on {', '.join(outside)}")

    def run(self):
        self.walk(self.top, db.ICplxTrans())
        if not self.units and not self.rings:
            self.problem(f"{self.top.name} has no unit or ring instance, so there is nothing to check (are the properties written?)")
        groups = self.check_groups()
        rings = self.check_rings()

        lines = [f"{self.path}: top cell {self.top.name}, {_count(len(groups), 'group')}, {_count(len(rings), 'ring')}"]
        problems = []
        for group in groups.values():
            lines.append(group.line())
            if not group.ok:
                problems.append(group.line())
        for ring in rings.values():
            lines += ring.lines()
            if not ring.closed:
                problems += ring.lines()
        lines += self.problems
        problems += self.problems
        return GeometryResult(self.path, self.top.name, groups, rings, problems, lines)


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _moments(region):
    """Area and first moments of merged polygons, in database units."""
    area = x_moment = y_moment = 0
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for number, points in enumerate(contours):
            doubled = x_sum = y_sum = 0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                doubled += cross
                x_sum += (first.x + second.x) * cross
                y_sum += (first.y + second.y) * cross

            # Orientation differs between hull and holes, so we take the sign from the area.
            sign = (1 if doubled > 0 else -1) * (1 if number == 0 else -1)
            area += sign * doubled / 2
            x_moment += sign * x_sum / 6
            y_moment += sign * y_sum / 6
    return area, x_moment, y_moment


def check_gds(path):
    """Check one GDS and return a GeometryResult; raise GeometryError when it cannot be checked."""
    return _Checker(path).run()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tilemint.check",
        description="Check centroid coincidence and centring of matched groups and closure of guard rings in finished GDS files.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    problems = 0
    for path in arguments.files:
        try:
            result = check_gds(path)
        except GeometryError as error:
            print(error)
            problems += 1
            continue
        except Exception as error:  # a crash is a failure of the file, never a pass
            print(f"{path}: the check crashed, {type(error).__name__}: {' '.join(str(error).split())}")
            problems += 1
            continue
        for line in result.lines:
            print(line)
        problems += len(result.problems)

    print("geometry: PASS" if problems == 0 else f"geometry: FAIL ({problems} problems)")
    return 0 if problems == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
