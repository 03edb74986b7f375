#!/usr/bin/env python3
"""The whole logic in Icarus from power-up, with every output read after reset."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import reset, spice  # noqa: E402

spice.report_cpu()


def main():
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "reset")
    try:
        unknown = reset.unknown_outputs(reset.run(root, folder))
    except spice.SimulationError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name in unknown:
        print(f"reset: {name} holds x or z after reset", file=sys.stderr)
    spice.figure("unknown_outputs", len(unknown))
    return 0


if __name__ == "__main__":
    sys.exit(main())
