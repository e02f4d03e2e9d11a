"""Studies of the trimmed comparator that no row judges: what the trim costs the stage, and the offset histogram.

cost: runs the block's cost bench (benches/cost.sp, written by 'aal size trimmed-comparator') through
'signoff sim' at tt, ss_hot and ff_cold on the schematic, or with --extracted on the extracted layout, and prints
a markdown table of the stage's gain and ugf from inp into the stage's 2 pF, the phase margin of the loop through
inn and the supply at codes 0, +-16 and +-31:

    .venv/bin/python tools/trimmed_study.py cost [--extracted] [--corners tt,ss_hot,ff_cold] [--out build/trim_cost]

crossings: runs the calibration bench with 5 mismatch samples at each crossing of CROSSINGS (ss -40 C and ff
125 C at 1.71 V, sf and fs at -40 and 125 C) on the extracted layout, in one 'signoff sim' call, and prints a
markdown table of the residual, the carry steps and the codes found at each:

    .venv/bin/python tools/trimmed_study.py crossings [--out build/trim_crossings]

histogram: reads the untrimmed threshold and the residual of every calibration sample of a sign-off run and draws
them as two histograms:

    .venv/bin/python tools/trimmed_study.py histogram --run build/signoff/trimmed_comparator [--png FILE] [--label WORDS]

Both fail on a missing run, file or figure; nothing is left out silently.
"""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

from aal import trim_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/trimmed_comparator.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
CORES = 2
CROSSING_SAMPLES = 5
# name: process, temperature, supply
CROSSINGS = {"ss_cold": ("ss", -40, 1.8), "ff_hot_1v71": ("ff", 125, 1.71), "sf_cold": ("sf", -40, 1.8),
             "sf_hot": ("sf", 125, 1.8), "fs_cold": ("fs", -40, 1.8), "fs_hot": ("fs", 125, 1.8)}
SAMPLE_FIGURES = ("untrimmed_mv", "residual_mv", "code", "step_max_mv", "step_min_mv")
SAMPLE = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def cost_config(out):
    """A configuration that adds the cost bench to the block's own, so that signoff sim runs it on its netlists."""
    out.mkdir(parents=True, exist_ok=True)
    path = out / "cost.toml"
    path.write_text(f'# written by tools/trimmed_study.py: the block\'s configuration and its cost bench, no row added\n'
                    f'include = "{CONFIG}"\n\n[[bench]]\nname = "cost"\n'
                    f'deck = "build/trimmed_comparator/benches/cost.sp"\n'
                    f'post = ".venv/bin/python -m aal.trim_figures cost"\n')
    return path


def run_cost(corners, extracted, out):
    config = cost_config(out)
    command = ["signoff", "sim", str(config), "cost", "--corner", ",".join(corners), "-j", str(CORES),
               "--out", str(out / "run")]
    if not extracted:
        command.append("--schematic")
    print(f"$ {shlex.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    if done.returncode != 0:
        raise StudyError(f"{shlex.join(command)} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-2000:]}")
    return {corner: read_figures(out / "run" / "spec" / "cost" / corner / "post.log") for corner in corners}


def read_figures(path):
    """The 'name = number' lines of a post script's log; a missing log or an unparsed line fails."""
    if not Path(path).is_file():
        raise StudyError(f"{path}: no such file; the run left no figures")
    figures = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        found = FIGURE_LINE.match(line)
        if not found:
            raise StudyError(f"{path}: unparsed line {line.strip()!r}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise StudyError(f"{path}: {found.group(1)} = {found.group(2)!r} is not a number") from None
    return figures


def cost_table(figures):
    """Markdown rows: corner, code, gain, ugf, phase margin, supply."""
    lines = ["| Corner | Code | Gain (dB) | UGF into 2 pF (MHz) | Phase margin, loop through inn (deg) | Supply (uA) |",
             "|---|---|---|---|---|---|"]
    for corner, values in figures.items():
        for code in trim_figures.COST_CODES:
            name = trim_figures.code_name(code)
            keys = [f"gain_{name}_db", f"ugf_{name}_mhz", f"pm_{name}_deg", f"idd_{name}_ua"]
            missing = [key for key in keys if key not in values]
            if missing:
                raise StudyError(f"{corner}: no {missing[0]} among the cost figures")
            lines.append(f"| {corner} | {code:+d} | " + " | ".join(f"{values[key]:.2f}" for key in keys) + " |")
    return "\n".join(lines)


def calibration_samples(run, bench="calibration"):
    """{corner: [{figure: value}, ...]} of every calibration sample of a sign-off or signoff sim run."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise StudyError(f"{folder}: no calibration runs here")
    found = {}
    for sample in sorted(folder.iterdir()):
        match = SAMPLE.match(sample.name)
        if not match:
            continue
        values = read_figures(sample / "post.log")
        for key in SAMPLE_FIGURES:
            if key not in values:
                raise StudyError(f"{sample / 'post.log'}: no {key}")
        found.setdefault(match.group("corner"), []).append({key: values[key] for key in SAMPLE_FIGURES})
    if not found:
        raise StudyError(f"{folder}: no sample folders")
    return found


def crossing_config(out):
    out.mkdir(parents=True, exist_ok=True)
    path = out / "crossings.toml"
    lines = ["# written by tools/trimmed_study.py: the block's configuration with the crossing corners", f'include = "{CONFIG}"']
    for name, (process, temp, vdd) in CROSSINGS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:g}", f"temp = {temp:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_crossings(out):
    config = crossing_config(out)
    command = ["signoff", "sim", str(config), "calibration", "--corner", ",".join(CROSSINGS), "--samples",
               str(CROSSING_SAMPLES), "-j", str(CORES), "--out", str(out / "run")]
    print(f"$ {shlex.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    if done.returncode != 0:
        raise StudyError(f"{shlex.join(command)} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-2000:]}")
    samples = calibration_samples(out / "run")
    missing = [name for name in CROSSINGS if len(samples.get(name, [])) != CROSSING_SAMPLES]
    if missing:
        raise StudyError(f"{out / 'run'}: {missing[0]} has {len(samples.get(missing[0], []))} samples, not {CROSSING_SAMPLES}")
    return samples


def crossing_table(samples):
    """Markdown rows: the residual's extremes, the largest and least carry step and the codes of each crossing."""
    lines = ["| Crossing | Process, temperature, supply | Residual (mV) | Largest step (mV) | Least step (mV) | Codes |",
             "|---|---|---|---|---|---|"]
    for name, (process, temp, vdd) in CROSSINGS.items():
        rows = samples[name]
        residuals = [row["residual_mv"] for row in rows]
        codes = [int(row["code"]) for row in rows]
        lines.append(f"| {name} | {process}, {temp:g} C, {vdd:g} V | {min(residuals):+.3f} to {max(residuals):+.3f} | "
                     f"{max(row['step_max_mv'] for row in rows):.3f} | {min(row['step_min_mv'] for row in rows):.3f} | "
                     f"{min(codes):+d} to {max(codes):+d} |")
    return "\n".join(lines)


def draw_histogram(samples, png, label=""):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    untrimmed = [row["untrimmed_mv"] for rows in samples.values() for row in rows]
    trimmed = [row["residual_mv"] for rows in samples.values() for row in rows]
    reach = max(abs(value) for value in untrimmed + trimmed)
    bins = [index * 0.1 - round(reach + 0.1, 1) for index in range(int(round(2 * (reach + 0.1) / 0.1)) + 1)]
    figure, axes = plt.subplots(figsize=(7, 3.6))
    axes.hist(untrimmed, bins=bins, alpha=0.6, label=f"untrimmed, {len(untrimmed)} samples")
    axes.hist(trimmed, bins=bins, alpha=0.8, label=f"after calibration, {len(trimmed)} samples")
    axes.axvspan(-0.30, 0.30, color="grey", alpha=0.15, label="residual row, within 0.30 mV")
    axes.set_xlabel("threshold minus inn (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"trimmed_comparator offsets at {', '.join(samples)}" + (f", {label}" if label else ""))
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="study", required=True)
    cost = commands.add_parser("cost")
    cost.add_argument("--extracted", action="store_true")
    cost.add_argument("--corners", default=",".join(CORNERS))
    cost.add_argument("--out", type=Path, default=Path("build/trim_cost"))
    crossings = commands.add_parser("crossings")
    crossings.add_argument("--out", type=Path, default=Path("build/trim_crossings"))
    histogram = commands.add_parser("histogram")
    histogram.add_argument("--run", type=Path, required=True)
    histogram.add_argument("--png", type=Path, default=Path("doc/figures/trimmed_offsets.png"))
    histogram.add_argument("--label", default="", help="words after the corners in the title, such as the netlist")
    arguments = parser.parse_args(argv)
    try:
        if arguments.study == "cost":
            print(cost_table(run_cost(arguments.corners.split(","), arguments.extracted, arguments.out)))
        elif arguments.study == "crossings":
            print(crossing_table(run_crossings(arguments.out)))
        else:
            samples = calibration_samples(arguments.run)
            draw_histogram(samples, arguments.png, arguments.label)
            for corner, rows in samples.items():
                untrimmed, residual = [row["untrimmed_mv"] for row in rows], [row["residual_mv"] for row in rows]
                print(f"{corner}: {len(rows)} samples, untrimmed {min(untrimmed):+.3f} to {max(untrimmed):+.3f} mV, "
                      f"residual {min(residual):+.3f} to {max(residual):+.3f} mV")
            print(f"histogram written to {arguments.png}")
    except StudyError as error:
        print(f"trimmed_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
