"""The IHP SG13G2 process kit as installed on this machine.

Everything the project reads from the kit goes through :class:`Kit`: the
ngspice model files, the standard-cell netlist, the cell list and the shipped
Liberty files.  The kit root comes from ``PDK_ROOT``; ``PDK``, when set, must be
``ihp-sg13g2`` (unset means ``ihp-sg13g2``).  Any other kit is refused with
one error before anything runs (:func:`check_env`): this project
characterises the IHP SG13G2 cells only, and a ``PDK=nokit`` must never
silently characterise IHP.
"""
from __future__ import annotations

import functools
import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit on disk does not have what the project needs."""


def check_env(environ=None) -> Path:
    """The kit folder named by the environment, or one :class:`KitError`.

    ``PDK`` unset (or empty) means ``ihp-sg13g2``; any other value is refused.
    ``PDK_ROOT`` must be set and hold an ``ihp-sg13g2`` folder."""
    env = os.environ if environ is None else environ
    pdk = env.get("PDK") or PDK_NAME
    if pdk != PDK_NAME:
        raise KitError(f"PDK={pdk}: this project characterises the {PDK_NAME} kit only "
                       f"(set PDK={PDK_NAME} or unset it)")
    root = env.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must name the folder holding {PDK_NAME}")
    pdk_dir = Path(root) / PDK_NAME
    if not pdk_dir.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {PDK_NAME} folder ({pdk_dir} does not exist)")
    return pdk_dir


@dataclass(frozen=True)
class Kit:
    pdk_root: Path

    @classmethod
    def from_env(cls) -> "Kit":
        return cls(check_env().parent)

    def shown(self, path: Path) -> str:
        """``path`` as a report writes it: under the kit root as ``$PDK_ROOT/...``,
        so no committed file holds a machine's own folders."""
        try:
            return "$PDK_ROOT/" + str(Path(path).relative_to(self.pdk_root))
        except ValueError:
            return str(path)

    # --- paths -----------------------------------------------------------
    @property
    def pdk_dir(self) -> Path:
        return self.pdk_root / PDK_NAME

    @property
    def ngspice_dir(self) -> Path:
        return self.pdk_dir / "libs.tech" / "ngspice"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice_dir / ".spiceinit"

    @property
    def models_dir(self) -> Path:
        return self.ngspice_dir / "models"

    @property
    def corner_lib(self) -> Path:
        return self.models_dir / "cornerMOSlv.lib"

    @property
    def stdcell_dir(self) -> Path:
        return self.pdk_dir / "libs.ref" / "sg13g2_stdcell"

    @property
    def cell_netlist(self) -> Path:
        return self.stdcell_dir / "spice" / "sg13g2_stdcell.spice"

    @property
    def celllist_file(self) -> Path:
        return self.stdcell_dir / "doc" / "sg13g2_stdcell.celllist"

    def shipped_lib(self, corner_name: str) -> Path:
        return self.stdcell_dir / "lib" / f"sg13g2_stdcell_{corner_name}.lib"

    def shipped_libs(self) -> list[Path]:
        return sorted((self.stdcell_dir / "lib").glob("sg13g2_stdcell_*.lib"))

    # --- cell list and netlist --------------------------------------------
    def celllist(self) -> list[str]:
        return _celllist(self.celllist_file)

    def subckt_pins(self) -> dict[str, list[str]]:
        """Pin order of every ``.subckt`` in the kit's cell netlist."""
        return _subckt_pins(self.cell_netlist)

    # --- files the simulation depends on ----------------------------------
    def osdi_files(self) -> list[Path]:
        """OSDI model binaries that the kit's .spiceinit loads."""
        out = []
        for line in self.spiceinit.read_text().splitlines():
            m = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
            if m:
                p = m.group(1).replace("$PDK_ROOT", str(self.pdk_root)).replace("$PDK", PDK_NAME)
                out.append(Path(p))
        return out

    def model_closure(self, netlists: tuple[Path, ...] = ()) -> list[Path]:
        """Every file a deck pulls in: cornerMOSlv.lib and what it includes
        (recursively), the OSDI binaries, the kit's .spiceinit and the cell
        netlist(s)."""
        files = _include_closure(self.corner_lib, self.models_dir)
        files += self.osdi_files()
        files.append(self.spiceinit)
        files.append(self.cell_netlist)
        files += list(netlists)
        seen, out = set(), []
        for f in files:
            if f not in seen:
                seen.add(f)
                out.append(f)
        return out

    def model_fingerprint(self, netlists: tuple[Path, ...] = ()) -> str:
        """sha256 over the content of every file in :meth:`model_closure`."""
        h = hashlib.sha256()
        for f in self.model_closure(netlists):
            h.update(str(f.name).encode())
            h.update(file_digest(f).encode())
        return h.hexdigest()


@functools.lru_cache(maxsize=None)
def _celllist(path: Path) -> list[str]:
    return [l.strip() for l in path.read_text().splitlines() if l.strip() and not l.startswith("#")]


@functools.lru_cache(maxsize=None)
def _subckt_pins(path: Path) -> dict[str, list[str]]:
    pins: dict[str, list[str]] = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            parts = line.split()
            pins[parts[1]] = parts[2:]
    return pins


def _include_closure(start: Path, search_dir: Path) -> list[Path]:
    out: list[Path] = []
    todo = [start]
    while todo:
        f = todo.pop()
        if f in out:
            continue
        if not f.is_file():
            raise KitError(f"model file {f} (pulled in by the corner library) does not exist")
        out.append(f)
        for line in f.read_text(errors="replace").splitlines():
            m = re.match(r"\s*\.(include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?\s*$", line, re.I)
            if not m:
                continue
            kw, name, section = m.group(1).lower(), m.group(2), m.group(3)
            if kw == "lib" and section is None:
                continue  # a section header (".lib mos_tt"), not a reference
            p = Path(name)
            if not p.is_absolute():
                p = (f.parent / p) if (f.parent / p).exists() else (search_dir / p)
            todo.append(p)
    return out


def file_digest(path: Path) -> str:
    # Content, never size or time stamps: a few MB in all, hashed in ~10 ms.
    return hashlib.sha256(path.read_bytes()).hexdigest()
