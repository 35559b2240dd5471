"""A flat structural Verilog netlist (as ``yosys write_verilog -noattr`` writes
it): modules, cell instances and their named pin connections."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0",
            "supply1", "tri", "parameter", "localparam", "always", "initial", "specify", "endspecify"}

_ID = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
_INST = re.compile(rf"^\s*(?P<cell>{_ID})\s*(?:#\s*\((?P<params>.*?)\)\s*)?(?P<name>{_ID})\s*\((?P<body>.*?)\)\s*;",
                   re.S)
_CONN = re.compile(rf"\.\s*(?P<pin>{_ID})\s*\(\s*(?P<net>[^()]*?)\s*\)", re.S)


class NetlistError(ValueError):
    """A netlist this reader does not understand; names the file and line."""


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict            # pin -> net text
    line: int


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)   # port -> (input|output|inout, "[msb:lsb]" or "")


@dataclass
class Netlist:
    path: Path
    modules: dict

    def top(self, name: str | None = None) -> Module:
        if name:
            if name not in self.modules:
                raise NetlistError(f"{self.path}: no module {name!r} (have {', '.join(self.modules)})")
            return self.modules[name]
        used = {i.cell for m in self.modules.values() for i in m.instances}
        tops = [m for n, m in self.modules.items() if n not in used]
        if len(tops) != 1:
            raise NetlistError(f"{self.path}: cannot tell the top module among {', '.join(self.modules)}; "
                               "name it with --top")
        return tops[0]


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def _clean(name: str) -> str:
    name = name.strip()
    return name[1:].strip() if name.startswith("\\") else name


def read_netlist(path: Path | str) -> Netlist:
    path = Path(path)
    try:
        raw = path.read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such netlist") from None
    text = _strip_comments(raw)
    modules = {}
    for m in re.finditer(r"\bmodule\s+(\S+?)\s*(\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S):
        name = _clean(m.group(1))
        ports, ansi = [], {}
        direction, width = None, ""
        for p in (m.group(2) or "()")[1:-1].split(","):
            if not p.strip():
                continue
            a = re.match(r"\s*(input|output|inout)?\s*(?:wire|reg)?\s*(\[[^\]]*\])?\s*(\S+)\s*$", p)
            if not a:
                raise NetlistError(f"{path}: module {_clean(m.group(1))}: cannot read port {p.strip()!r}")
            if a.group(1):
                direction, width = a.group(1), (a.group(2) or "").replace(" ", "")
            elif a.group(2):
                width = a.group(2).replace(" ", "")
            ports.append(_clean(a.group(3)))
            if direction:
                ansi[_clean(a.group(3))] = (direction, width)
        mod = Module(name, ports, directions=ansi)
        body = m.group(3)
        body_offset = m.start(3)
        for stmt in re.finditer(r"[^;]*;", body, re.S):
            s = stmt.group(0)
            first = s.strip().split(None, 1)[0] if s.strip() else ""
            if first in ("input", "output", "inout"):
                d = re.match(r"\s*(input|output|inout)\s+(?:wire\s+|reg\s+)?(\[[^\]]*\])?\s*(.*);", s, re.S)
                if d:
                    for n in d.group(3).split(","):
                        if n.strip():
                            mod.directions[_clean(n)] = (d.group(1), (d.group(2) or "").replace(" ", ""))
                continue
            if not first or first in KEYWORDS:
                continue
            im = _INST.match(s)
            line = text.count("\n", 0, body_offset + stmt.start() + len(s) - len(s.lstrip())) + 1
            if not im:
                raise NetlistError(f"{path}:{line}: cannot read statement {s.strip()[:80]!r}")
            pins = {}
            body_text = im.group("body")
            if body_text.strip() and "." not in body_text:
                raise NetlistError(f"{path}:{line}: instance {_clean(im.group('name'))} uses ordered "
                                   "connections; only named (.PIN(net)) connections are read")
            for c in _CONN.finditer(body_text):
                pins[_clean(c.group("pin"))] = c.group("net").strip()
            mod.instances.append(Instance(_clean(im.group("cell")), _clean(im.group("name")), pins, line))
        modules[name] = mod
    if not modules:
        raise NetlistError(f"{path}: no module found")
    return Netlist(path, modules)
