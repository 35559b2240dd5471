"""Liberty: write one fragment per cell x corner, merge a corner's fragments,
check written libraries (OpenSTA, Yosys, round trip) into reports/liberty.md.

    osprey-latch liberty fragment --cell sg13g2_dlhq_1 --corner tt_0p90V_25C
    osprey-latch liberty merge --out build/lib/osprey_latch_tt_0p90V_25C.lib build/lib/tt_0p90V_25C/*.lib
    osprey-latch liberty build --corners tt_0p90V_25C            # both, for every default cell
    osprey-latch liberty check --corners tt_0p90V_25C            # writes reports/liberty.md

``make lib CORNER=...`` runs the first two with file dependencies.
"""
from __future__ import annotations

import sys
from pathlib import Path

NAME = "liberty"
HELP = "write Liberty fragments (cell x corner), merge them per corner, check the libraries"


def lib_dir() -> Path:
    from ..spice import project_dir
    return project_dir() / "lib"


def fragment_path(corner: str, cell: str, base: Path | None = None) -> Path:
    return (base or lib_dir()) / corner / f"{cell}.lib"


def library_path(corner: str, base: Path | None = None) -> Path:
    from ..liberty.writer import library_name
    return (base or lib_dir()) / f"{library_name(corner)}.lib"


def add_arguments(p):
    sub = p.add_subparsers(dest="action", required=True)
    f = sub.add_parser("fragment", help="write the Liberty fragment of one cell at one corner")
    f.add_argument("--cell", required=True)
    f.add_argument("--corner", required=True)
    f.add_argument("--results", default=None, help="results JSON (default build/results/<corner>/<cell>.json)")
    f.add_argument("--out", default=None, help="fragment (default build/lib/<corner>/<cell>.lib)")
    f.add_argument("--corner-file", default=None)

    m = sub.add_parser("merge", help="merge the fragments of one corner into one library")
    m.add_argument("--out", required=True)
    m.add_argument("fragments", nargs="+")

    b = sub.add_parser("build", help="fragments and merged library for cells x corners (no dependency check)")
    b.add_argument("--cells", default="default")
    b.add_argument("--corners", default="default")
    b.add_argument("--corner-file", default=None)
    b.add_argument("--results-dir", default=None, help="results base folder (default build/results)")
    b.add_argument("--out-dir", default=None, help="Liberty base folder (default build/lib)")

    c = sub.add_parser("check", help="OpenSTA/Yosys/round-trip checks of merged libraries; writes the report")
    c.add_argument("--corners", default=None, help="comma-separated corners whose build/lib library to check")
    c.add_argument("--libs", nargs="*", default=[], help="library files to check (results from --results-dir/<corner>)")
    c.add_argument("--results-dir", default=None, help="results base folder (default build/results)")
    c.add_argument("--report", default="reports/liberty.md")


def _cells(spec: str):
    from ..cells import DEFAULT_CELLS, SEQUENTIAL
    return {"default": list(DEFAULT_CELLS), "sequential": list(SEQUENTIAL)}.get(
        spec, [c.strip() for c in spec.split(",") if c.strip()])


def run(args) -> int:
    return {"fragment": _fragment, "merge": _merge, "build": _build, "check": _check}[args.action](args)


def _fragment(args) -> int:
    from ..cells import load_cell
    from ..corners import load_corners
    from ..header import header_for
    from ..kit import Kit
    from ..liberty.lef import cell_area
    from ..liberty.writer import write_fragment
    from ..results import result_path
    kit = Kit.from_env()
    corner = load_corners(args.corner_file)[args.corner]
    cell = load_cell(args.cell, kit)
    res = Path(args.results) if args.results else result_path(corner.name, cell.name)
    out = Path(args.out) if args.out else fragment_path(corner.name, cell.name)
    print(write_fragment(cell, res, out, header_for(kit), corner, cell_area(kit, cell.name)))
    return 0


def _merge(args) -> int:
    from ..liberty.writer import merge_fragments
    print(merge_fragments([Path(f) for f in args.fragments], Path(args.out)))
    return 0


def build(cells: list[str], corners, results_base: Path | None = None, out_base: Path | None = None) -> list[Path]:
    """Write every fragment and the merged library of each corner."""
    from ..cells import load_cell
    from ..header import header_for
    from ..kit import Kit
    from ..liberty.lef import cell_area
    from ..liberty.writer import merge_fragments, write_fragment
    from ..results import result_path
    kit = Kit.from_env()
    h = header_for(kit)
    out = []
    for corner in corners:
        frags = []
        for name in cells:
            cell = load_cell(name, kit)
            frags.append(write_fragment(cell, result_path(corner.name, name, results_base),
                                        fragment_path(corner.name, name, out_base), h, corner,
                                        cell_area(kit, name)))
        out.append(merge_fragments(frags, library_path(corner.name, out_base)))
    return out


def _build(args) -> int:
    from ..corners import load_corners
    cs = load_corners(args.corner_file)
    corners = cs.select(None if args.corners == "default" else [c.strip() for c in args.corners.split(",")])
    for p in build(_cells(args.cells), corners, Path(args.results_dir) if args.results_dir else None,
                   Path(args.out_dir) if args.out_dir else None):
        print(p)
    return 0


def _check(args) -> int:
    from ..liberty.check import check_library, report
    from ..liberty.writer import read_library
    from ..results import results_dir
    from ..spice import atomic_write
    base = Path(args.results_dir) if args.results_dir else results_dir()
    libs = [Path(l) for l in args.libs]
    if args.corners:
        libs += [library_path(c.strip()) for c in args.corners.split(",") if c.strip()]
    if not libs:
        raise ValueError("liberty check: name libraries with --libs or --corners")
    checks = []
    for lib in libs:
        if not lib.is_file():
            raise FileNotFoundError(f"{lib}: no such library (make lib CORNER=...)")
        corner = str(read_library(lib).args[0]).strip('"').removeprefix("osprey_latch_")
        chk = check_library(lib, base / corner)
        checks.append(chk)
        print(f"{lib}: {len(chk.cells)} cells, {sum(chk.arcs.values())} timing groups, "
              f"OpenSTA {len(chk.sta.problems)} warnings/errors, "
              f"counter {chk.counter.cells}, latches {chk.latches.cells}, "
              f"{'pass' if not chk.failures else 'FAIL'}")
        for f in chk.failures:
            print(f"  {f}", file=sys.stderr)
    cmd = "osprey-latch liberty check " + (f"--corners {args.corners}" if args.corners else "") + \
        (" --libs " + " ".join(args.libs) if args.libs else "")
    atomic_write(Path(args.report), report(checks, cmd.strip()))
    print(args.report)
    return 0 if all(not c.failures for c in checks) else 1
