# ==============================================================
# __main__.py  Characterise every cell, write Liberty per corner
# ==============================================================

import argparse
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uglift import cells
from uglift.characterise import ngspice, tables
from uglift.characterise.plan import plan
from uglift.characterise.session import CharacterisationError, Session
from uglift.views import lef, liberty

GENERATOR = "python -m uglift.characterise"


def area(path):
    """Width times height of a LEF macro, in um2."""
    width, height = lef.read(path)["size"]
    return width * height / 1e6


def reporter(label, print_lock):
    """A progress callback that prints one session's transients."""
    start = time.monotonic()

    def report(text):
        with print_lock:
            print(f"{label}: transient {text} ({time.monotonic() - start:.0f} s)", flush=True)
    return report


def write_liberty(k, corner_name, data, out, folder):
    """Liberty of one corner and pitch from characterised data."""
    areas = {entry["name"]: area(out / f"k{k}" / "lef" / f"{entry['name']}.lef") for entry in data}
    name = f"uglift_k{k}_{corner_name}"
    path = Path(folder) / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(name, data, areas, GENERATOR))
    return path


def rewrite(k, corner_names, out, folder):
    """Liberty again from the data a characterisation left in OUT."""
    paths = []
    for corner_name in corner_names:
        saved = Path(out) / f"k{k}" / "characterise" / f"{corner_name}.json"
        if not saved.is_file():
            raise CharacterisationError(f"{saved} is missing: characterise first")
        data = json.loads(saved.read_text())
        paths.append(write_liberty(k, corner_name, data, Path(out), folder))
    return paths


def groups(names):
    """Cells by settling time, the usual one first: one session each."""
    found = {}
    for name in names:
        found.setdefault(plan(name).settle_ns, []).append(name)
    return sorted(found.items(), key=lambda item: item[0] or 0)


def characterise(k, corner, names, out, print_lock):
    """One session for each settling time: returns the Liberty path."""
    netlists = {}
    for name in names:
        path = out / f"k{k}" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise CharacterisationError(
                f"{path} is missing: run signoff extract signoff/uglift.toml -D k={k} "
                f"--to build/k{k}/extracted first")
        netlists[name] = path
    found = {}
    for settle, members in groups(names):
        suffix = f"_settle{settle:g}" if settle else ""
        label = f"k{k} {corner['name']}{suffix}"
        session = Session(corner, {name: netlists[name] for name in members})
        folder = out / f"k{k}" / "characterise" / f"{corner['name']}{suffix}"
        text = ngspice.run(session.deck(), folder, "session",
                           progress=reporter(label, print_lock))
        results = ngspice.results(text, session.expected)
        found.update({name: tables.cell(session, results, name) for name in members})
    data = [found[name] for name in names]
    folder = out / f"k{k}" / "characterise" / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{corner['name']}.json").write_text(json.dumps(data, indent=1))
    label = f"k{k} {corner['name']}"
    path = write_liberty(k, corner["name"], data, out, out / f"k{k}" / "lib")
    worst = max(entry["lone"]["delay_s"] for entry in data)
    with print_lock:
        print(f"{label}: wrote {path} (a bit with still neighbours differs by {worst * 1e12:.2f} ps at most)",
              flush=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.characterise")
    parser.add_argument("--k", type=int, nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--cells", nargs="+", default=list(cells.TIMED))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    try:
        known = ngspice.corners()
        chosen = args.corners or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise CharacterisationError(f"unknown corner {', '.join(unknown)}")
        jobs = [(k, known[name]) for k in args.k for name in chosen]
        print_lock = threading.Lock()
        failed = []
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(jobs)))) as pool:
            futures = {pool.submit(characterise, k, corner, args.cells, Path(args.out), print_lock):
                       (k, corner["name"]) for k, corner in jobs}
            for future, (k, name) in futures.items():
                try:
                    future.result()
                except (CharacterisationError, ngspice.SpiceError, liberty.LibertyError,
                        OSError) as error:
                    failed.append(f"k{k} {name}: {error}")
    except (CharacterisationError, ngspice.SpiceError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    for line in failed:
        print(f"characterise: error: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
