"""The aal command."""

import argparse
import json
import re
import sys
from pathlib import Path

from . import characterize as characterisation
from . import ngspice, ota5t

BUILD = Path("build")
LIST_OPTIONS = ("--L", "--temps", "--corners")
INTERRUPTED = 130


class UsageError(Exception):
    """A request that the tool can't carry out; nothing was written."""


def size(arguments):
    if arguments.block in ("slope-comparator", "trimmed-comparator", "flash-adc"):
        return size_block(arguments)
    if arguments.block != "ota5t":
        raise UsageError(f"unknown block {arguments.block!r} (known: ota5t, slope-comparator, trimmed-comparator, flash-adc)")
    chosen = [flag for flag, value in (("--sizes", arguments.sizes), ("--model", arguments.model), ("--spec", arguments.spec)) if value]
    if len(chosen) != 1:
        raise UsageError("give exactly one of --sizes FILE, --model NAME or --spec FILE")
    stray = [flag for flag, value, owners in (("--json", arguments.json, ("--model",)),
                                               ("--pair-scale", arguments.pair_scale != 1.0, ("--model",)),
                                               ("--tables", arguments.tables, ("--spec",)), ("--out", arguments.out, ("--sizes", "--spec")))
             if value and chosen[0] not in owners]
    if stray:
        raise UsageError(f"{stray[0]} does not go with {chosen[0]}")
    if arguments.sizes:
        sizes = ota5t.read_sizes(arguments.sizes)
        folder = ota5t.write_views(sizes, arguments.out or BUILD / "ota5t")
        print(f"ota5t: netlist, benches, pin list and sizing written to {folder}/")
        for name, device in sizes["devices"].items():
            print(f"  {name:6} {device['kind']:10} w {device['w']:g} um  l {device['l']:g} um  x {device['fingers']}")
        return 0
    if arguments.model:
        return size_textbook(arguments)
    return size_tables(arguments)


def size_tables(arguments):
    from . import sizing

    try:
        folder = sizing.size(arguments.spec, arguments.tables or BUILD, arguments.out or BUILD / "ota5t")
    except sizing.SizingError as error:
        raise UsageError(str(error)) from None
    print(f"ota5t: netlist, benches, pin list, sizing and prediction written to {folder}/")
    return 0


def size_block(arguments):
    """aal size for a block that is sized from its own specification file beside the stage's."""
    import importlib

    from . import sizing

    cell = arguments.block.replace("-", "_")
    module = importlib.import_module(f".{cell}", __package__)
    stray = [flag for flag, value in (("--sizes", arguments.sizes), ("--model", arguments.model), ("--json", arguments.json),
                                      ("--pair-scale", arguments.pair_scale != 1.0)) if value]
    if stray:
        raise UsageError(f"{stray[0]} does not go with {arguments.block}")
    try:
        folder = module.size(arguments.spec or f"specs/{cell}.toml", arguments.tables or BUILD, arguments.out or BUILD / cell)
    except sizing.SizingError as error:
        raise UsageError(str(error)) from None
    print(f"{cell}: netlist, benches, pin list and sizing written to {folder}/")
    return 0


def size_textbook(arguments):
    from . import textbook

    if arguments.model not in textbook.MODELS:
        raise UsageError(f"unknown model {arguments.model!r} (models: {', '.join(textbook.MODELS)})")
    figures = textbook.size(pair_scale=arguments.pair_scale)
    print(f"ota5t, the lesson's model with its own constants, pair at {arguments.pair_scale:g} of its sized width")
    print(textbook.report(figures))
    if arguments.json:
        path = Path(arguments.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(textbook.as_record(figures, arguments.pair_scale), indent=1) + "\n")
        print(f"figures written to {path}")
    return 0


def layout(arguments):
    blocks = {"ota5t": ("ota5t", "aal size ota5t"), "slope-comparator": ("slope_comparator", "aal size slope-comparator"),
              "trimmed-comparator": ("trimmed_comparator", "aal size trimmed-comparator"),
              "flash-adc": ("flash_adc", "aal size flash-adc")}
    if arguments.block not in blocks:
        raise UsageError(f"unknown block {arguments.block!r} (known: {', '.join(blocks)})")
    cell, command = blocks[arguments.block]
    if arguments.stage and arguments.block in ("ota5t", "flash-adc"):
        raise UsageError("--stage goes with the blocks that place the stage, slope-comparator and trimmed-comparator")
    source = Path(arguments.sizing or BUILD / cell / "sizing.json")
    try:
        sizing = json.loads(source.read_text())
    except FileNotFoundError:
        raise UsageError(f"{source}: no such file; run '{command}' first") from None
    except json.JSONDecodeError as error:
        raise UsageError(f"{source}: not a sizing record ({error})") from None
    target = Path(arguments.out or BUILD / "gds" / f"{cell}.gds")
    if arguments.block == "ota5t":
        from .layout import ota5t as drawing

        drawing.write(sizing, target)
    elif arguments.block == "flash-adc":
        from .layout import flash_adc as drawing

        try:
            drawing.write(sizing, source.parent, target)
        except (drawing.LayoutError, ValueError) as error:
            raise UsageError(f"{source}: {error}") from None
    else:
        from .layout import rows

        if arguments.block == "slope-comparator":
            from .layout import slope_comparator as drawing
        else:
            from .layout import trimmed_comparator as drawing

        stage = Path(arguments.stage or BUILD / "gds" / "ota5t.gds")
        if not stage.is_file():
            raise UsageError(f"{stage}: no such file; run 'aal layout ota5t' first, the block places that cell")
        try:
            drawing.write(sizing, stage, target)
        except (drawing.LayoutError, rows.RowError, ValueError) as error:
            raise UsageError(f"{source}: {error}") from None
    print(f"{cell}: layout written to {target}")
    return 0


def verify(arguments):
    from . import verify as comparison

    if arguments.block != "ota5t":
        raise UsageError(f"unknown block {arguments.block!r} (known: ota5t)")
    if arguments.jobs is not None and arguments.jobs < 1:
        raise UsageError(f"--jobs must be 1 or more, not {arguments.jobs}")
    try:
        misses = comparison.verify(arguments.folder, arguments.limits, arguments.corners, arguments.mc, arguments.seed,
                                   arguments.extracted, arguments.jobs)
    except (comparison.VerifyError, ValueError) as error:
        raise UsageError(str(error)) from None
    for line in misses:
        print(line)
    print(f"verify: {'FAIL' if misses else 'PASS'}, {len(misses)} figures outside their tolerance")
    return 1 if misses else 0


def characterize(arguments):
    from . import mismatch, ngspice

    try:
        library = ngspice.kit_library()
        lengths = characterisation.parse_lengths(arguments.L)
        temperatures = characterisation.parse_temperatures(arguments.temps)
        corners = characterisation.parse_corners(arguments.corners, library)
        devices = characterisation.check_devices(arguments.device or [])
    except ngspice.NgspiceError as error:
        raise UsageError(str(error)) from None
    if arguments.jobs is not None and arguments.jobs < 1:
        raise UsageError(f"--jobs must be 1 or more, not {arguments.jobs}")
    command = ["aal", "characterize"] + [word for device in devices for word in ("--device", device)]
    command += ["--L", arguments.L, "--corners", arguments.corners, "--temps", arguments.temps]
    if arguments.mismatch is not None:
        command += ["--mismatch", str(arguments.mismatch), "--seed", str(arguments.seed)]
    pairs = None if arguments.mismatch is None else mismatch.Pairs(devices, lengths, arguments.mismatch, arguments.seed)
    try:
        written = characterisation.characterize(devices, lengths, corners, temperatures, arguments.out,
                                                jobs=arguments.jobs, command=" ".join(command), pairs=pairs)
    except ngspice.NgspiceError as error:
        raise UsageError(str(error)) from None
    for path in written:
        print(f"characterize: wrote {path}")
    return 0


def plot(arguments):
    from . import plots

    for path in plots.plot(arguments.tables, arguments.out):
        print(f"plot: wrote {path}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="aal", description="gm/ID sizing of analog blocks on SKY130")
    commands = top.add_subparsers(dest="command", required=True)

    sizing = commands.add_parser("size", help="size a block and write its netlist, benches and pin list")
    sizing.add_argument("block", help="ota5t, slope-comparator, trimmed-comparator or flash-adc")
    sizing.add_argument("--sizes", help="a sizes file (TOML) with every device's w, l and fingers")
    sizing.add_argument("--model", help="a named model of the lesson")
    sizing.add_argument("--spec", help="a sizing specification (TOML)")
    sizing.add_argument("--tables", help="with --spec: the build folder or the table folder beneath it (default build)")
    sizing.add_argument("--out", help="output folder (default build/ota5t)")
    sizing.add_argument("--json", help="with --model: write the figures to this file")
    sizing.add_argument("--pair-scale", type=float, default=1.0, help="with --model: draw the pair at this fraction of its width")
    sizing.set_defaults(run=size)

    drawing = commands.add_parser("layout", help="draw a block's layout from its sizing record")
    drawing.add_argument("block")
    drawing.add_argument("--sizing", help="sizing record (default build/BLOCK/sizing.json)")
    drawing.add_argument("--out", help="GDS file (default build/gds/BLOCK.gds)")
    drawing.add_argument("--stage", help="with slope-comparator or trimmed-comparator: the stage's GDS that the block places "
                         "(default build/gds/ota5t.gds)")
    drawing.set_defaults(run=layout)

    checking = commands.add_parser("verify", help="compare the sizer's prediction with simulation at corners and by Monte Carlo")
    checking.add_argument("block")
    checking.add_argument("--corners", required=True, help="corners of the limits file, comma-separated")
    checking.add_argument("--mc", type=int, required=True, metavar="N",
                          help="Monte Carlo samples at each corner; at least 3, the least that gives a sigma")
    checking.add_argument("--seed", type=int, required=True, help="seed of the whole draw")
    checking.add_argument("--extracted", help="an extracted netlist (signoff extract) in place of the schematic")
    checking.add_argument("--folder", default=str(BUILD / "ota5t"), help="the sized views (default build/ota5t)")
    checking.add_argument("--limits", default="signoff/ota5t.limits.toml", help="the limits file that names the corners")
    checking.add_argument("--jobs", type=int, help="ngspice processes at once (default the usable cores)")
    checking.set_defaults(run=verify)

    sweeping = commands.add_parser("characterize", help="sweep the kit's transistors into gm/ID tables")
    sweeping.add_argument("--device", action="append", help="a kit device, pfet_01v8 or nfet_01v8 (repeat for more)")
    sweeping.add_argument("--L", required=True, help="gate lengths in um, comma-separated")
    sweeping.add_argument("--corners", required=True, help="process corners of the kit, comma-separated")
    sweeping.add_argument("--temps", required=True, help="temperatures in C, comma-separated")
    sweeping.add_argument("--out", default=str(BUILD / "tables"), help="output folder (default build/tables)")
    sweeping.add_argument("--jobs", type=int, help="ngspice processes at once (default the core count)")
    sweeping.add_argument("--mismatch", type=int, metavar="SAMPLES", help="Monte Carlo pairs per gate area")
    sweeping.add_argument("--seed", type=int, default=1, help="seed of the first mismatch deck (default 1)")
    sweeping.set_defaults(run=characterize)

    figures = commands.add_parser("plot", help="draw the tables at tt and 27 C and the mismatch fit")
    figures.add_argument("--tables", default=str(BUILD / "tables"), help="table folder (default build/tables)")
    figures.add_argument("--out", default=str(BUILD / "plots"), help="figure folder (default build/plots)")
    figures.set_defaults(run=plot)
    return top


def joined(argv):
    """argparse reads the list in '--temps -40,27,125' as an option, so a list option takes its value with '='."""
    words, index = list(argv), 0
    while index < len(words) - 1:
        if words[index] in LIST_OPTIONS and re.match(r"-\.?\d", words[index + 1]):
            words[index:index + 2] = [f"{words[index]}={words[index + 1]}"]
        index += 1
    return words


def main(argv=None):
    arguments = parser().parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        with ngspice.interruptible():
            return arguments.run(arguments)
    except (UsageError, ota5t.SizesError, ValueError) as error:
        print(f"aal {arguments.command}: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("aal: interrupted; nothing written", file=sys.stderr)
        return INTERRUPTED


if __name__ == "__main__":
    sys.exit(main())
