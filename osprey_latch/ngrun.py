"""Run one whole deck on a fresh libngspice, its transient counted:
``python -m osprey_latch.ngrun deck.sp LIMIT`` in a folder that holds the
run's ``.spiceinit``.

This is the path of a deck the per-worker library does not take
(osprey_latch.ngshared: a deck the splitter does not know, an ngspice error,
``OSPREY_SHARED=0``): its own process, as ``ngspice -b`` was, so a failing
deck cannot spoil a worker's library.  The deck is loaded whole
(``ngSpice_Circ``) and run with ``bg_run``, counted as on the shared path
(:meth:`osprey_latch.ngshared.Library.counted`); the ``.meas`` results print
as in ``ngspice -b`` ("Measurements for Transient Analysis" and its
``name = value`` lines), and so do ngspice's own error messages.

Printed: every line ngspice printed, then ``[osprey-latch] points N``.
Exit status: 0 the run ended by itself; 3 the transient passed LIMIT time
points and was stopped (``[osprey-latch] point limit`` line); 1 ngspice asked
to exit, or no transient ran (its message is in the output).
"""
from __future__ import annotations

import sys
from pathlib import Path

from .ngshared import Library, PointLimit

LIMIT_EXIT = 3
LIMIT_MARK = "[osprey-latch] point limit"
POINTS_MARK = "[osprey-latch] points "


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m osprey_latch.ngrun DECK LIMIT  (in a folder with the run's .spiceinit)",
              file=sys.stderr)
        return 2
    deck, limit = Path(argv[0]), int(argv[1])
    folder = Path.cwd()
    try:
        lib = Library(None, {}, folder, copy=False)
    except OSError as e:
        print(f"Error: [osprey-latch] {e}")
        return 1
    rc = 0
    if lib.broken:
        rc = 1                                  # .spiceinit or the OSDI models failed to load
    else:
        lib.circuit(deck.read_text().splitlines())
        try:
            lib.counted("run", limit)
        except PointLimit as e:
            lib.out.append(f"{LIMIT_MARK}: {e}")
            rc = LIMIT_EXIT
        except RuntimeError as e:
            lib.out.append(f"Error: [osprey-latch] {e}")
            rc = 1
        if rc == 0 and (lib.exit_status is not None or lib.points == 0):
            rc = lib.exit_status or 1
    lib.out.append(f"{POINTS_MARK}{lib.points}")
    sys.stdout.write("\n".join(lib.out) + "\n")
    sys.stdout.flush()
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
