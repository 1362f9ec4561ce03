# ==============================================================
# cli.py  Command line: build cells, models and committed views
# ==============================================================

import argparse
import os
import shutil
import sys
from pathlib import Path

from uglift import cells, segments, tech
from uglift.layout import LayoutError, build as build_layout
from uglift.layout.geometry import write_gds


def check_kit(kit):
    """Refuse a kit the generator doesn't know or PDK_ROOT doesn't hold."""
    if kit != tech.KIT:
        raise LayoutError(f"unknown kit '{kit}': this generator draws for {tech.KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    if not (Path(root) / kit).is_dir():
        raise LayoutError(f"kit {kit} is not installed under PDK_ROOT ({root})")


VIEWS = ("gds", "schematic", "lef")


def stack_warning(name):
    """Print the estimate of a stacked shifter whose stage count misses the
    rating at the typical VDDH; refuse a stage count that can't switch."""
    pairs = cells.cell(name)["pairs"]
    if pairs is None or cells.cell(name)["makes_taps"]:
        return
    try:
        line = segments.warning(tech.SUPPLIES["tt"]["VDDH"], pairs)
    except segments.SegmentError as error:
        raise LayoutError(f"{name}: {error}") from None
    if line:
        print(f"{name}: {line}", flush=True)


def build(k, names, out, kit=tech.KIT, layers="auto", views=VIEWS):
    from uglift import schematic
    from uglift.layout import column
    from uglift.views import lef

    check_kit(kit)
    out = Path(out)
    unknown = [name for name in names if name not in cells.CELLS and name not in cells.ARRAYS]
    if unknown:
        raise LayoutError(f"unknown cell or array: {', '.join(unknown)}")

    # Slices come first, because an array is assembled from their netlists.
    # Arrays outside the signed-off library land in columns/, apart from
    # the views that signoff reads.
    slices = [name for name in names if name in cells.CELLS]
    arrays = [name for name in names if name in cells.ARRAYS]
    schematics = out / f"k{k}" / "schematic"
    written, placed = {}, {}
    for name in slices + arrays:
        if name in cells.LIBRARY:
            gds = out / f"k{k}" / "gds" / f"{name}.gds"
            abstract = out / f"k{k}" / "lef" / f"{name}.lef"
            netlist_dir = schematics
        else:
            gds, abstract = (out / f"k{k}" / "columns" / f"{name}{suffix}" for suffix in (".gds", ".lef"))
            netlist_dir = gds.parent
        if name in cells.ARRAYS:
            geometry = column.build(name, k)
            placed[name] = geometry.slices
            if "schematic" in views:
                column.netlist(name, schematics, to=netlist_dir)
        else:
            stack_warning(name)
            geometry = build_layout(name, k)
            if "schematic" in views:
                schematic.netlist(name, schematics)
        used = write_gds(geometry, gds, layers)
        if "lef" in views:
            lef.write(geometry, abstract)
        written[name] = gds
        width, height = geometry.size
        print(f"{name:14s} k={k:<3d} {width / 1000:6.2f} x {height / 1000:6.2f} um  "
              f"{width * height / 1e6:8.2f} um2  layers: {used}", flush=True)

    failed = [name for name in arrays if not abutted(name, placed[name], written[name], used, k)]
    if failed:
        raise LayoutError(f"abutment problems in {', '.join(failed)}")


def abutted(name, placed, gds, used, k):
    """Abutment of an array, read back from its GDS, with the pin
    directions from the LEF text of each slice; prints the report and
    returns whether it is clean."""
    from uglift.analysis import abutment
    from uglift.views import lef

    views, slices = {}, {}
    for corner, piece in placed.items():
        if piece.name not in views:
            views[piece.name] = lef.parse(lef.text(piece), f"{piece.name} at k = {k}")
        slices[corner] = views[piece.name]
    try:
        report = abutment.check(gds, used, slices)
    except abutment.AbutmentError as error:
        raise LayoutError(f"abutment of {name} not checked: {error}") from None
    for line in report.lines():
        print(line, flush=True)
    return report.clean


def channel_column(channels, iso, k, to, name=None, kit=tech.KIT, layers="auto"):
    """A column from a channel map (U for lsup_x1, D for lsdn_x1), with
    an iso row where ISO asks for one: its GDS, schematic, LEF and
    Verilog in TO, and its abutment checked.  Returns the cell name."""
    from uglift import schematic
    from uglift.layout import column
    from uglift.views import lef, verilog

    check_kit(kit)
    try:
        entry = cells.column_entry(channels, iso)
        name = name or f"col_{channels}" + ("_iso" if iso else "")
        cells.register(name, entry)
    except KeyError as error:
        raise LayoutError(error.args[0]) from None
    to = Path(to)
    slices = list(dict.fromkeys(slice_name for row in entry["rows"] for slice_name in row))
    for slice_name in slices:
        schematic.netlist(slice_name, to / "schematic")
    geometry = column.build(name, k)
    gds = to / f"{name}.gds"
    used = write_gds(geometry, gds, layers)
    column.netlist(name, to / "schematic", to=to)
    lef.write(geometry, to / f"{name}.lef")
    verilog.write(name, to / f"{name}.v")
    width, height = geometry.size
    print(f"{name}: {len(channels)} channels, k={k}, {width / 1000:.2f} x {height / 1000:.2f} um, "
          f"{width * height / 1e6:.2f} um2, layers: {used}", flush=True)
    if not abutted(name, geometry.slices, gds, used, k):
        raise LayoutError(f"abutment problems in {name}")
    return name


def models(names, liberty, out):
    """Verilog of every cell, with path delays from one Liberty file."""
    from uglift.views import verilog

    if not Path(liberty).is_file():
        raise LayoutError(f"{liberty} is missing: characterise first")
    for name in names:
        timed = liberty if name in cells.TIMED and cells.entry(name)["outputs"] else None
        path = verilog.write(name, Path(out) / "verilog" / f"{name}.v", timed)
        print(f"{path}: delays from {timed}" if timed else f"{path}: no timing of its own")


def views(k, out):
    out = Path(out)
    copies = [(out / f"k{k}" / "lef", Path("lef") / f"k{k}", "*.lef"),
              (out / f"k{k}" / "lib", Path("lib") / f"k{k}", "*.lib"),
              (out / "verilog", Path("verilog"), "*.v")]
    for source, target, pattern in copies:
        files = sorted(source.glob(pattern))
        if not files:
            raise LayoutError(f"nothing built in {source}: run the build first")
        target.mkdir(parents=True, exist_ok=True)
        for path in files:
            shutil.copyfile(path, target / path.name)
            print(f"{path} -> {target / path.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uglift")
    commands = parser.add_subparsers(dest="command", required=True)
    b = commands.add_parser("build", help="generate GDS, schematic netlist, LEF and Verilog")
    b.add_argument("--k", type=int, required=True, help="pitch in Metal2 tracks of 0.48 um")
    b.add_argument("--cells", nargs="*", default=sorted(cells.CELLS) + sorted(cells.ARRAYS))
    b.add_argument("--out", default="build")
    b.add_argument("--kit", default=tech.KIT)
    b.add_argument("--layers", choices=["auto", "kit", "own"], default="auto")
    b.add_argument("--views", nargs="+", choices=VIEWS, default=list(VIEWS),
                   help="views to write besides the GDS, which every build writes")
    m = commands.add_parser("verilog", help="write Verilog with delays from a Liberty file")
    m.add_argument("--lib", required=True)
    m.add_argument("--cells", nargs="*", default=list(cells.LIBRARY))
    m.add_argument("--out", default="build")
    r = commands.add_parser("liberty", help="write Liberty again from the saved characterisation")
    r.add_argument("--k", type=int, required=True)
    r.add_argument("--out", default="build")
    r.add_argument("--to", help="folder of the Liberty files (default OUT/kK/lib)")
    c = commands.add_parser("column", help="build a column from a channel map: GDS, schematic, LEF "
                                           "and Verilog, with its abutment checked")
    c.add_argument("--map", required=True, dest="channels",
                   help="channels from left to right: U for lsup_x1, D for lsdn_x1 (UUDDU)")
    c.add_argument("--iso", action="store_true",
                   help="add the iso row: iso_lo_x1 over each U, iso_feed over each D")
    c.add_argument("--k", type=int, required=True, help="pitch in Metal2 tracks of 0.48 um")
    c.add_argument("--to", required=True, help="folder of the views")
    c.add_argument("--name", help="cell name (default col_MAP, and _iso with the iso row)")
    c.add_argument("--kit", default=tech.KIT)
    c.add_argument("--layers", choices=["auto", "kit", "own"], default="auto")
    commands.add_parser("library", help="print the cells and arrays that are signed off")
    v = commands.add_parser("views", help="copy built LEF, Liberty and Verilog over the committed views")
    v.add_argument("--k", type=int, required=True)
    v.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.k, args.cells, args.out, args.kit, args.layers, args.views)
        elif args.command == "column":
            channel_column(args.channels, args.iso, args.k, args.to, args.name, args.kit, args.layers)
        elif args.command == "library":
            print(*cells.LIBRARY)
        elif args.command == "verilog":
            models(args.cells, args.lib, args.out)
        elif args.command == "liberty":
            from uglift.characterise.__main__ import rewrite
            from uglift.characterise.ngspice import corners
            for path in rewrite(args.k, list(corners()), args.out,
                                args.to or Path(args.out) / f"k{args.k}" / "lib"):
                print(f"wrote {path}")
        else:
            views(args.k, args.out)
    except (LayoutError, KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"uglift: error: {error.args[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
