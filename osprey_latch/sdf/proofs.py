"""The simulation proofs: the documented SDF example and a mapped design's
clock-to-output edge, measured in Icarus at each of -T min / typ / max."""
from __future__ import annotations

from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ..cells import DEFAULT_CELLS, load_cells
from ..verilog import write_models
from .icarus import MTMS, SimError, iopath_triple, measure_edges, run_icarus
from .parse import parse_sdf
from .timescale import model_timescale_for, require_timescales


def models_for(sdf_path: Path, out_dir: Path, cells: list | None = None) -> Path:
    """Generated models with the timescale the SDF needs."""
    sdf = parse_sdf(sdf_path)
    ts = model_timescale_for(sdf)
    out = Path(out_dir) / f"models_{ts.replace('/', '_')}.v"
    names = cells or sorted({c.celltype for c in sdf.cells} & set(DEFAULT_CELLS)) or list(DEFAULT_CELLS)
    write_models(out, load_cells(names), ts)
    return out


@dataclass
class MtmRow:
    mtm: str
    rise_sdf: float
    fall_sdf: float
    rise_meas: float
    fall_meas: float
    resolution: float          # the SDF's resolution, in its TIMESCALE units (10^-decimals)
    cond_ignored: int = 0
    checks_ignored: int = 0

    @property
    def tolerance(self) -> float:
        """Half the SDF's resolution (gates.half_step)."""
        from ..gates import half_step
        return half_step(self.resolution)

    def verdicts(self) -> list:
        """The IOPATH proof (gates.sdf_iopath) on the rise and on the fall delay."""
        from ..gates import sdf_iopath
        return [sdf_iopath(self.rise_sdf, self.rise_meas, self.resolution, f"-T {self.mtm} rise"),
                sdf_iopath(self.fall_sdf, self.fall_meas, self.resolution, f"-T {self.mtm} fall")]

    @property
    def ok(self) -> bool:
        return all(v.ok for v in self.verdicts())


def doc_example_dir() -> Path:
    """tests/fixtures/sdf_doc_example in a source checkout."""
    here = Path(str(resources.files("osprey_latch"))).parent
    return here / "tests" / "fixtures" / "sdf_doc_example"


def sim_testbench(sdf_path: Path, tb: Path, models: Path, mtm: str, *, extra: list | None = None,
                  top: str | None = None, workdir: Path | None = None):
    """Run a user testbench against the SDF (``SDF_FILE`` is defined as its path)."""
    sources = [Path(tb)] + [Path(x) for x in (extra or [])] + [Path(models)]
    require_timescales(parse_sdf(sdf_path), sources)
    if top is None:
        from .timescale import module_timescales
        top = module_timescales([tb])[0].module
    return run_icarus(sources, top, mtm, workdir=workdir,
                      defines={"SDF_FILE": f'"{Path(sdf_path).resolve()}"'})


def _edges(output: str) -> dict:
    out = {"rise": [], "fall": []}
    for line in output.splitlines():
        if line.startswith("OSPREY_EDGE"):
            _, kind, _t, d = line.split()
            out.setdefault(kind, []).append(float(d))
    return out


def doc_example(workdir: Path, case: Path | None = None) -> list:
    """IOPATH A Y (95:112:148) (88:105:139) through the generated NAND2 model."""
    case = Path(case or doc_example_dir())
    sdf_path = case / "example.sdf"
    sdf = parse_sdf(sdf_path)
    models = models_for(sdf_path, workdir, ["sg13g2_nand2_1"])
    rise, fall = iopath_triple(sdf, "g5", "A", "Y", edge=None)
    unit = sdf.timescale_seconds / 1e-9          # tb prints ns
    rows = []
    for mtm in MTMS:
        run = sim_testbench(sdf_path, case / "tb.v", models, mtm, workdir=workdir / f"doc_{mtm}")
        if run.sdf_errors:
            raise SimError("\n".join(run.sdf_errors))
        e = _edges(run.output)
        if len(e["rise"]) != 1 or len(e["fall"]) != 1:
            raise SimError(f"documented example -T {mtm}: expected one rise and one fall of Y, got {e}\n"
                           f"{run.output[-1500:]}")
        rows.append(MtmRow(mtm, rise.select(mtm), fall.select(mtm), e["rise"][0] / unit, e["fall"][0] / unit,
                           10.0 ** -sdf.decimals()))
    return rows


def design_edges(netlist: Path, sdf_path: Path, workdir: Path, *, instance: str, clock: str,
                 reset: str | None, sets: dict, top: str | None = None, clock_pin: str = "CLK",
                 out_pin: str = "Q", models: Path | None = None) -> list:
    """CLK -> Q of ``instance`` measured at each -T, against its SDF triplets."""
    sdf = parse_sdf(sdf_path)
    models = models or models_for(sdf_path, workdir)
    rise, fall = iopath_triple(sdf, instance, clock_pin, out_pin, edge="posedge")
    unit = sdf.timescale_seconds / 1e-9          # the probe testbench runs at 1ns/1ps
    rows = []
    for mtm in MTMS:
        m = measure_edges(netlist, sdf_path, models, mtm, workdir=workdir / f"edge_{mtm}", top=top,
                          instance=instance, clock=clock, reset=reset, sets=sets, clock_pin=clock_pin,
                          out_pin=out_pin, timescale="1ns/" + model_timescale_for(sdf).split("/")[1])
        for kind, vals in (("rise", m.rise), ("fall", m.fall)):
            if max(vals) - min(vals) > 1e-9:
                raise SimError(f"-T {mtm}: {instance} {kind} delays differ between edges: {vals}")
        rows.append(MtmRow(mtm, rise.select(mtm), fall.select(mtm), m.rise[0] / unit, m.fall[0] / unit,
                           10.0 ** -sdf.decimals(), m.run.cond_ignored, m.run.checks_ignored))
    return rows
