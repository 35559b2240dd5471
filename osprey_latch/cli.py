"""``osprey-latch`` command line: one sub-command per module in ``commands/``."""
from __future__ import annotations

import argparse
import importlib
import sys

# Each module defines NAME, HELP, add_arguments(parser) and run(args) -> int.
COMMANDS = [
    "osprey_latch.commands.characterise",
    "osprey_latch.commands.foundation",
    "osprey_latch.commands.compare",
    "osprey_latch.commands.constraints",
    "osprey_latch.commands.liberty",
    "osprey_latch.commands.verilog_models",
    "osprey_latch.commands.write_sdf",
    "osprey_latch.commands.sdf_audit",
    "osprey_latch.commands.sim",
    "osprey_latch.commands.check_timescale",
    "osprey_latch.commands.sdf_report",
    "osprey_latch.commands.design_report",
    "osprey_latch.commands.step_study",
    "osprey_latch.commands.corner_temperature",
    "osprey_latch.commands.validate",
    "osprey_latch.commands.grid_study",
    "osprey_latch.commands.check_grid_study",
    "osprey_latch.commands.faults",
    "osprey_latch.commands.gate_build",
    "osprey_latch.commands.gates_report",
    "osprey_latch.commands.spec_report",
    "osprey_latch.commands.paths_report",
    "osprey_latch.commands.chain_model_study",
    "osprey_latch.commands.cost_report",
]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="osprey-latch",
                                     description="Characterise IHP SG13G2 state-holding cells into Liberty and SDF.")
    sub = parser.add_subparsers(dest="command", required=True)
    modules = {}
    for path in COMMANDS:
        mod = importlib.import_module(path)
        p = sub.add_parser(mod.NAME, help=mod.HELP, description=mod.HELP)
        mod.add_arguments(p)
        modules[mod.NAME] = mod
    args = parser.parse_args(argv)
    from .kit import KitError, check_env
    try:   # the kit first: PDK=nokit (or a PDK_ROOT without ihp-sg13g2) stops here, before any folder or tool
        check_env()
    except KitError as e:
        print(f"osprey-latch {args.command}: error: {e}", file=sys.stderr)
        return 2
    try:
        return int(modules[args.command].run(args) or 0)
    except KeyboardInterrupt:
        return 130
    except Exception as e:  # a clear message, not a traceback, for known error kinds
        from .cells import CellError
        from .corners import CornerFileError
        from .kit import KitError
        from .spice import FolderError, SpiceError
        from .measure.delay import MeasureError
        if isinstance(e, (CellError, CornerFileError, KitError, SpiceError, FolderError, MeasureError,
                          FileNotFoundError, ValueError)):
            print(f"osprey-latch {args.command}: error: {e}", file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
