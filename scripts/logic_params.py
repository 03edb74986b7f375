#!/usr/bin/env python3
"""Writes the logic bench's parameter sets from model bench run folders, or prints one set's -G options."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import logicparams  # noqa: E402

USAGE = "usage: logic_params.py write RUN_FOLDER OUT_FOLDER | logic_params.py flags PARAMS_FILE"


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "write":
            for corner, folder in sorted(logicparams.corner_folders(arguments[1]).items()):
                path = os.path.join(arguments[2], f"logic_{corner}.params")
                with open(path, "w") as handle:
                    handle.write(logicparams.generated_text(folder))
                print(f"wrote {path}")
            return 0
        if len(arguments) == 2 and arguments[0] == "flags":
            with open(arguments[1]) as handle:
                entries = logicparams.read(handle.read())
            print(" ".join(logicparams.verilator_flags(logicparams.sequencer_parameters(entries))))
            return 0
    except (OSError, logicparams.ParamsError) as error:
        print(f"logic_params: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
