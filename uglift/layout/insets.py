# ==============================================================
# insets.py  Edge insets of a built slice against its frame
# ==============================================================
"""The generator's check of a slice's left and right edges.

Every Activ, ThickGateOx and NWell shape of a shifter or iso slice keeps
its frame's inset from both side edges, except the frame's own
full-width bands.  ThickGateOx other than the band lies inside the band
or the frame's VDDL zone.  A cell that passes abuts every other cell of
its frame, including those that no signed-off array places beside it.
The insets themselves are in frame.py.
"""

from uglift.layout import frame as frames
from uglift.layout.devices import LayoutError


class InsetError(LayoutError):
    """A slice that breaks an edge inset of its frame, or one that the
    check can't judge."""


NAMES = {"activ": "Activ", "tgo": "ThickGateOx", "nwell": "NWell"}

# layers known and not judged: implant, boundary, gates and wiring
READ = {"psd", "boundary"}
UNJUDGED = {"poly", "cont", "m1", "m1.pin", "via1", "m2", "m2.pin", "via2",
            "m3", "m3.pin", "via3", "m4", "m4.pin"}


def _um(nm):
    return f"{nm / 1000:.3f}"


def _box(box):
    x0, y0, x1, y1 = box
    return f"({_um(x0)}, {_um(y0)}; {_um(x1)}, {_um(y1)})"


def _overlaps(box, others):
    return any(box[0] < o[2] and o[0] < box[2] and box[1] < o[3] and o[1] < box[3] for o in others)


def _inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def check(geometry, frame):
    """Raise InsetError naming every shape of geometry that breaks an
    edge inset of frame, or that the check can't judge."""
    where = f"{geometry.name} at k = {frame.k}"
    if frame.kind not in frames.ACTIV_INSETS:
        raise InsetError(f"{where}: the {frame.kind} frame has no edge insets to check")
    width, height = frame.width, frame.height

    # shapes the check can read
    shapes = {}
    for number, rect in enumerate(geometry.rects):
        if not isinstance(rect, tuple) or len(rect) != 5 \
                or not all(isinstance(value, int) for value in rect[1:]):
            raise InsetError(f"{where}: shape {number} is no rectangle: {rect!r}")
        layer, x0, y0, x1, y1 = rect
        if x1 <= x0 or y1 <= y0:
            raise InsetError(f"{where}: {layer} shape {number} is empty or inverted: {rect!r}")
        if layer not in NAMES and layer not in READ and layer not in UNJUDGED:
            raise InsetError(f"{where}: {layer} shape {_box(rect[1:])} is on a layer "
                             f"that the edge inset check does not know")
        shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    # the frame itself
    outline = (0, 0, width, height)
    if geometry.size != (width, height) or shapes.get("boundary") != [outline]:
        raise InsetError(f"{where} is not drawn in the {frame.kind} frame: size {geometry.size} "
                         f"and prBoundary {shapes.get('boundary')}, where the frame has {outline}")
    problems = []
    bands = {"tgo": [], "nwell": []}
    for layer, span, label in (("tgo", frame.tgo, "ThickGateOx band"),
                               ("nwell", frame.hv_nwell, "VDDH NWell band"),
                               ("nwell", frame.lv_nwell, "VDDL NWell band")):
        if span is None:
            continue
        band = (0, span[0], width, span[1])
        bands[layer].append(band)
        if band not in shapes.get(layer, []):
            problems.append(f"the frame's {label} {_box(band)} is missing")

    def keep(layer, box, inset, what):
        for side, distance in (("left", box[0]), ("right", width - box[2])):
            if distance < inset:
                problems.append(f"{NAMES[layer]} {_box(box)}{what} lies {_um(distance)} um from "
                                f"the {side} edge, inside the frame's inset of {_um(inset)} um")

    # Activ, by implant, well and oxide
    insets = frames.ACTIV_INSETS[frame.kind]
    for box in shapes.get("activ", []):
        implant = "p" if _overlaps(box, shapes.get("psd", [])) else "n"
        in_well = _overlaps(box, shapes.get("nwell", []))
        thick = _overlaps(box, shapes.get("tgo", []))
        what = (f", {implant.upper()}+ {'in an NWell' if in_well else 'outside NWell'}"
                f"{' under ThickGateOx' if thick else ''},")
        if (implant, in_well, thick) not in insets:
            problems.append(f"Activ {_box(box)}{what} has no inset in the {frame.kind} frame")
            continue
        keep("activ", box, insets[(implant, in_well, thick)], what)

    # ThickGateOx other than the band
    for box in shapes.get("tgo", []):
        if box in bands["tgo"]:
            continue
        if frame.tgo is None:
            problems.append(f"ThickGateOx {_box(box)} lies in the {frame.kind} frame, which has no oxide")
            continue
        places = [("band", band) for band in bands["tgo"]]
        if frame.lv_tgo is not None:
            places.append(("VDDL zone", frame.lv_tgo))
        if not any(_inside(box, place) for _, place in places):
            named = " and ".join(f"{label} {_box(place)}" for label, place in places)
            problems.append(f"ThickGateOx {_box(box)} lies outside the frame's oxide {named}")
        keep("tgo", box, frames.EDGE_TGO, "")

    # NWell other than the bands
    for box in shapes.get("nwell", []):
        if box not in bands["nwell"]:
            keep("nwell", box, frames.EDGE_NWELL, "")

    if problems:
        raise InsetError(f"{where} breaks the edge insets of the {frame.kind} frame:\n  "
                         + "\n  ".join(problems))
