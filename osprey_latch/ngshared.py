"""ngspice as a shared library (``libngspice.so``), one per worker process,
keeping every circuit it has parsed.

Every ``ngspice -b`` run pays a fixed price before its transient starts:
parsing ``cornerMOSlv.lib`` and setting the PSP instances up, about 0.3 s on
this machine, against 0.4-1 s for the transient of a one-instance constraint
probe.  Most decks of a characterisation are the same circuit with other
waveforms: a constraint search runs the same probe circuit again and again
with the data edge moved.  A worker therefore parses each circuit once
(``ngSpice_Circ``) and, for each deck of that circuit, ``alter``s every input
source and load capacitor to the deck's values, runs the deck's own ``tran``
and ``meas`` commands, and frees the vectors (osprey_latch.circuit splits a
rendered deck into those parts).

A deck's numbers do not depend on what ran before it: each ``tran`` starts
from its own operating point and every source and capacitor is set anew
(tests/test_ngshared.py compares them with ``ngspice -b`` runs of the same
decks).  Anything unexpected (an ngspice error line outside a measurement,
an ngspice exit request, a deck the splitter does not know) returns ``None``
and the caller runs the deck in its own ``ngspice -b`` process, which names a
failing deck as usual; after an ngspice error the worker stops using the
library.  A deck that runs longer than the time-out stops the worker process
after saving the deck under ``build/failed/``.
"""
from __future__ import annotations

import ctypes
import os
import re
import shutil
import sys
import tempfile
import threading
from pathlib import Path

from . import circuit

LIBRARY = "libngspice.so"
LIBRARY_DIRS = ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu")
MAX_CIRCUITS = 32          # parsed circuits kept per worker (then all are dropped)
MAX_SESSIONS = 8           # fresh libraries one process may start (kits, or after an error)

_CB_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CB_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CB_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                            ctypes.c_void_p)
_CB_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_CB_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_CB_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def enabled() -> bool:
    """``OSPREY_SHARED=0`` runs every deck as its own ``ngspice -b`` process."""
    return os.environ.get("OSPREY_SHARED", "1").strip() not in ("0", "no", "off")


def library_path() -> Path:
    for d in [os.environ.get("OSPREY_LIBNGSPICE_DIR", "")] + list(LIBRARY_DIRS):
        if d and Path(d, LIBRARY).is_file():
            return Path(d, LIBRARY)
    raise OSError(f"{LIBRARY} not found in {', '.join(LIBRARY_DIRS)}")


class Session:
    """One libngspice simulator.  The library keeps its simulator in global
    variables, so each session loads its own copy of the file (a kit's OSDI
    models and ``.spiceinit`` are read once, when the library starts)."""

    def __init__(self, spiceinit_text: str, env: dict):
        self.out: list[str] = []
        self.broken = False
        self.spiceinit = spiceinit_text
        self.circuits: dict[str, str] = {}         # signature -> title of its loaded circuit
        self._n = 0
        self._cbs = (_CB_CHAR(self._char), _CB_STAT(lambda *a: 0), _CB_EXIT(self._exit),
                     _CB_DATA(0), _CB_INIT(0), _CB_BG(lambda *a: 0))
        old_env = {k: os.environ.get(k) for k in env}
        old = os.getcwd()
        with tempfile.TemporaryDirectory(prefix="osprey-shared-") as tmp:
            copy = Path(tmp, LIBRARY)
            shutil.copyfile(library_path(), copy)
            self.lib = ctypes.CDLL(str(copy), mode=os.RTLD_LOCAL)   # (the mapping outlives the file)
            self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
            self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
            # the library reads .spiceinit from the working folder when it
            # starts; its paths name $PDK_ROOT and $PDK
            Path(tmp, ".spiceinit").write_text(spiceinit_text)
            os.environ.update(env)
            os.chdir(tmp)
            try:
                self.lib.ngSpice_Init(*self._cbs, None)
            finally:
                os.chdir(old)
                for k, v in old_env.items():
                    if v is None:
                        os.environ.pop(k, None)
                    else:
                        os.environ[k] = v
        if self._errors(self.out):
            self.broken = True

    # -- callbacks -------------------------------------------------------
    def _char(self, text, ident, user):
        s = text.decode(errors="replace")
        # "stdout x" / "stderr x": both arrive here, in order
        self.out.append(s.split(" ", 1)[1] if s.startswith(("stdout ", "stderr ")) else s)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.broken = True
        self.out.append(f"[osprey-latch] ngspice asked to exit (status {status})")
        return 0

    # -- helpers ---------------------------------------------------------
    def _cmd(self, text: str) -> None:
        self.lib.ngSpice_Command(text.encode())

    @staticmethod
    def _errors(lines) -> bool:
        for line in lines:
            t = line.strip().lower()
            if (t.startswith("error") or "error:" in t) and not t.startswith("error: measure"):
                return True
        return False

    def _select(self, sp: circuit.Split, circuit_key: str) -> bool:
        sig = circuit_key + "\n" + sp.signature
        title = self.circuits.get(sig)
        if title is None:
            if len(self.circuits) >= MAX_CIRCUITS:
                for _ in range(len(self.circuits)):
                    self._cmd("remcirc")
                self.circuits.clear()
            self._n += 1
            title = f"* osprey-latch circuit {os.getpid()}-{self._n}"
            lines = [title] + sp.netlist + [".end"]
            arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
            self.out.clear()
            self.lib.ngSpice_Circ(arr)
            if self.broken or self._errors(self.out):
                self.broken = True
                return False
            self.circuits[sig] = title
            return True
        self.out.clear()
        self._cmd("setcirc")
        for line in self.out:
            m = re.match(r"^\s*(?:Current\s+)?(\d+)\s+(.*)$", line)
            if m and m.group(2).strip() == title:
                self._cmd(f"setcirc {m.group(1)}")
                return True
        self.broken = True
        return False

    def run(self, deck: str, timeout: float, on_timeout, circuit_key: str = "") -> str | None:
        """ngspice's output of one deck, or ``None`` (run it on its own).
        ``circuit_key`` (the model files' fingerprint) is part of a parsed
        circuit's identity: a changed netlist file is parsed again."""
        if self.broken:
            return None
        sp = circuit.split(deck)
        if sp is None or not self._select(sp, circuit_key):
            return None
        self.out.clear()
        for a in sp.alters:
            self._cmd(f"alter {a}")
        timer = threading.Timer(timeout, on_timeout)
        timer.daemon = True
        timer.start()
        try:
            self._cmd(sp.tran)
        finally:
            timer.cancel()
        for m in sp.measures:
            self._cmd(m)
        self._cmd("destroy all")
        text = "\n".join(self.out)
        if self.broken or self._errors(self.out):
            self.broken = True                   # never trust this library again in this process
            return None
        return text


_SESSIONS: dict = {}       # identity -> Session
_STARTED = 0


def session(identity: str, spiceinit_text: str, env: dict) -> Session | None:
    """This process's simulator for ``identity`` (the kit's ``.spiceinit``,
    OSDI models and PDK_ROOT); a new one replaces a broken one.  ``None``:
    run ngspice -b."""
    global _STARTED
    s = _SESSIONS.get(identity)
    if s is not None and not s.broken:
        return s
    if _STARTED >= MAX_SESSIONS:
        return None
    _STARTED += 1
    try:
        s = Session(spiceinit_text, env)
    except OSError as e:                         # no libngspice: every deck on its own
        print(f"[osprey-latch] {LIBRARY} not usable ({e}); running ngspice -b", file=sys.stderr)
        _STARTED = MAX_SESSIONS
        return None
    _SESSIONS[identity] = s
    return None if s.broken else s
