"""Runs gate, drain, drain_tight and variants: 1 mV ngspice sweeps of pfet_01v8 at tt and 27 C near the gm/ID plateau.

gate sweeps VSG from 0.5 to 1.3 V at VSD 0.85 and 0.9 V for 13 shapes, drain and drain_tight sweep VSD from 0.8 to
0.9 V at W 5 um and L 1 um with default and tight tolerances, and variants sweeps copies of the kit's bin for W 5 um
and L 1 um with voff, minv or the mobility terms changed. It prints the turning points of gm/ID and gm/gds, the
smoothness of gds, the jump of gds at the bin edges and gds against the derivative of the drain current, and
compares with build/tables. Run from the project's root after `make install`:

    .venv/bin/python tools/pfet_gds_step_study.py [--out DIR]
"""
import argparse
import re
import tempfile
from pathlib import Path

import numpy as np

from aal import ngspice, tables

ROOT = Path(__file__).resolve().parents[1]
SUBCIRCUIT = "sky130_fd_pr__pfet_01v8"
PAIR_VSG, PAIR_VSD, PAIR_GM_ID = 0.86, 0.85, 18.0
FOLD_VSG, FOLD_GM_ID = (0.89, 0.94, 0.98), 17.57
SHAPES = [(5, 0.5), (5, 1), (5, 2), (5, 4), (4, 1), (10, 1), (5, 0.75), (5, 1.5),
          (5, 0.998), (5, 0.999), (5, 1.001), (4.998, 1), (4.999, 1)]
GATE_SWEEP = "dc vg -0.5 -1.3 -0.001 vd -0.85 -0.9 -0.05"
DRAIN_SWEEP = "dc vd -0.8 -0.9 -0.001 vg -0.8 -1 -0.02"
TIGHT = ".option reltol=1e-6 abstol=1e-16"
BIN = "pshort_model.12"
VARIANTS = {
    "copy": {},
    "voff": {"voff": -0.08, "lvoff": 0, "wvoff": 0, "pvoff": 0},
    "minv": {"minv": 3},
    "mobility": {prefix + name: 0 for name in ("ua", "ub", "uc") for prefix in ("", "l", "w", "p")},
}


def kit_card(name, overrides):
    """The kit's bin of W 5 um and L 1 um as a model of its own, with some parameters replaced."""
    text = (ngspice.kit_library().parent / "continuous" / "models_fet.spice").read_text()
    found = re.search(rf"^\.model {re.escape(BIN)} pmos\n(?:\+.*\n)+", text, re.M)
    if not found:
        raise SystemExit(f"models_fet.spice of the kit holds no {BIN}")
    # rsh of the bin is a parameter of the kit's subcircuit, so it is set here for W 5 um
    card = found.group(0).replace("{swx_nrds}", f"{361 / 5 + 1489:g}").replace(BIN, name)
    for parameter, value in overrides.items():
        card, count = re.subn(rf"(?<![a-z]){parameter}\s*=\s*\S+", f"{parameter} = {value:g}", card)
        if count != 1:
            raise SystemExit(f"{parameter} appears {count} times in {BIN}, and once was expected")
    return card


def bin_voff(width_um, length_um):
    """voff of the bin with its length and width terms at the drawn size (binunit 2, so sizes in metres)."""
    card = kit_card(BIN, {})
    value = {key: float(re.search(rf"(?<![a-z]){key}\s*=\s*(\S+)", card).group(1))
             for key in ("voff", "lvoff", "wvoff", "pvoff")}
    length, width = length_um * 1e-6, width_um * 1e-6
    return value["voff"] + value["lvoff"] / length + value["wvoff"] / width + value["pvoff"] / (length * width)


def run(folder, name, devices, analysis, options=""):
    """One deck of pfet fingers on a shared gate and drain; voltages and currents come back as magnitudes."""
    lines = [f"* pfet_01v8 tt 27 C: {name}", f".lib {ngspice.kit_library()} tt", options]
    for index, device in enumerate(devices, 1):
        lines += [f"vm{index} d d{index} 0", device.format(index=index, drain=f"d{index}")]
    lines += ["vg g 0 0", "vd d 0 0", ".control", "set filetype=binary", "option temp=27"]
    vectors = ["v(g)", "v(d)"]
    for index, device in enumerate(devices, 1):
        prefix = f"@m.x{index}.m{SUBCIRCUIT}" if device.startswith("x") else f"@m{index}"
        vectors += [f"i(vm{index})"] + [f"{prefix}[{quantity}]" for quantity in ("id", "gm", "gds")]
    lines += ["save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]
    lines += [analysis, "write sweep.raw"]
    lines += [f"showmod m.x{index}.m{SUBCIRCUIT} : lmin" for index, device in enumerate(devices, 1)
              if device.startswith("x")]
    lines += [".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), Path(folder) / name, f"{name}.sp")

    names, values = ngspice.read_raw(Path(folder) / name / "sweep.raw")[0]
    column = {re.sub(r"^i\((@.*)\)$", r"\1", entry.lower()): index for index, entry in enumerate(names)}
    result = {"vsg": -values[:, column["v(g)"]], "vsd": -values[:, column["v(d)"]], "bins": {}}
    for index, vector in enumerate(vectors[2:]):
        device, quantity = divmod(index, 4)
        result[(device, ("i", "id", "gm", "gds")[quantity])] = np.abs(values[:, column[vector.lower()]])
    for index, model in re.findall(r"x(\d+):(\S+)", log):
        result["bins"][int(index) - 1] = model
    return result


def finger(width, length):
    return f"x{{index}} {{drain}} g 0 0 {SUBCIRCUIT} w={width:g} l={length:g}"


def at(result, vsd):
    keep = np.abs(result["vsd"] - vsd) < 1e-9
    return keep, result["vsg"][keep]


def turns(curve, after):
    slope = np.diff(curve)
    return [k for k in range(after + 1, len(slope)) if slope[k - 1] * slope[k] < 0]


def gate_study(folder, table):
    result = run(folder, "gate", [finger(*shape) for shape in SHAPES], GATE_SWEEP)
    print("gate sweep: shape, bin, VSD; gm/ID peak; turning points of gm/ID and of gm/gds above the peak as"
          " (VSG, gm/ID, gm/gds); largest |second difference of ln gds| over VSG 0.5 to 1.3 V")
    pair = {}
    for index, (width, length) in enumerate(SHAPES):
        for vsd in (PAIR_VSD, 0.9):
            keep, vsg = at(result, vsd)
            current, gm, gds = (result[(index, quantity)][keep] for quantity in ("i", "gm", "gds"))
            gm_id, gm_gds = gm / current, gm / gds
            peak = int(np.argmax(gm_id))
            listed = {label: ", ".join(f"({vsg[k]:.3f} V, {gm_id[k]:.3f}, {gm_gds[k]:.1f})"
                                       for k in turns(curve, peak)) or "none"
                      for label, curve in (("gm/ID", gm_id), ("gm/gds", gm_gds))}
            roughness = np.max(np.abs(np.diff(np.log(gds), 2)))
            print(f"  W {width:g} L {length:g} {result['bins'][index]} VSD {vsd:g} V: peak {gm_id[peak]:.2f} at"
                  f" {vsg[peak]:.3f} V; gm/ID {listed['gm/ID']}; gm/gds {listed['gm/gds']}; {roughness:.1e}")
            if vsd == PAIR_VSD:
                pair[(width, length)] = gds[np.argmin(np.abs(vsg - PAIR_VSG))]

            if width == 5 and length in table.lengths:
                rows = [int(np.argmin(np.abs(table.vgs - value))) for value in vsg]
                on_grid = np.abs(table.vgs[rows] - vsg) < 1e-6
                stored = table.curve("gds", length, 27.0, vsd)[rows][on_grid]
                print(f"    gds of the table against this run at {on_grid.sum()} shared points:"
                      f" largest difference {np.max(np.abs(stored / gds[on_grid] - 1)):.1e}")

            if (width, length, vsd) == (5, 1, PAIR_VSD):
                wanted = table.vgs_at_gm_id(PAIR_GM_ID, 1.0, 27.0, vsd)
                fine = np.exp(np.interp(wanted, vsg, np.log(gds)))
                stored = table.value("gds", 1.0, 27.0, wanted, vsd)
                print(f"    gds at the pair's bias (VSG {PAIR_VSG:g} V) {pair[(width, length)]:.5e} S, gm/gds of the"
                      f" table {table.value('gm_gds', 1.0, 27.0, PAIR_VSG, vsd):.1f}; gm/ID"
                      f" {PAIR_GM_ID:g} of the table lies at VSG {wanted:.4f} V, where the table interpolates"
                      f" {stored:.5e} S and this run gives {fine:.5e} S ({stored / fine - 1:+.1e})")

            if (width, length, vsd) == (5, 2, 0.9):
                roots = [(value, *(table.value(quantity, 2.0, 27.0, value, vsd) for quantity in ("gm_id", "gm_gds")))
                         for value in FOLD_VSG]
                print("    table inside the fold (VSG, gm/ID, gm/gds): "
                      + ", ".join(f"({value:g} V, {gm_id:.3f}, {gm_gds:.1f})" for value, gm_id, gm_gds in roots)
                      + f"; vgs_at_gm_id({FOLD_GM_ID:g}) {table.vgs_at_gm_id(FOLD_GM_ID, 2.0, 27.0, vsd):.3f} V")

    print("bin edges at the pair's bias: gds at the edge against the line through the two shapes below it")
    for label, below, edge in (("L 1 um", [(5, 0.998), (5, 0.999)], (5, 1)),
                               ("W 5 um", [(4.998, 1), (4.999, 1)], (5, 1))):
        expected = 2 * pair[below[1]] - pair[below[0]]
        change = abs(pair[below[1]] / pair[below[0]] - 1)
        print(f"  {label}: jump {pair[edge] / expected - 1:+.1e}, against a change of {change:.1e} per nm below it")


def drain_study(folder):
    print(f"drain sweep, W 5 L 1: gds of the model at VSD {PAIR_VSD:g} V against central differences over +-1 mV"
          " of the ammeter current i(vm) and of the model's id")
    for name, options in (("drain", ""), ("drain_tight", TIGHT)):
        result = run(folder, name, [finger(5, 1)], DRAIN_SWEEP, options)
        worst = roughness = 0.0
        for vsg in np.unique(np.round(result["vsg"], 6)):
            keep = np.abs(result["vsg"] - vsg) < 1e-9
            vsd, gds = result["vsd"][keep], result[(0, "gds")][keep]
            roughness = max(roughness, np.max(np.abs(np.diff(np.log(gds), 2))))
            k = int(np.argmin(np.abs(vsd - PAIR_VSD)))
            terminal, model = ((result[(0, quantity)][keep][k + 1] - result[(0, quantity)][keep][k - 1])
                               / (vsd[k + 1] - vsd[k - 1]) for quantity in ("i", "id"))
            worst = max(worst, abs(model / gds[k] - 1))
            if abs(vsg - PAIR_VSG) < 1e-6:
                print(f"  {name} VSG {vsg:g} V: gds {gds[k]:.5e} S, i(vm) {terminal / gds[k] - 1:+.1e},"
                      f" id {model / gds[k] - 1:+.1e}")
        print(f"  {name}: over VSG 0.8 to 1 V, largest difference of the id derivative {worst:.1e},"
              f" largest |second difference of ln gds| along VSD {roughness:.1e}")


def variant_study(folder):
    print(f"{BIN}: voff at W 5 um, L 1 um {bin_voff(5, 1):.4f} V")
    cards = "\n".join(kit_card(f"study_{name}", overrides) for name, overrides in VARIANTS.items())
    devices = [finger(5, 1)] + [f"m{{index}} {{drain}} g 0 0 study_{name} w=5 l=1 nrd=0.028 nrs=0.028"
                                for name in VARIANTS]
    result = run(folder, "variants", devices, "dc vg -0.5 -1.3 -0.001 vd -0.9 -0.9 -0.1", cards)
    voltages = (0.7, 0.8, 0.86, 0.9, 0.95, 1.0, 1.1)
    print(f"{BIN} at VSD 0.9 V: gm/ID at VSG " + ", ".join(f"{value:g}" for value in voltages) + " V;"
          " turning points of gm/ID and of gm/gds above the gm/ID peak as (VSG, gm/ID, gm/gds)")
    for index, name in enumerate(["kit"] + list(VARIANTS)):
        gm_id = result[(index, "gm")] / result[(index, "i")]
        gm_gds = result[(index, "gm")] / result[(index, "gds")]
        rows = [int(np.argmin(np.abs(result["vsg"] - value))) for value in voltages]
        listed = {label: ", ".join(f"({result['vsg'][k]:.3f} V, {gm_id[k]:.2f}, {gm_gds[k]:.1f})"
                                   for k in turns(curve, int(np.argmax(gm_id)))) or "none"
                  for label, curve in (("gm/ID", gm_id), ("gm/gds", gm_gds))}
        print(f"  {name}: " + ", ".join(f"{gm_id[row]:.2f}" for row in rows)
              + f"; gm/ID {listed['gm/ID']}; gm/gds {listed['gm/gds']}")
    print("  copy against kit, largest relative difference of the drain current above VSG 0.7 V: "
          f"{np.max(np.abs(result[(1, 'i')] / result[(0, 'i')] - 1)[result['vsg'] > 0.7]):.1e}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="folder for the run folders (a new one under /tmp if not given)")
    args = parser.parse_args()
    folder = Path(args.out or tempfile.mkdtemp(prefix="pfet_gds_step_"))
    table = tables.load(ROOT / "build" / "tables", "pfet_01v8", "tt")
    print(f"run folders in {folder}")
    gate_study(folder, table)
    drain_study(folder)
    variant_study(folder)


if __name__ == "__main__":
    main()
