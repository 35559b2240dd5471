"""Single-stage study: what a real neighbour does to a gate that a
characterisation deck (ideal ramp in, capacitor out) does not, and how much
of it the written pin capacitance takes back.

For a driver D and a receiver R (fanout 1), at one corner:

* *real*: a linear ramp (``RAMP_SLEW_NS``) into a pre-driver ``inv_1``, which
  drives D; D drives R; R drives an ``inv_1`` (so R's own output sees a real
  load).  Read: D's delay (its input's 50 % to the net's 50 %), R's delay
  (the net's 50 % to R's output 50 %), the net's 20-80 % slew;
* *shape*: R driven by a linear ramp of the net's measured 20-80 % slew,
  same output load: R's delay.  Shape effect = R(real) / R(ramp) - 1: what
  the real waveform's form does to the receiver at equal slew;
* *load*: the same pre-driver and D, D loaded by a capacitor equal to R's
  charge capacitance (the charge R's pin takes over a whole edge, the value
  written before the load model; ``rise_capacitance`` for a rising net,
  ``fall_capacitance`` for a falling one): D's delay.  Load effect =
  D(real R) / D(capacitor) - 1: what a real gate input does to its driver
  against a capacitor of its whole charge;
* *stage error* with a capacitance C: D into a capacitor C (as *load*) and R
  driven by a linear ramp of the slew D gives into C (same output load), the
  sum against the real D + R: (D(C) + R(ramp)) / (D(real) + R(real)) - 1.
  Once with the charge capacitance (*before*), once with the capacitance the
  library writes (*after*: stage-matched for combinational pins,
  :mod:`osprey_latch.measure.pincap`).  This is what OpenSTA's tables do at
  this net, without the tables' interpolation.

Both effects are what NLDM tables measured with ramps into capacitors cannot
see; the written capacitance books them as driver delay.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import boolean
from ..cells import load_cell
from ..corners import Corner
from ..decks import Cap, Deck, Instance, Source, Tran
from ..header import HeaderFacts
from ..kit import Kit
from ..measure import stimulus as st
from ..spice import Job, run_jobs

RAMP_SLEW_NS = 0.1          # the pre-driver's input ramp (20-80 %), a fanout-1 slew at tt


@dataclass(frozen=True)
class Pair:
    driver: tuple              # (cell, input pin, {side pin: 0/1})
    receiver: tuple

    @property
    def label(self) -> str:
        d, r = self.driver, self.receiver
        return f"{d[0].removeprefix('sg13g2_')} {d[1]} -> {r[0].removeprefix('sg13g2_')} {r[1]}"


PAIRS = (
    Pair(("sg13g2_inv_1", "A", {}), ("sg13g2_nand2_1", "A", {"B": 1})),
    Pair(("sg13g2_nand2_1", "A", {"B": 1}), ("sg13g2_nor2_1", "B", {"A": 0})),
    Pair(("sg13g2_nor2_1", "B", {"A": 0}), ("sg13g2_inv_1", "A", {})),
    Pair(("sg13g2_inv_1", "A", {}), ("sg13g2_xor2_1", "A", {"B": 0})),
    Pair(("sg13g2_buf_1", "A", {}), ("sg13g2_o21ai_1", "A1", {"A2": 0, "B1": 1})),
)


def _out(cell) -> str:
    (o,) = cell.outputs
    return o


def _inst(name: str, spec: tuple, net_in: str, net_out: str) -> Instance:
    cname, pin, side = spec
    cell = load_cell(cname)
    nodes = []
    for p in cell.spice_pins:
        if p == pin:
            nodes.append(net_in)
        elif cell.pins[p].direction == "output":
            nodes.append(net_out)
        else:
            nodes.append("vdd" if side[p] else "vss")
    return Instance(name, nodes, cname)


def _inverting(spec: tuple) -> bool:
    cname, pin, side = spec
    cell = load_cell(cname)
    fn = boolean.parse(cell.function_of(_out(cell)))
    return fn.eval({**side, pin: 1}) == 0


def _when(name, node, val, td, rise):
    return dict(kind="when", name=name, node=node, val=val, td=td, dir="RISE" if rise else "FALL")


def _deck(title, corner, kit, sources, instances, caps, measures, stop) -> str:
    d = Deck(title=title, corner=corner, kit=kit, netlist=kit.cell_netlist)
    d.sources, d.instances, d.caps, d.measures = sources, instances, caps, measures
    d.tran = Tran(step=1e-12, stop=stop)
    return d.render()


def jobs(pair: Pair, corner: Corner, kit: Kit, h: HeaderFacts, caps: dict) -> tuple[list[Job], dict]:
    """The real deck of ``pair`` and its load decks, one per capacitance set
    and edge (the shape and model-receiver decks need their slews:
    :func:`shape_job`).  ``caps``: {set name: {True: rise cap, False: fall
    cap}} of the receiver pin, Liberty units."""
    vdd = corner.vdd
    P = 6e-9 * (1.2 / vdd) ** 2
    r = h.ramp_time(RAMP_SLEW_NS)
    t0, t1 = st.START, st.START + P
    pwl = [(0.0, 0.0), (t0, 0.0), (t0 + r, vdd), (t1, vdd), (t1 + r, 0.0)]
    inv_d = _inverting(pair.driver)
    # the pre-driver inverts: its output (D's input) falls on the first edge
    din_rise = [False, True]
    net_rise = [x != inv_d for x in din_rise]
    half = vdd / 2
    names = {}
    real_m = []
    for k, td in enumerate((t0, t1)):
        out_rise = net_rise[k] != _inverting(pair.receiver)
        real_m += [_when(f"a{k}", "a", half, td, din_rise[k]), _when(f"n{k}", "net", half, td, net_rise[k]),
                   _when(f"o{k}", "out", half, td, out_rise)]
        real_m += _slews(h, vdd, k, td, net_rise[k])
    src = [Source("IN", "in", pwl=pwl)]
    pre = _inst("pre", ("sg13g2_inv_1", "A", {}), "in", "a")
    drv = _inst("drv", pair.driver, "a", "net")
    rcv = _inst("rcv", pair.receiver, "net", "out")
    ld = _inst("ld", ("sg13g2_inv_1", "A", {}), "out", "o2")
    stop = t1 + P
    real = Job(f"{corner.name}/stage/{pair.label}/real",
               _deck(f"stage study {pair.label}: real", corner, kit, src, [pre, drv, rcv, ld], [], real_m, stop),
               expect=tuple(m["name"] for m in real_m))
    out = [real]
    for name, c in caps.items():
        for k in (0, 1):
            cap = c[net_rise[k]] * h.cap_unit
            td = (t0, t1)[k]
            m = [_when("a", "a", half, td, din_rise[k]), _when("n", "net", half, td, net_rise[k])]
            m += _slews(h, vdd, "", td, net_rise[k])
            out.append(Job(f"{corner.name}/stage/{pair.label}/load{k} {name}",
                           _deck(f"stage study {pair.label}: capacitor load ({name}), edge {k}", corner, kit, src,
                                 [pre, drv], [Cap("l", "net", cap)], m, stop), expect=tuple(x["name"] for x in m)))
    names["net_rise"] = net_rise
    return out, names


def _slews(h: HeaderFacts, vdd: float, k, td: float, rise: bool) -> list[dict]:
    lo, hi = st.slew_levels(h, vdd, rise)
    return [_when(f"sl{k}", "net", lo if rise else hi, td, rise), _when(f"sh{k}", "net", hi if rise else lo, td, rise)]


def shape_job(pair: Pair, corner: Corner, kit: Kit, h: HeaderFacts, k: int, net_rise: bool,
              slew_ns: float, tag: str = "") -> Job:
    vdd = corner.vdd
    P = 6e-9 * (1.2 / vdd) ** 2
    r = h.ramp_time(slew_ns)
    v0, v1 = (0.0, vdd) if net_rise else (vdd, 0.0)
    t0 = st.START
    src = [Source("NET", "net", pwl=[(0.0, v0), (t0, v0), (t0 + r, v1)])]
    out_rise = net_rise != _inverting(pair.receiver)
    m = [_when("n", "net", vdd / 2, t0, net_rise), _when("o", "out", vdd / 2, t0, out_rise)]
    insts = [_inst("rcv", pair.receiver, "net", "out"), _inst("ld", ("sg13g2_inv_1", "A", {}), "out", "o2")]
    return Job(f"{corner.name}/stage/{pair.label}/shape{k}{' ' + tag if tag else ''}",
               _deck(f"stage study {pair.label}: ramp of the net's slew, edge {k}", corner, kit, src, insts, [], m,
                     t0 + r + P), expect=("n", "o"))


def study(corner: Corner, kit: Kit, h: HeaderFacts, pin_caps, charge_caps) -> list[dict]:
    """Rows per (pair, net edge): delays (ns), slew (ns), the two effects and
    the stage errors before / after (%).  ``pin_caps(cell, pin)`` (the written
    capacitance) and ``charge_caps(cell, pin)`` -> {True: rise cap, False:
    fall cap} (Liberty units)."""
    sets = ("before", "after")
    first, meta = [], []
    for p in PAIRS:
        caps = {"before": charge_caps(p.receiver[0], p.receiver[1]), "after": pin_caps(p.receiver[0], p.receiver[1])}
        js, names = jobs(p, corner, kit, h, caps)
        first += js
        meta.append((p, names))
    res = run_jobs(first, kit, label=f"stage study {corner.name}")
    per = 1 + 2 * len(sets)
    second, rows = [], []
    for i, (p, names) in enumerate(meta):
        real = res[per * i]["measures"]
        loads = {name: [res[per * i + 1 + 2 * j + k]["measures"] for k in (0, 1)] for j, name in enumerate(sets)}
        for k in (0, 1):
            slew = h.slew_from_threshold_time(abs(real[f"sh{k}"] - real[f"sl{k}"]))
            row = dict(pair=p.label, edge="rise" if names["net_rise"][k] else "fall", slew=slew,
                       d_real=(real[f"n{k}"] - real[f"a{k}"]) / h.time_unit,
                       r_real=(real[f"o{k}"] - real[f"n{k}"]) / h.time_unit)
            second.append(shape_job(p, corner, kit, h, k, names["net_rise"][k], slew))
            for name in sets:
                m = loads[name][k]
                row[f"d_{name}"] = (m["n"] - m["a"]) / h.time_unit
                s_model = h.slew_from_threshold_time(abs(m["sh"] - m["sl"]))
                second.append(shape_job(p, corner, kit, h, k, names["net_rise"][k], s_model, tag=name))
            rows.append(row)
    res2 = run_jobs(second, kit, label=f"stage study {corner.name} (ramps)")
    n = 1 + len(sets)
    for j, row in enumerate(rows):
        got = [r["measures"] for r in res2[n * j:n * j + n]]
        row["r_ramp"] = (got[0]["o"] - got[0]["n"]) / h.time_unit
        row["shape"] = (row["r_real"] / row["r_ramp"] - 1) * 100
        row["load"] = (row["d_real"] / row["d_before"] - 1) * 100
        real_sum = row["d_real"] + row["r_real"]
        for name, m in zip(sets, got[1:]):
            row[f"err_{name}"] = ((row[f"d_{name}"] + (m["o"] - m["n"]) / h.time_unit) / real_sum - 1) * 100
    return rows


def section(corner: Corner, rows: list[dict]) -> str:
    L = [f"### {corner.name}", "",
         "| driver -> receiver | net edge | net slew (ns) | receiver, real net (ns) | receiver, ramp (ns) | "
         "shape effect % | driver, real receiver (ns) | driver, charge-C capacitor (ns) | load effect % | "
         "stage error before % | stage error after % |",
         "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        L.append(f"| {r['pair']} | {r['edge']} | {r['slew']:.4f} | {r['r_real']:.4f} | {r['r_ramp']:.4f} | "
                 f"{r['shape']:+.1f} | {r['d_real']:.4f} | {r['d_before']:.4f} | {r['load']:+.1f} | "
                 f"{r['err_before']:+.1f} | {r['err_after']:+.1f} |")
    return "\n".join(L) + "\n"
