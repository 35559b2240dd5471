"""ngspice as a shared library (``libngspice.so``), one per worker process,
keeping every circuit it has parsed; every transient counted.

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
and the caller runs the deck on its own (osprey_latch.ngrun, a fresh process),
which names a failing deck as usual; after an ngspice error the worker stops
using the library.

**A transient is bounded by a count, not by time.**  ngspice runs the
``tran`` as ``bg_tran ...`` in its background thread and calls ``SendData``
once per accepted time point (measured here: as many calls as the ``time``
vector has points, on the calling thread for a plain command and on the
background thread for a ``bg_`` one); :meth:`Library.counted` counts them.
The Python thread waits on an event that the ``BGThreadRunning`` callback
sets when the run ends and the counter sets when the count passes the bound;
then it sends ``bg_halt`` (ngspice stops at its next time point:
"tran simulation interrupted"), waits for the end, marks the library unusable
and raises :class:`PointLimit`.  ngspice's own limits do not bound a run:
ITL5 is parsed and ignored (cktsopt.c ``case OPT_ITL5: break;``).  Between
two accepted points ngspice's own counts hold (ITL4 Newton iterations per try,
each rejected try shortens the step until "timestep too small"), so the
accepted points bound the whole transient.
"""
from __future__ import annotations

import ctypes
import itertools
import os
import re
import shutil
import sys
import threading
from collections import OrderedDict
from pathlib import Path

from . import circuit

LIBRARY = "libngspice.so"
LIBRARY_DIRS = ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu")
# parsed circuits kept per worker; past it the least recently used is removed
# (measured: 1-8 MB each, a flop's about 5 MB)
MAX_CIRCUITS = 64
MAX_SESSIONS = 8           # fresh libraries one process may start (kits, or after an error)
# ngspice copies each command into a 1024-byte buffer (sharedspice.c, runc:
# strncpy(buf, command, 1024)); measured: an `alter` of 1188 characters ran
# cut short, with no error.  A deck needing a longer command runs whole.
COMMAND_BYTES = 1024

_CB_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CB_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CB_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                            ctypes.c_void_p)
_CB_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_CB_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_CB_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_COPIES = itertools.count(1)


def enabled() -> bool:
    """``OSPREY_SHARED=0``: no library kept per worker; every deck runs on its
    own (osprey_latch.ngrun, a fresh process per deck, counted the same way)."""
    return os.environ.get("OSPREY_SHARED", "1").strip() not in ("0", "no", "off")


def library_path() -> Path:
    for d in [os.environ.get("OSPREY_LIBNGSPICE_DIR", "")] + list(LIBRARY_DIRS):
        if d and Path(d, LIBRARY).is_file():
            return Path(d, LIBRARY)
    raise OSError(f"{LIBRARY} not found in {', '.join(LIBRARY_DIRS)} (OSPREY_LIBNGSPICE_DIR names another folder); "
                  "every ngspice run is counted through it")


class PointLimit(RuntimeError):
    """A transient passed its bound of accepted time points and was stopped."""
    def __init__(self, points: int, limit: int):
        self.points, self.limit = points, limit
        super().__init__(f"{points} time points > bound {limit}")


class Library:
    """One started libngspice with its callbacks: the lines it prints, a count
    of the time points of the running transient, the end of its background
    thread.  The library keeps its simulator in global variables, so with
    ``copy`` each instance loads its own copy of the file (a kit's OSDI models
    and ``.spiceinit`` are read once, when the library starts, from ``folder``)."""

    def __init__(self, spiceinit_text: str | None, env: dict, folder: Path, copy: bool = True):
        self.out: list[str] = []
        self.broken = False
        self.exit_status: int | None = None
        self.points = 0
        self._limit = 0
        self._wake = threading.Event()       # the run ended, or passed its bound
        self._ended = threading.Event()      # the background thread ended
        self._cbs = (_CB_CHAR(self._char), _CB_STAT(lambda *a: 0), _CB_EXIT(self._exit),
                     _CB_DATA(self._data), _CB_INIT(lambda *a: 0), _CB_BG(self._bg))
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = library_path()
        if copy:
            dst = folder / f"libngspice-{next(_COPIES)}.so"
            shutil.copyfile(path, dst)
            path = dst
        try:
            self.lib = ctypes.CDLL(str(path), mode=os.RTLD_LOCAL)
        finally:
            if copy:
                path.unlink()                  # (the mapping outlives the file)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        # the library reads .spiceinit from the working folder when it starts;
        # its paths name $PDK_ROOT and $PDK (``None``: the folder has it already)
        if spiceinit_text is not None:
            (folder / ".spiceinit").write_text(spiceinit_text)
        old_env = {k: os.environ.get(k) for k in env}
        old = os.getcwd()
        os.environ.update(env)
        os.chdir(folder)
        try:
            self.lib.ngSpice_Init(*self._cbs, None)
        finally:
            os.chdir(old)
            for k, v in old_env.items():
                if v is None:
                    os.environ.pop(k, None)
                else:
                    os.environ[k] = v
        if errors(self.out):
            self.broken = True

    # -- callbacks (the data and end callbacks come from ngspice's background thread)
    def _char(self, text, ident, user):
        s = text.decode(errors="replace")
        # "stdout x" / "stderr x": both arrive here, in order
        self.out.append(s.split(" ", 1)[1] if s.startswith(("stdout ", "stderr ")) else s)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.broken = True
        self.exit_status = status
        self.out.append(f"[osprey-latch] ngspice asked to exit (status {status})")
        return 0

    def _data(self, values, count, ident, user):
        self.points += 1
        if self.points > self._limit:
            self._wake.set()
        return 0

    def _bg(self, exited, ident, user):
        if exited:
            self._ended.set()
            self._wake.set()
        return 0

    # -- commands --------------------------------------------------------
    def command(self, text: str) -> int:
        return self.lib.ngSpice_Command(text.encode())

    def circuit(self, lines: list[str]) -> int:
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        return self.lib.ngSpice_Circ(arr)

    def counted(self, command: str, limit: int) -> int:
        """Run ``command`` (``tran ...``, ``run``) in ngspice's background thread
        and wait for its end; the number of time points it accepted.  Past
        ``limit`` points the run is halted, this library is not used again and
        :class:`PointLimit` is raised.  No time-out: the wait ends with the run
        or with the count."""
        self.points, self._limit = 0, limit
        self._wake.clear()
        self._ended.clear()
        n = len(self.out)
        if self.command("bg_" + command) != 0 or any("cannot execute" in l for l in self.out[n:]):
            self.broken = True                  # no background thread was started
            raise RuntimeError(f"ngspice did not start bg_{command}: " + "; ".join(self.out[n:][-3:]))
        self._wake.wait()
        over = self.points > limit
        if over and not self._ended.is_set():
            self.command("bg_halt")             # ngspice stops at its next time point
        self._ended.wait()
        self.command("bg_halt")                 # joins the ended thread (ngspice: "Background thread stopped")
        if over:
            self.broken = True
            raise PointLimit(self.points, limit)
        return self.points


def errors(lines) -> bool:
    """An ngspice error line other than a failed measurement."""
    for line in lines:
        t = line.strip().lower()
        if (t.startswith("error") or "error:" in t) and not t.startswith("error: measure"):
            return True
    return False


class Session(Library):
    """A worker's simulator: the circuits it has parsed, each deck run on one."""

    def __init__(self, spiceinit_text: str, env: dict, folder: Path):
        super().__init__(spiceinit_text, env, folder, copy=True)
        self.spiceinit = spiceinit_text
        self.circuits: OrderedDict[str, str] = OrderedDict()   # signature -> title, least recently used first
        self._n = 0

    def _number(self, title: str) -> str | None:
        """ngspice's number of the loaded circuit with this title (``setcirc`` lists them)."""
        self.out.clear()
        self.command("setcirc")
        for line in self.out:
            m = re.match(r"^\s*(?:Current\s+)?(\d+)\s+(.*)$", line)
            if m and m.group(2).strip() == title:
                return m.group(1)
        return None

    def _evict(self) -> bool:
        """Remove the least recently used circuit."""
        sig, title = next(iter(self.circuits.items()))
        num = self._number(title)
        if num is None:
            return False
        self.command(f"setcirc {num}")
        self.command("remcirc")
        del self.circuits[sig]
        return True

    def _select(self, sp: circuit.Split, circuit_key: str) -> bool:
        sig = circuit_key + "\n" + sp.signature
        title = self.circuits.get(sig)
        if title is None:
            while len(self.circuits) >= MAX_CIRCUITS:
                if not self._evict():
                    self.broken = True
                    return False
            self._n += 1
            title = f"* osprey-latch circuit {os.getpid()}-{self._n}"
            self.out.clear()
            self.circuit([title] + sp.netlist + [".end"])
            if self.broken or errors(self.out):
                self.broken = True
                return False
            self.circuits[sig] = title
            return True
        self.circuits.move_to_end(sig)          # most recently used last
        num = self._number(title)
        if num is not None:
            self.command(f"setcirc {num}")
            return True
        self.broken = True
        return False

    def run(self, deck: str, limit: int, circuit_key: str = "") -> tuple[str, int] | None:
        """ngspice's output of one deck and the time points its transient
        accepted, or ``None`` (run it on its own).  More than ``limit`` points:
        :class:`PointLimit`.  ``circuit_key`` (the model files' fingerprint) is
        part of a parsed circuit's identity: a changed netlist file is parsed
        again."""
        if self.broken:
            return None
        sp = circuit.split(deck)
        if sp is None:
            return None
        commands = [f"alter {a}" for a in sp.alters] + ["bg_" + sp.tran] + sp.measures
        if max(len(c.encode()) for c in commands) >= COMMAND_BYTES or not self._select(sp, circuit_key):
            return None
        self.out.clear()
        for a in sp.alters:
            self.command(f"alter {a}")
        try:
            points = self.counted(sp.tran, limit)
        except RuntimeError as e:
            if isinstance(e, PointLimit):
                raise
            return None
        for m in sp.measures:
            self.command(m)
        self.command("destroy all")
        text = "\n".join(self.out)
        if self.broken or errors(self.out):
            self.broken = True                   # never trust this library again in this process
            return None
        return text, points


_SESSIONS: dict = {}       # identity -> Session
_STARTED = 0


def session(identity: str, spiceinit_text: str, env: dict, folder: Path) -> Session | None:
    """This process's simulator for ``identity`` (the kit's ``.spiceinit``,
    OSDI models and PDK_ROOT), started in ``folder`` (the worker's run
    folder); a new one replaces a broken one.  ``None``: run the deck on its
    own."""
    global _STARTED
    s = _SESSIONS.get(identity)
    if s is not None and not s.broken:
        return s
    if _STARTED >= MAX_SESSIONS:
        return None
    _STARTED += 1
    try:
        s = Session(spiceinit_text, env, folder)
    except OSError as e:                         # no libngspice: every deck on its own (which names it)
        print(f"[osprey-latch] {LIBRARY} not usable ({e})", file=sys.stderr)
        _STARTED = MAX_SESSIONS
        return None
    _SESSIONS[identity] = s
    return None if s.broken else s
