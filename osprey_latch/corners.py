"""The corner file: process section, supply, temperature and role per corner."""
from __future__ import annotations

import re
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import tomlfile

PROCESS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
# Wire RC corners a corner may name (key ``rc``).  None is defined yet: every
# corner states "none" (no wire RC: cells from the kit's plain netlist, no SPEF).
RC_CORNERS = ("none",)
ROLES = ("fast", "typ", "slow")
TEMP_RANGE = (-40.0, 125.0)
_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
KEYS = ("process", "vdd", "temperature", "role", "rc")
_BARE_OR_QUOTED = r"""(?:"([^"]*)"|'([^']*)'|([A-Za-z0-9_-]+))"""
_CORNER_HEADER = re.compile(r"\s*\[\s*corner\s*\.\s*" + _BARE_OR_QUOTED + r"\s*\]")
_KEY_LINE = re.compile(r"\s*" + _BARE_OR_QUOTED + r"\s*=")


class CornerFileError(ValueError):
    """A malformed corner file; the message names the file and the key."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    role: str
    rc: str = "none"          # wire RC corner paired with this corner ("none": no wire RC)

    @property
    def extrapolated(self) -> bool:
        """True when the temperature lies outside the models' -40..125 C range."""
        return not (TEMP_RANGE[0] <= self.temperature <= TEMP_RANGE[1])

    @property
    def flag(self) -> str:
        return "extrapolated" if self.extrapolated else ""

    def describe(self) -> str:
        s = f"{self.name} ({self.process}, {self.vdd:g} V, {self.temperature:g} C, {self.role})"
        if self.extrapolated:
            s += (f" [extrapolated: {self.temperature:g} C is outside the model range "
                  f"{TEMP_RANGE[0]:g}..{TEMP_RANGE[1]:g} C]")
        return s


@dataclass(frozen=True)
class CornerSet:
    path: Path
    corners: dict[str, Corner]
    default: tuple[str, ...]

    def __getitem__(self, name: str) -> Corner:
        try:
            return self.corners[name]
        except KeyError:
            raise CornerFileError(f"{self.path}: no corner named {name!r} "
                                  f"(known: {', '.join(self.corners)})") from None

    def select(self, names: list[str] | None) -> list[Corner]:
        return [self[n] for n in (names or list(self.default))]

    def by_role(self, names: list[str]) -> dict[str, Corner]:
        """The fast/typ/slow corners among ``names`` (exactly one of each)."""
        out: dict[str, Corner] = {}
        for n in names:
            c = self[n]
            if c.role in out:
                raise CornerFileError(f"{self.path}: corners {out[c.role].name} and {n} both have role {c.role!r}")
            out[c.role] = c
        missing = [r for r in ROLES if r not in out]
        if missing:
            raise CornerFileError(f"{self.path}: no corner with role {', '.join(missing)} among {names}")
        return out


def default_corner_file() -> Path:
    return Path(str(resources.files("osprey_latch") / "corners.toml"))


def _lines(text: str) -> dict[str, tuple[int, dict[str, int]]]:
    """Where each ``[corner.<name>]`` table starts in the file, and the line
    of each key in it: ``{name: (header line, {key: line})}`` (1-based)."""
    out: dict[str, tuple[int, dict[str, int]]] = {}
    current = None
    for n, line in enumerate(text.splitlines(), 1):
        m = _CORNER_HEADER.match(line)
        if m:
            current = next(g for g in m.groups() if g is not None)
            out.setdefault(current, (n, {}))
        elif line.lstrip().startswith("["):
            current = None
        elif current is not None and (k := _KEY_LINE.match(line)):
            out[current][1].setdefault(next(g for g in k.groups() if g is not None), n)
    return out


def load_corners(path: Path | str | None = None) -> CornerSet:
    path = Path(path) if path else default_corner_file()
    data = tomlfile.read(path, CornerFileError, "corner file not found")
    lines = _lines(path.read_text())

    table = data.get("corner")
    if not isinstance(table, dict) or not table:
        raise CornerFileError(f"{path}: key 'corner': no [corner.<name>] tables")
    corners: dict[str, Corner] = {}
    for name, entry in table.items():
        header, key_lines = lines.get(name, (None, {}))

        def at(key: str | None = None) -> str:
            # the file and the line of the key (or else of the corner's table header)
            n = key_lines.get(key, header) if key else header
            return f"{path}{f':{n}' if n else ''}"

        def where(key: str | None = None) -> str:
            return f"{at(key)}: key 'corner.{name}{'.' + key if key else ''}'"

        if not _NAME.match(name):
            raise CornerFileError(f"{where()}: a corner name must be letters, digits and '_'")
        if not isinstance(entry, dict):
            raise CornerFileError(f"{where()}: must be a table")
        unknown = set(entry) - set(KEYS)
        if unknown:
            raise CornerFileError(f"{where(sorted(unknown)[0])}: unknown key")
        for key in KEYS:
            if key not in entry:
                raise CornerFileError(f"{at()}: corner {name} has no {key} (key 'corner.{name}.{key}' missing)")
        proc, vdd, temp, role = entry["process"], entry["vdd"], entry["temperature"], entry["role"]
        if proc not in PROCESS_SECTIONS:
            raise CornerFileError(f"{where('process')}: {proc!r} is not a section of cornerMOSlv.lib "
                                  f"({', '.join(PROCESS_SECTIONS)})")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0.3 <= vdd <= 2.0:
            raise CornerFileError(f"{where('vdd')}: {vdd!r} is not a supply in volts between 0.3 and 2.0")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -273 < temp < 400:
            raise CornerFileError(f"{where('temperature')}: {temp!r} is not a temperature in C")
        if role not in ROLES:
            raise CornerFileError(f"{where('role')}: {role!r} is not one of {', '.join(ROLES)}")
        rc = entry["rc"]
        if rc not in RC_CORNERS:
            raise CornerFileError(f"{where('rc')}: {rc!r} is not a wire RC corner of this project "
                                  f"({', '.join(RC_CORNERS)}; 'none': no wire RC)")
        corners[name] = Corner(name, proc, float(vdd), float(temp), role, rc)

    default = data.get("default", list(corners))
    if not isinstance(default, list) or not all(isinstance(d, str) for d in default):
        raise CornerFileError(f"{path}: key 'default': must be a list of corner names")
    for d in default:
        if d not in corners:
            raise CornerFileError(f"{path}: key 'default': {d!r} is not a corner in this file")
    return CornerSet(path, corners, tuple(default))
