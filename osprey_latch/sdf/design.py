"""A user's design, end to end: its SDF written at its own constraints,
audited, and compared with OpenSTA at every corner.

:func:`check_design` writes the SDF from the design's SDC (:mod:`.writer`),
counts every entry against the Liberty arcs less the held ones
(:func:`.audit.audit_counts`), reads it back in OpenSTA and explains every
arc left unannotated by a held pin (:func:`.audit.annotation_problems`),
recomputes every check value from the Liberty tables
(:func:`.audit.prove_checks`) and compares the SDF's values with OpenSTA's
``report_dcalc`` in one multi-corner session (:mod:`.reference`), for every
instance or a fixed sample.  ``osprey-latch design-report`` and CI both run
it.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from ..corners import ROLES


@dataclass
class DesignCheck:
    sdf_path: Path
    write: object                    # writer.WriteResult
    counts: object                   # audit.CountAudit
    annotation: object               # opensta.Annotation
    held_keys: object                # Counter: what OpenSTA may list unannotated
    proofs: list                     # audit.CheckProof
    reference: object                # reference.Reference
    problems: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return (not self.problems and self.counts.ok and all(p.ok for p in self.proofs)
                and self.reference.ok)

    @property
    def unexplained(self) -> int:
        """Arcs OpenSTA lists unannotated that no held pin explains."""
        from .audit import unannotated_keys
        return sum((unannotated_keys(self.annotation) - self.held_keys).values())


def check_design(netlist: Path, top: str, corners: dict, out: Path, *, sdc: Path | None = None, spef=None,
                 instances: list | None = None, sample: bool = False, date: str | None = None,
                 log=print) -> DesignCheck:
    """Write ``out`` (the SDF) and check it; ``instances``: which to compare
    with OpenSTA (None: all, or the fixed sample when ``sample``)."""
    from .audit import annotation_problems, audit_counts, held_sta_keys, problems_text, prove_checks
    from .opensta import annotate
    from .parse import parse_sdf
    from .reference import compare_reference, queries_for, run_reference, sample_instances
    from .writer import ANALYSIS, spef_per_role, write_sdf
    res = write_sdf(netlist, corners, out, top=top, sdc=sdc, spef=spef, date=date, log=log)
    sdf = parse_sdf(out)
    counts = audit_counts(sdf, netlist, res.views["typ"], top, res.constants)
    nets = any(c.interconnects for c in sdf.cells)
    an = annotate(corners["typ"].lib, netlist, top, out, nets=nets)
    keys = held_sta_keys(counts.held, counts.written)
    proofs = prove_checks(sdf, netlist, res.views, {r: res.runs[r].slews for r in ROLES}, ANALYSIS, top,
                          divider=sdf.header.get("DIVIDER", "/"))
    if sample and instances is None:
        instances = sample_instances(netlist, top, res.constants)
    q = queries_for(netlist, res.views, instances, top, divider=sdf.header.get("DIVIDER", "/"))
    text = run_reference(netlist, top, corners, q, sdc=sdc, spefs=spef_per_role(spef))
    ref = compare_reference(sdf, netlist, res.views, text, top)
    probs = problems_text(counts, an, proofs, keys)
    return DesignCheck(Path(out), res, counts, an, keys, proofs, ref, probs)


def wrong_corner_refusals(netlist: Path, top: str, corners: dict, out_dir: Path, *, sdc: Path | None = None) -> list:
    """Each slot given the typ library (fast, slow) or the slow one (typ):
    (slot, library given, the refusal's message or None when accepted)."""
    from .libcorner import LibraryCornerError
    from .writer import write_sdf
    out = []
    for slot, other in (("fast", "typ"), ("typ", "slow"), ("slow", "typ")):
        wrong = dict(corners, **{slot: dataclasses.replace(corners[slot], lib=corners[other].lib)})
        path = Path(out_dir) / f"wrong_{slot}.sdf"
        path.unlink(missing_ok=True)
        try:
            write_sdf(netlist, wrong, path, top=top, sdc=sdc, log=lambda s: None)
            out.append((slot, corners[other].lib, None))
        except LibraryCornerError as e:
            out.append((slot, corners[other].lib, str(e)))
    return out
