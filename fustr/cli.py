"""The `fustr` command (installed by `pip install .`): a dispatcher.

    fustr retarget ARGS...    = python3 -m fustr.retarget ARGS...
    fustr --help              this list
"""
from __future__ import annotations

import sys


def _retarget(args):
    from .retarget.__main__ import main
    return main(args)


# subcommand -> (function of its arguments returning the exit status, one-line help)
COMMANDS = {
    "retarget": (_retarget, "retarget Magic cells to another row (fustr retarget --help)"),
}


def usage() -> str:
    return "usage: fustr COMMAND [ARGS...]\n\ncommands:\n" + "".join(
        f"  {k:10} {h}\n" for k, (_, h) in COMMANDS.items())


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] in (["-h"], ["--help"]):
        print(usage(), end="")
        return 0
    if not argv or argv[0] not in COMMANDS:
        if argv:
            print(f"fustr: unknown command '{argv[0]}'", file=sys.stderr)
        print(usage(), end="", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]][0](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
