"""Wiring capacitance of out and mir per pair finger, from the extracted ota5t netlist, into specs/ota5t_wiring.toml."""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "ota5t.spice"
SIZING = ROOT / "build" / "ota5t" / "sizing.json"
WIRING = ROOT / "specs" / "ota5t_wiring.toml"
NETS = ("out", "mir")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class WiringError(Exception):
    pass


def farads(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def statements(path):
    """Line number and text of each statement, with continuation lines joined and comments dropped."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such file; run 'signoff extract signoff/ota5t.toml' first") from None
    except UnicodeDecodeError:
        raise WiringError(f"{path}: not a SPICE netlist") from None
    found = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise WiringError(f"{path}:{number}: a continuation line with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((number, line))
    return found


def capacitors(path):
    """Name, the two nets and the value in farads of every capacitor in the extracted cell."""
    found, cells = [], []
    for number, line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            cells.append(words[1] if len(words) > 1 else "")
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: expected 'name net net value' for a capacitor, got {line!r}")
        try:
            value = farads(words[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} has no value in farads: {words[3]!r}") from None
        if value < 0:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} is negative: {words[3]}")
        if words[0].lower() in (name.lower() for name, *_ in found):
            raise WiringError(f"{path}:{number}: capacitor {words[0]} is given twice")
        found.append((words[0], words[1].lower(), words[2].lower(), value))
    if cells != ["ota5t"]:
        raise WiringError(f"{path}: expected the one subcircuit ota5t, found {', '.join(cells) or 'none'}")
    return found


def on_net(node, net):
    # with rc extraction the other pieces of a net are named NET__N
    return node == net or node.startswith(net + "__")


def totals(path, nets=NETS):
    """Femtofarads of the capacitors that touch each net; one between two of the nets counts in both."""
    sums, counts = {net: 0.0 for net in nets}, {net: 0 for net in nets}
    for _, first, second, value in capacitors(path):
        for net in nets:
            if on_net(first, net) or on_net(second, net):
                sums[net] += value * 1e15
                counts[net] += 1
    missing = [net for net in nets if not counts[net]]
    if missing:
        raise WiringError(f"{path}: no capacitor touches {' or '.join(missing)}, so the wiring can't be measured")
    return sums


def pair_fingers(path):
    try:
        devices = json.loads(Path(path).read_text())["devices"]
        fingers = [devices[name]["fingers"] for name in ("m1", "m2")]
    except FileNotFoundError:
        raise WiringError(f"{path}: no such file; run 'make views' first") from None
    except (ValueError, KeyError, TypeError):
        raise WiringError(f"{path}: not a sizing record with the fingers of m1 and m2") from None
    if any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in fingers):
        raise WiringError(f"{path}: the pair's fingers must be whole numbers of 1 or more, not {fingers}")
    if fingers[0] != fingers[1]:
        raise WiringError(f"{path}: m1 has {fingers[0]} fingers and m2 {fingers[1]}; the pair must have as many a side")
    return fingers[0]


def commit():
    """The short commit, and whether the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise WiringError(f"git can't name the commit: {error}") from None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def render(sums, fingers, source):
    run = (f"signoff extract signoff/ota5t.toml on commit {source}: {sums['out']:.2f} fF on out and "
           f"{sums['mir']:.2f} fF on mir with {fingers} pair fingers a side")
    return (f"# generated by 'make wiring' (tools/wiring.py) from commit {source}\n"
            "# drain wiring of the ota5t stage per pair finger, scaled by the sizer with each candidate's finger count\n"
            "[wiring]\n"
            f"out_ff_per_finger = {sums['out'] / fingers:.5f}\n"
            f"mir_ff_per_finger = {sums['mir'] / fingers:.5f}\n"
            f'run = "{run}"\n')


def main(argv=None):
    parser = argparse.ArgumentParser(description="sum the wiring capacitance of out and mir in the extracted ota5t "
                                     "netlist and write it per pair finger for the sizer")
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--sizing", default=SIZING, type=Path)
    parser.add_argument("--out", default=WIRING, type=Path)
    args = parser.parse_args(argv)
    try:
        sums = totals(args.netlist)
        fingers = pair_fingers(args.sizing)
        text = render(sums, fingers, commit())
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    args.out.write_text(text)
    print(f"wiring: {sums['out']:.2f} fF on out and {sums['mir']:.2f} fF on mir over {fingers} pair fingers a side, "
          f"written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
