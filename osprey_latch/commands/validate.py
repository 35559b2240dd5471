"""reports/validation_<corner>.md: the written Liberty, as OpenSTA computes it,
against direct ngspice runs at off-grid points (delays and transitions),
off-grid timing checks searched directly, and whole timed paths."""
from __future__ import annotations

from pathlib import Path

from . import add_cells_corners, resolve

NAME = "validate"
HELP = "compare the written Liberty (through OpenSTA) with direct ngspice runs off the grid"

from ..spec import OFFGRID_WORST_PCT as BAR_DELAY_PCT   # worst error over off-grid points, delays and transitions
from ..spec import PATH_WORST_PCT as BAR_PATH_PCT       # whole timed paths


def add_arguments(p):
    add_cells_corners(p)
    p.add_argument("--points", type=int, default=8, help="off-grid points per arc (>= 8 for the report)")
    p.add_argument("--lib-dir", default=None, help="folder of the written libraries (default build/lib)")
    p.add_argument("--reports", default="reports")
    p.add_argument("--parts", default="delays,constraints,paths",
                   help="comma-separated subset of delays,constraints,paths")


def run(args) -> int:
    from ..commands.liberty import library_path
    from ..compare.direct import validate_delays
    from ..header import header_for
    from ..spice import atomic_write

    kit, cs, cells, corners = resolve(args)
    h = header_for(kit)
    parts = set(args.parts.split(","))
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in corners:
        lib = library_path(corner.name, Path(args.lib_dir) if args.lib_dir else None)
        if not lib.is_file():
            raise FileNotFoundError(f"{lib}: no Liberty for {corner.name}; run `make lib CORNER={corner.name}` first")
        sections = []
        ok = True
        if "delays" in parts:
            rows = validate_delays(cells, corner, kit, h, lib, n_points=args.points)
            md, good = _delay_section(rows, corner, out)
            sections.append(md)
            ok &= good
        if "constraints" in parts:
            from ..compare.checks import validate_checks
            md, good = validate_checks(cells, corner, kit, h, lib)
            sections.append(md)
            ok &= good
        if "paths" in parts:
            from ..compare.paths import validate_paths
            md, good = validate_paths(corner, kit, h, lib)
            sections.append(md)
            ok &= good
        head = [f"# Validation at `{corner.name}`", "",
                f"Made by `osprey-latch validate --corners {corner.name}`. Corner: {corner.describe()}. "
                f"Library: `{lib.name}`. Liberty values are what OpenSTA computes from it (`report_dcalc`, "
                "`report_checks`): this project does not interpolate its own tables for the reference.", ""]
        if corner.extrapolated:
            head += [f"**extrapolated corner**: {corner.temperature:g} C is outside the models' -40..125 C.", ""]
        path = out / f"validation_{corner.name}.md"
        atomic_write(path, "\n".join(head + sections) + "\n")
        print(path)
        if not ok:
            status = 1
    return status


def _delay_section(rows, corner, out: Path) -> tuple[str, bool]:
    import numpy as np
    from ..gates import DELAY_KINDS, offgrid_worst
    groups: dict = {}
    for r in rows:
        kind = kind_of(r.table)
        groups.setdefault((r.cell, r.arc, r.output, kind), []).append(r)
    worst_all = {"delay": 0.0, "transition": 0.0}
    L = ["## Delays and transitions at off-grid points", "",
         f"Points per arc and output: {len({(r.slew, r.load) for r in rows if r.cell == rows[0].cell and r.arc == rows[0].arc})}"
         " (seeded, log-uniform inside the 7x7 grid, at least 3 % from every grid line). "
         f"Bar: worst |error| <= {BAR_DELAY_PCT:g} %. Error = (OpenSTA from Liberty - ngspice) / ngspice.", "",
         "| cell | arc | output | kind | values | median abs % | worst % | at slew / load |",
         "|---|---|---|---|---:|---:|---:|---|"]
    for (cell, arc, o, kind), rs in sorted(groups.items()):
        e = np.array([r.err_pct for r in rs])
        w = int(np.argmax(np.abs(e)))
        worst_all[kind] = max(worst_all[kind], abs(e[w]))
        flag = "" if offgrid_worst(kind, [(f"{cell} {arc} {o}", float(x)) for x in e], BAR_DELAY_PCT).ok else " **over**"
        L.append(f"| {cell} | {arc} | {o} | {kind} | {len(rs)} | {np.median(np.abs(e)):.2f} | {e[w]:+.2f}{flag} | "
                 f"{rs[w].slew:g} ns / {rs[w].load:g} pF |")
    ok = all(offgrid_worst(kind, gate_errors(rows, kind), BAR_DELAY_PCT).ok for kind in DELAY_KINDS)
    L[2:2] = [f"Worst |error|: delays **{worst_all['delay']:.2f} %**, transitions **{worst_all['transition']:.2f} %** "
              f"over {len(rows)} values — {'within' if ok else '**over**'} the {BAR_DELAY_PCT:g} % bar.", ""]
    png = out / f"validation_{corner.name}.png"
    _plot(rows, png, corner.name)
    L += ["", f"![error vs slew and load]({png.name})", ""]
    return "\n".join(L), ok


def kind_of(table: str) -> str:
    """``delay`` (cell_rise / cell_fall) or ``transition`` (rise / fall_transition)."""
    return "transition" if "transition" in table else "delay"


def gate_errors(rows, kind: str) -> list:
    """(label, error %) of one kind of off-grid rows (compare.direct.Row): the
    input of :func:`osprey_latch.gates.offgrid_worst`."""
    return [(f"{r.cell} {r.arc} {r.output} {r.table} @ {r.slew:g} ns / {r.load:g} pF", r.err_pct)
            for r in rows if kind_of(r.table) == kind]


def _plot(rows, path: Path, title: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3), dpi=80, sharey=True)
    for kind, color in (("delay", "#4477aa"), ("transition", "#ee6677")):
        rs = [r for r in rows if ("transition" in r.table) == (kind == "transition")]
        axs[0].scatter([r.slew for r in rs], [r.err_pct for r in rs], s=6, c=color, label=kind)
        axs[1].scatter([r.load for r in rs], [r.err_pct for r in rs], s=6, c=color, label=kind)
    for ax, x in zip(axs, ("input slew (ns)", "load (pF)")):
        ax.set_xscale("log")
        ax.set_xlabel(x)
        ax.axhline(BAR_DELAY_PCT, color="k", lw=0.6, ls="--")
        ax.axhline(-BAR_DELAY_PCT, color="k", lw=0.6, ls="--")
    axs[0].set_ylabel("Liberty - SPICE (%)")
    axs[0].legend(fontsize=7)
    fig.suptitle(f"{title}: off-grid points", fontsize=10)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
