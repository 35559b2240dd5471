"""Shared pieces of the SDF / simulation commands."""
from __future__ import annotations

import functools
import sys
from pathlib import Path

from ..corners import ROLES, load_corners
from ..spice import project_dir


def rel_path(p) -> str:
    """``p`` relative to the working folder when under it (report text)."""
    p = Path(p).resolve()
    try:
        return str(p.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


def lib_path(corner: str, lib_dir: Path | None = None) -> Path:
    """The project's merged Liberty of ``corner`` (``make lib CORNER=...``)."""
    return Path(lib_dir or project_dir() / "lib") / f"osprey_latch_{corner}.lib"


def add_corner_args(p) -> None:
    p.add_argument("--corners", default="default",
                   help="the fast, typ and slow corners, comma-separated, or 'default' (the corner file's "
                        "default set); their roles in the corner file say which is which")
    p.add_argument("--corner-file", default=None, help="corner file (TOML); default: the shipped one")
    p.add_argument("--lib-dir", default=None,
                   help="folder holding osprey_latch_<corner>.lib (default: build/lib, made by `make lib`)")
    p.add_argument("--lib", action="append", default=[], metavar="ROLE=PATH",
                   help="override one corner's Liberty, e.g. --lib typ=path.lib (repeatable)")


def add_design_args(p) -> None:
    """The design's constraints and parasitics, as write-sdf and sdf-audit take them."""
    p.add_argument("--sdc", default=None,
                   help="the design's SDC (clocks, input transitions or driving cells, loads, case analysis), "
                        "read at every corner; without it --driver / --load are assumed and stated")
    p.add_argument("--spef", action="append", default=[], metavar="[ROLE=]PATH",
                   help="parasitics (read_spef): one file for every corner, or ROLE=PATH for each of fast, "
                        "typ and slow; the SDF then carries INTERCONNECT delays")
    p.add_argument("--driver", default="sg13g2_buf_1/X",
                   help="without --sdc: cell/pin driving every primary input")
    p.add_argument("--load", default="sg13g2_buf_1/A",
                   help="without --sdc: cell/pin whose capacitance loads every output")


def spef_arg(args):
    """--spef as write_sdf takes it: None, one path, or role -> path."""
    if not args.spef:
        return None
    plain = [s for s in args.spef if "=" not in s]
    roles = {}
    for item in args.spef:
        if "=" in item:
            role, path = item.split("=", 1)
            if role not in ROLES:
                raise ValueError(f"--spef {item!r}: role {role!r} is not one of {', '.join(ROLES)}")
            roles[role] = Path(path)
    if plain and (roles or len(plain) > 1):
        raise ValueError("--spef: give one PATH for every corner or ROLE=PATH for each of "
                         f"{', '.join(ROLES)}, not both")
    return Path(plain[0]) if plain else roles


def resolve_corners(args) -> dict:
    """role -> CornerLib from --corners / --lib-dir / --lib."""
    from .writer import CornerLib
    cs = load_corners(args.corner_file)
    names = None if args.corners == "default" else [c.strip() for c in args.corners.split(",") if c.strip()]
    by_role = cs.by_role(names or list(cs.default))
    over = {}
    for item in args.lib:
        if "=" not in item:
            raise ValueError(f"--lib {item!r}: use ROLE=PATH with ROLE one of {', '.join(ROLES)}")
        role, path = item.split("=", 1)
        if role not in ROLES:
            raise ValueError(f"--lib {item!r}: role {role!r} is not one of {', '.join(ROLES)}")
        over[role] = Path(path)
    out = {}
    for r in ROLES:
        c = by_role[r]
        p = over.get(r) or lib_path(c.name, Path(args.lib_dir) if args.lib_dir else None)
        if not p.is_file():
            raise FileNotFoundError(f"{p}: no Liberty for the {r} corner {c.name}; build it with "
                                    f"`make lib CORNER={c.name}` or name one with --lib {r}=PATH")
        out[r] = CornerLib(c, p)
    from .libcorner import check_library
    for r in ROLES:
        check_library(out[r].lib, out[r].corner, r, corner_file=args.corner_file)
    return out


def clean_errors(fn):
    """Print the project's known error kinds as one clear line and return 2."""
    @functools.wraps(fn)
    def run(args) -> int:
        from .icarus import SimError
        from .libcorner import LibraryCornerError
        from .opensta import StaError
        try:
            return fn(args)
        except (StaError, SimError, LibraryCornerError) as e:
            print(f"osprey-latch {args.command}: error: {e}", file=sys.stderr)
            return 2
    return run
