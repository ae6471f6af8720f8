"""The detenta command."""

import sys
from pathlib import Path


def check_main(argv):
    import argparse

    from detenta import build, templatecheck

    parser = argparse.ArgumentParser(prog="detenta check", description="Check built cells against the template.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cells/*/layout.py)")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--build-dir", default="build")
    args = parser.parse_args(argv)
    names = args.cells or build.cell_names(Path(args.cells_dir))
    if not names:
        print("detenta check: no cells to check", file=sys.stderr)
        return 1
    faults = []
    for name in names:
        try:
            kind = build.load_layout(Path(args.cells_dir), name).kind
            pins = build.signal_ports(Path(args.cells_dir), name)
        except build.BuildError as error:
            faults.append(str(error))
            continue
        faults += templatecheck.check(Path(args.build_dir) / "gds" / f"{name}.gds", name, kind, pins)
    for fault in faults:
        print(f"detenta check: {fault}", file=sys.stderr)
    print(f"{len(names)} cells checked, {len(faults)} faults")
    return 1 if faults else 0


COMMANDS = {
    "build": lambda argv: __import__("detenta.build", fromlist=["main"]).main(argv),
    "check": check_main,
    "study": lambda argv: __import__("detenta.study", fromlist=["main"]).main(argv),
    "fit": lambda argv: __import__("detenta.fit", fromlist=["main"]).main(argv),
    "lib": lambda argv: __import__("detenta.characterise", fromlist=["main"]).main(argv),
    "crosscheck": lambda argv: __import__("detenta.characterise.crosscheck", fromlist=["main"]).main(argv),
    "mc": lambda argv: __import__("detenta.mc", fromlist=["main"]).main(argv),
    "retain": lambda argv: __import__("detenta.retain", fromlist=["main"]).main(argv),
    "liberty": lambda argv: __import__("detenta.liberty", fromlist=["main"]).main(argv),
    "specify": lambda argv: __import__("detenta.liberty", fromlist=["specify_main"]).specify_main(argv),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: detenta {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
