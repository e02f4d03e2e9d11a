"""The command face of the benches' post scripts: python -m aal.NAME BENCH [FILE], figures printed as name = number."""

import os
import sys
from pathlib import Path


def main(argv, program, benches, default_file, errors, whole=()):
    """Read FILE (or default_file in $SIGNOFF_DIR), compute the bench's figures and print them; 2 on bad usage, 1 when
    the file is missing or can't give the figures."""
    arguments = sys.argv[1:] if argv is None else argv
    if not arguments or arguments[0] not in benches or len(arguments) > 2:
        print(f"usage: python -m aal.{program} {'|'.join(benches)} [FILE]", file=sys.stderr)
        return 2
    path = Path(arguments[1]) if len(arguments) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / default_file
    try:
        text = path.read_text()
    except FileNotFoundError:
        print(f"{program}: {path}: no such file", file=sys.stderr)
        return 1
    try:
        figures = benches[arguments[0]](text, str(path))
    except errors as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name in whole else f"{name} = {value:.6g}")
    return 0
