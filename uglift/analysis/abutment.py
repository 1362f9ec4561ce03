# ==============================================================
# abutment.py  Rails, bands and pin directions at abutting frames
# ==============================================================

import argparse
import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db

from uglift import tech
from uglift.layout import layers
from uglift.views import lef

GDS_HEADER = b"\x00\x06\x00\x02"

# compared layers: short name, report name
METALS = {"m1": "Metal1", "m3": "Metal3", "m4": "Metal4"}
BANDS = {"nwell": "NWell", "tgo": "ThickGateOx"}
SIGNALS = {"m2": "Metal2"}

UNLABELLED = "unlabelled"

# Pins that meet across a top or bottom edge: one of each direction.
# Supply pins meet as rails, which the metal comparison covers.
DIRECTIONS = ("INPUT", "OUTPUT")
SUPPLY_USES = ("POWER", "GROUND")


class AbutmentError(Exception):
    """An array the check can't run on."""


@dataclass(frozen=True)
class Edge:
    vertical: bool
    first: tuple            # left or lower frame (x0, y0, x1, y1)
    second: tuple           # right or upper frame
    at: int                 # x of a vertical edge, y of a horizontal one
    start: int
    end: int


@dataclass(frozen=True)
class Pin:
    """A slice pin's stretch of a shared edge, in database units."""
    cell: str
    name: str
    direction: str          # as the LEF gives it, or None
    layer: str
    frame: tuple
    start: int
    end: int


@dataclass
class Report:
    name: str
    frames: list            # (x0, y0, x1, y1) in database units
    edges: list
    problems: list = field(default_factory=list)
    pairs: int = 0          # pins that meet across top and bottom edges

    @property
    def clean(self):
        return not self.problems

    def lines(self):
        head = f"abutment {self.name}: "
        if self.clean:
            frames = _count(len(self.frames), "frame")
            edges = _count(len(self.edges), "shared edge")
            pairs = f", {_count(self.pairs, 'pin pair')} output to input" if self.pairs else ""
            return [head + f"{frames}, {edges}{pairs}, no problem"]
        return [head + problem for problem in self.problems]


# --------------------------------------------------------------
# reading
# --------------------------------------------------------------

def _read(path):
    if not path.is_file():
        raise AbutmentError(f"no such file {path}")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise AbutmentError(f"{path} can't be opened ({error.strerror})") from None
    if header != GDS_HEADER:
        raise AbutmentError(f"{path} is not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbutmentError(f"{path} can't be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AbutmentError(f"{path} has {len(tops)} top cells, one is expected")
    return layout, tops[0]


class _Array:
    """Layers of one array GDS, flattened frame by frame on demand."""

    def __init__(self, layout, top, numbers):
        self.layout = layout
        self.top = top
        self.numbers = numbers
        self.pieces = {}

    def index(self, short):
        return self.layout.find_layer(*layers.number(short, self.numbers))

    def boundaries(self):
        index = self.index("boundary")
        return [] if index is None else list(db.Region(self.top.begin_shapes_rec(index)).each())

    def frame_pieces(self, short, frame, labelled):
        """Merged pieces of a layer clipped to a frame, with their nets."""
        key = (short, frame)
        if key in self.pieces:
            return self.pieces[key]
        box = db.Box(*frame)
        index = self.index(short)
        if index is None:
            self.pieces[key] = []
            return []

        shapes = db.Region(self.top.begin_shapes_rec_overlapping(index, box))
        clipped = (shapes & db.Region(box)).merged()
        labels = []
        text_index = self.index(short + ".text") if labelled else None
        if text_index is not None:
            texts = db.Texts(self.top.begin_shapes_rec_touching(text_index, box))
            labels = [(text.string, text.position()) for text in texts.each()]

        pieces = []
        for polygon in clipped.each():
            nets = tuple(sorted({net for net, point in labels if polygon.inside(point)}))
            pieces.append((polygon, nets))
        self.pieces[key] = pieces
        return pieces


# --------------------------------------------------------------
# frames and shared edges
# --------------------------------------------------------------

def _contains(outer, inner):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def _frames(array, dbu):
    boxes = []
    for polygon in array.boundaries():
        if not polygon.is_box():
            raise AbutmentError(f"a prBoundary shape at {_corner(_box(polygon), dbu)} is not a rectangle")
        boxes.append(_box(polygon))
    unique = sorted(set(boxes), key=lambda box: (box[1], box[0], box[3], box[2]))
    frames = [box for box in unique
              if not any(other != box and _contains(box, other) for other in unique)]
    if not frames:
        raise AbutmentError("no prBoundary box, so no slice frame")

    for box in frames:
        if boxes.count(box) > 1:
            raise AbutmentError(f"{boxes.count(box)} frames are placed at {_corner(box, dbu)}")
    for first, second in combinations(frames, 2):
        if (max(first[0], second[0]) < min(first[2], second[2])
                and max(first[1], second[1]) < min(first[3], second[3])):
            raise AbutmentError(f"frames {_corner(first, dbu)} and {_corner(second, dbu)} overlap")
    if len(frames) < 2:
        raise AbutmentError(f"one frame only, at {_corner(frames[0], dbu)}, so not an array")
    return frames


def _edges(frames):
    edges = []
    for first in frames:
        for second in frames:
            if first[2] == second[0]:
                start, end = max(first[1], second[1]), min(first[3], second[3])
                if start < end:
                    edges.append(Edge(True, first, second, first[2], start, end))
            if first[3] == second[1]:
                start, end = max(first[0], second[0]), min(first[2], second[2])
                if start < end:
                    edges.append(Edge(False, first, second, first[3], start, end))
    return edges


def _groups(frames, edges):
    """Frames joined through shared edges, as lists."""
    group = {frame: index for index, frame in enumerate(frames)}
    for edge in edges:
        old, new = group[edge.second], group[edge.first]
        for frame, label in group.items():
            if label == old:
                group[frame] = new
    found = {}
    for frame in frames:
        found.setdefault(group[frame], []).append(frame)
    return list(found.values())


def _box(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top)


# --------------------------------------------------------------
# comparison at one edge
# --------------------------------------------------------------

def _spans(polygon, edge):
    """Stretches of a piece's outline lying on the shared edge."""
    if edge.vertical:
        line = db.Edge(edge.at, edge.start, edge.at, edge.end)
    else:
        line = db.Edge(edge.start, edge.at, edge.end, edge.at)
    spans = []
    for part in (db.Edges(polygon) & db.Edges(line)).merged().each():
        if edge.vertical:
            spans.append((min(part.y1, part.y2), max(part.y1, part.y2)))
        else:
            spans.append((min(part.x1, part.x2), max(part.x1, part.x2)))
    return sorted(spans)


def _side(array, short, frame, edge, labelled):
    """(net, start, end) items of one frame at the edge, and label faults
    as (piece number, spans, fault)."""
    items, faults = [], []
    for number, (polygon, nets) in enumerate(array.frame_pieces(short, frame, labelled)):
        spans = _spans(polygon, edge)
        if not spans:
            continue
        if not labelled:
            net = None
        elif not nets:
            net = UNLABELLED
            faults.append((number, spans, "has no label"))
        elif len(nets) > 1:
            net = "+".join(nets)
            faults.append((number, spans, f"has labels of {len(nets)} nets ({', '.join(nets)})"))
        else:
            net = nets[0]
        items += [(net, start, end) for start, end in spans]
    return items, faults


def _clusters(first, second):
    """Unmatched items of both sides, grouped where their spans overlap."""
    tagged = sorted([(start, end, 0, net) for net, start, end in set(first) - set(second)]
                    + [(start, end, 1, net) for net, start, end in set(second) - set(first)],
                    key=lambda item: (item[0], item[1], item[2], str(item[3])))
    clusters = []
    reach = None
    for start, end, side, net in tagged:
        if not clusters or start >= reach:
            clusters.append(([], []))
            reach = end
        clusters[-1][side].append((net, start, end))
        reach = max(reach, end)
    return clusters


def _compare(array, short, name, edge, labelled, dbu, reported):
    """Problems at one edge.  A label fault of a piece is reported at the
    first edge it reaches and recorded in REPORTED."""
    head = (f"{_corner(edge.first, dbu)} and {_corner(edge.second, dbu)}, "
            f"{'x' if edge.vertical else 'y'} = {_um(edge.at, dbu)}, {name}: ")
    problems = []
    sides = []
    for frame in (edge.first, edge.second):
        items, faults = _side(array, short, frame, edge, labelled)
        sides.append(items)
        for number, spans, fault in faults:
            if (short, frame, number) in reported:
                continue
            reported.add((short, frame, number))
            where = ", ".join(_span(start, end, dbu) for start, end in spans)
            problems.append(head + f"piece at {where} on {_corner(frame, dbu)} {fault}")

    for cluster in _clusters(*sides):
        listed = []
        for frame, items in zip((edge.first, edge.second), cluster):
            text = ", ".join(_item(item, dbu) for item in items) or "nothing"
            listed.append(f"{text} on {_corner(frame, dbu)}")
        problems.append(head + " against ".join(listed))
    return problems


# --------------------------------------------------------------
# pin directions
# --------------------------------------------------------------

def _views(slices, frames, edges, dbu):
    """The LEF of each frame, read and checked against the frame.

    SLICES maps a frame's lower left corner, in database units, to the
    LEF of the slice placed there: a dict as lef.read gives it, or a
    path.  Every frame at a top or bottom edge needs one."""
    stacked = {frame for edge in edges if not edge.vertical for frame in (edge.first, edge.second)}
    if slices is None:
        if stacked:
            corners = ", ".join(_corner(frame, dbu) for frame in sorted(stacked)[:2])
            raise AbutmentError(f"frames share a top or bottom edge (at {corners}), and no slice "
                                f"views give the directions of their pins")
        return {}
    by_corner = {frame[:2]: frame for frame in frames}
    views = {}
    for corner, view in slices.items():
        corner = tuple(corner)
        if corner not in by_corner:
            raise AbutmentError(f"a slice view is given at {_corner(corner, dbu)}, where no frame starts")
        if not isinstance(view, dict):
            try:
                view = lef.read(view)
            except (OSError, lef.LefError) as error:
                raise AbutmentError(f"slice view at {_corner(corner, dbu)} can't be read: {error}") from None
        frame = by_corner[corner]
        size = tuple(_units(value, dbu) for value in view["size"])
        if size != (frame[2] - frame[0], frame[3] - frame[1]):
            raise AbutmentError(f"{view['name']} is {_um(size[0], dbu)} x {_um(size[1], dbu)} um, the "
                                f"frame at {_corner(frame, dbu)} is "
                                f"{_um(frame[2] - frame[0], dbu)} x {_um(frame[3] - frame[1], dbu)} um")
        views[frame] = view
    missing = sorted(stacked - set(views))
    if missing:
        raise AbutmentError(f"no slice view gives the pins of the frame at {_corner(missing[0], dbu)}")
    return views


def _units(nm, dbu):
    """LEF nanometres in database units, which must be whole."""
    value = nm / (dbu * 1000)
    if abs(value - round(value)) > 1e-9:
        raise AbutmentError(f"{nm} nm is off the database grid of {dbu} um")
    return round(value)


def _edge_pins(view, frame, edge, dbu):
    """Pins of a frame's slice that reach the edge, with their stretch of it."""
    at = edge.at - frame[1]
    pins = []
    for name, layers in view["pins"].items():
        if view["uses"].get(name) in SUPPLY_USES:
            continue
        for layer, boxes in layers.items():
            for box in boxes:
                x0, y0, x1, y1 = (_units(value, dbu) for value in box)
                start, end = max(x0 + frame[0], edge.start), min(x1 + frame[0], edge.end)
                if y0 <= at <= y1 and start < end:
                    pins.append(Pin(view["name"], name, view["directions"].get(name), layer,
                                    frame, start, end))
    return pins


def _pin(pin, dbu):
    return f"{pin.name} of {pin.cell} on {_corner(pin.frame, dbu)}"


def _compare_pins(array, views, edge, dbu):
    """Problems of the pins that meet at one top or bottom edge, and the
    number of pairs that meet as they should.  Signal metal that reaches
    the edge must lie under a pin of its slice."""
    head = f"{_corner(edge.first, dbu)} and {_corner(edge.second, dbu)}, y = {_um(edge.at, dbu)}, pins: "
    lower = _edge_pins(views[edge.first], edge.first, edge, dbu)
    upper = _edge_pins(views[edge.second], edge.second, edge, dbu)
    problems = []
    for frame, pins in ((edge.first, lower), (edge.second, upper)):
        for short, layer in SIGNALS.items():
            drawn, _ = _side(array, short, frame, edge, False)
            covered = sorted((pin.start, pin.end) for pin in pins if pin.layer == layer)
            for _, start, end in drawn:
                reach = start
                for pin_start, pin_end in covered:
                    if pin_start <= reach < pin_end:
                        reach = pin_end
                if reach < end:
                    problems.append(head + f"{layer} at {_span(start, end, dbu)} on {_corner(frame, dbu)} "
                                    f"belongs to no pin of {views[frame]['name']}")
    for pin in lower + upper:
        where = f"{_pin(pin, dbu)} at {_span(pin.start, pin.end, dbu)}"
        if pin.direction is None:
            problems.append(head + f"{where} has no direction")
        elif pin.direction not in DIRECTIONS:
            problems.append(head + f"{where} has direction {pin.direction}, neither INPUT nor OUTPUT")

    pairs = 0
    met = set()
    for below in lower:
        for above in upper:
            start, end = max(below.start, above.start), min(below.end, above.end)
            if below.layer != above.layer or start >= end:
                continue
            met.update((below, above))
            if below.direction not in DIRECTIONS or above.direction not in DIRECTIONS:
                continue
            if below.direction == above.direction:
                kind = "two outputs" if below.direction == "OUTPUT" else "two inputs"
                problems.append(head + f"{_pin(below, dbu)} and {_pin(above, dbu)} meet at "
                                f"{_span(start, end, dbu)}, {kind}")
            else:
                pairs += 1
    for pin, other in [(pin, edge.second) for pin in lower] + [(pin, edge.first) for pin in upper]:
        if pin not in met:
            problems.append(head + f"{_pin(pin, dbu)} at {_span(pin.start, pin.end, dbu)} "
                            f"meets no pin on {_corner(other, dbu)}")
    return problems, pairs


# --------------------------------------------------------------
# formatting
# --------------------------------------------------------------

def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _corner(box, dbu):
    return f"({_um(box[0], dbu)}, {_um(box[1], dbu)})"


def _span(start, end, dbu):
    return f"{_um(start, dbu)}-{_um(end, dbu)}"


def _item(item, dbu):
    net, start, end = item
    span = _span(start, end, dbu)
    return span if net is None else f"{net} {span}"


# --------------------------------------------------------------
# check
# --------------------------------------------------------------

def check(path, source="auto", slices=None):
    """Abutment report of one flat array GDS, read with a layer map source.

    SLICES gives the LEF of the slice in each frame (see _views), from
    which the pins that meet across a top or bottom edge take their
    directions."""
    path = Path(path)
    try:
        _, numbers = layers.layer_map(source)
    except (RuntimeError, ValueError) as error:
        raise AbutmentError(str(error)) from None
    layout, top = _read(path)
    dbu = layout.dbu
    array = _Array(layout, top, numbers)

    frames = _frames(array, dbu)
    edges = _edges(frames)
    if not edges:
        raise AbutmentError(f"{len(frames)} frames and no shared edge, so not an array")
    groups = _groups(frames, edges)
    if len(groups) > 1:
        corners = ", ".join(_corner(group[0], dbu) for group in groups)
        raise AbutmentError(f"the frames fall into {len(groups)} groups that share no edge, "
                            f"so not one array (first frames at {corners})")

    views = _views(slices, frames, edges, dbu)
    report = Report(path.stem, frames, edges)
    reported = set()
    for edge in edges:
        for short, name in METALS.items():
            report.problems += _compare(array, short, name, edge, True, dbu, reported)
        for short, name in {**BANDS, **SIGNALS}.items():
            report.problems += _compare(array, short, name, edge, False, dbu, reported)
        if not edge.vertical:
            problems, pairs = _compare_pins(array, views, edge, dbu)
            report.problems += problems
            report.pairs += pairs
    return report


def slice_option(text):
    """X,Y,LEF of the command line: a frame corner in um and a LEF path."""
    parts = text.split(",", 2)
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"'{text}' is not X,Y,LEF")
    try:
        x, y = (round(float(part) / tech.DBU_UM) for part in parts[:2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' does not start with a corner in um") from None
    return (x, y), Path(parts[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.analysis.abutment",
                                     description="Abutment check of flat array GDS files")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--layers", choices=("auto", "kit", "own"), default="auto",
                        help="layer map the GDS was written with (default auto)")
    parser.add_argument("--slice", action="append", type=slice_option, default=[],
                        metavar="X,Y,LEF",
                        help="LEF of the slice whose frame starts at X,Y um, for the pin directions; "
                             "needed for every frame at a top or bottom edge")
    args = parser.parse_args(argv)
    slices = dict(args.slice) if args.slice else None

    status = 0
    for path in args.gds:
        try:
            report = check(path, args.layers, slices)
        except AbutmentError as error:
            print(f"abutment {path.stem}: not checked, {error}")
            status = 2
            continue
        except Exception as error:
            # Catch a crash here, since an uncaught exception exits 1,
            # which means the array has problems.
            print(f"abutment {path.stem}: not checked, {type(error).__name__}: {error}")
            status = 2
            continue
        for line in report.lines():
            print(line)
        if not report.clean:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
