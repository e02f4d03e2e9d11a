"""Runs of the ota5t enable study on the schematic, outside CI: 118 ngspice runs, two at a time, one folder each.

Schemes present, gate_switch, live_reference and held_bias, 15 runs each: startup, restart (enable at 100 ns,
power-down at 5 us, enable again 20 us later, 2 ns step), supply (with the tail current and the gate capacitance
of the bias node) and ac at tt (27 C), ss_hot (ss, 125 C) and ff_cold (ff, -40 C), and powerdown at tt, ss and ff
at 27 C. gate_switch and live_reference run powerdown again with the reference on, as they assume (6 runs).
held_bias runs restart with 1 ms off and a 20 ns step at the three corners, and with 20 us off and a 20 ns step at
tt (4 runs). The faults enable_min_width and pair_quarter_width run startup and ac at the three corners on every
scheme (42 runs) and restart as well on held_bias (6 runs); enable_min_width leaves the gate_switch netlist as it
is, so that pair takes the scheme's own figures.

Run from the project's root after `make views`:

    .venv/bin/python tools/enable_study.py

It copies build/ota5t/ota5t.spice and the benches startup, supply, powerdown and ac to build/enable_study/base/,
writes the variant netlists and run folders beside them and the figures to build/enable_study/results.json, and
prints the tables. It exits 1 when a run fails or prints no figure.
"""
import hashlib
import json
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aal import ngspice, ota5t

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "ota5t"
OUT = ROOT / "build" / "enable_study"
LIMITS = ROOT / "signoff" / "ota5t.limits.toml"
BENCHES = ("startup", "supply", "powerdown", "ac")
JOBS = 2
SCHEMES = ("present", "gate_switch", "live_reference", "held_bias")
LIVE = ("gate_switch", "live_reference")
FAULTS = ("enable_min_width", "pair_quarter_width")
SWITCH = {"present": "men", "gate_switch": "msw", "live_reference": "men", "held_bias": "men"}
ENABLE_DEVICES = ("men", "menr", "mpu", "mcl", "minvp", "minvn", "msw", "mpg")
LEAST_WIDTH_UM = 0.42
OFF_US = 20
LONG_OFF_US = 1000
LONG_STEP_NS = 20
HOLD_WINDOW_US = 10
FIRST_ON_US = 0.1
FIRST_OFF_US = 5
SETTLE_US = 5
CORNERS = ("tt", "ss_hot", "ff_cold")
POWERDOWN = {"tt": ("tt", 27.0), "ss": ("ss", 27.0), "ff": ("ff", 27.0)}
FIGURES = {
    "startup": ("settle_us", "ibias_peak"),
    "restart": ("settle_us", "vhold", "vtail", "ihold_na", "ipeak_ua"),
    "supply": ("idd_ua", "itail_ua", "cgate5_ff", "cgater_ff", "vbias"),
    "ac": ("gain_db", "ugf_mhz"),
    "powerdown": ("ipd_na", "vtail"),
}


class StudyError(RuntimeError):
    """A run or a figure that can't be used; the message names the run."""


# figures and limits

def figure(output, name, run="run"):
    """The last `name = number` that ngspice printed; missing, garbled or not finite is an error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise StudyError(f"{run}: ngspice printed no {name}")
    try:
        value = float(found[-1].rstrip(","))
    except ValueError:
        raise StudyError(f"{run}: {name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{run}: {name} = {found[-1]} is not finite")
    return value


def limit_rows(path=LIMITS):
    """Each row of the limits file by name, as (min, max, stretch)."""
    rows = {}
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        rows[row["name"]] = (row.get("min"), row.get("max"), bool(row.get("stretch", False)))
    return rows


def meets(value, row):
    low, high, _ = row
    if value is None or not math.isfinite(value):
        raise StudyError(f"no finite figure to judge ({value!r})")
    return (low is None or value >= low) and (high is None or value <= high)


def worst(by_corner, row):
    """The corner and figure that lie nearest to failing the row, or past it: the greatest against a maximum,
    the least against a minimum."""
    if not by_corner:
        raise StudyError("no figure to take the worst of")
    low, high, _ = row
    if (low is None) == (high is None):
        raise StudyError("the worst of a row with two limits or none is not defined here")
    for corner, value in by_corner.items():
        if value is None or not math.isfinite(value):
            raise StudyError(f"{corner}: no finite figure ({value!r})")
    pick = max if high is not None else min
    corner = pick(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


def caught(by_corner, row):
    """A fault is caught when its row fails at any corner."""
    worst(by_corner, row)
    return not all(meets(value, row) for value in by_corner.values())


# netlists

def instance_name(line):
    found = re.match(r"x(\S+?)(?:_\d+)?\s", line)
    return found.group(1) if found else None


def device_line(name, kind, terminals, w, l, fingers=1):
    drain, gate, source, bulk = terminals.split()
    device = {"kind": kind, "w": w, "l": l, "fingers": fingers, "drain": drain, "gate": gate, "source": source, "bulk": bulk}
    return ota5t.instance_lines(name, device)


def without(lines, names):
    kept = [line for line in lines if instance_name(line) not in names]
    if missing := [name for name in names if not any(instance_name(line) == name for line in lines)]:
        raise StudyError(f"the netlist holds no x{missing[0]}, so the scheme can't be written from it")
    return kept


def rewired(lines, name, old, new):
    """Every instance of one device with its terminals old replaced by new, each instance exactly once."""
    result, count = [], 0
    for line in lines:
        if instance_name(line) == name:
            line, hits = re.subn(rf"(?<=\s){re.escape(old)}(?=\s)", new, line, count=1)
            if hits != 1:
                raise StudyError(f"x{name}: terminals {old!r} not found in {line.split()[0]}")
            count += 1
        result.append(line)
    if not count:
        raise StudyError(f"the netlist holds no x{name}")
    return result


def with_group(lines, label, new):
    end = lines.index(".ends ota5t")
    return lines[:end] + ["", f"* {label}"] + new + lines[end:]


def scheme_netlist(lines, scheme):
    if scheme == "present":
        return list(lines)
    if scheme == "gate_switch":
        lines = without(lines, ("men", "menr", "mpu"))
        lines = rewired(lines, "m5", "tail ibias s5 vdd", "tail g5 vdd vdd")
        lines = rewired(lines, "mr", "ibias ibias sr vdd", "ibias ibias vdd vdd")
        switch = device_line("msw", "nfet_01v8", "g5 en ibias vss", LEAST_WIDTH_UM, 0.15)
        pull_up = device_line("mpg", "pfet_01v8", "g5 en vdd vdd", LEAST_WIDTH_UM, 0.15)
        return with_group(lines, "gate switch", switch + pull_up)
    if scheme == "live_reference":
        lines = without(lines, ("mpu",))
        return rewired(lines, "menr", "sr en_b vdd vdd", "sr vss vdd vdd")
    if scheme == "held_bias":
        return without(lines, ("mpu",))
    raise StudyError(f"unknown scheme {scheme!r} (known: {', '.join(SCHEMES)})")


def fault_netlist(lines, scheme, fault):
    if fault == "enable_min_width":
        name = SWITCH[scheme]
        first = next((line for line in lines if instance_name(line) == name), None)
        if first is None:
            raise StudyError(f"{scheme}: the netlist holds no x{name}")
        words = first.split()
        kind = words[5].removeprefix("sky130_fd_pr__")
        length = float(re.search(r"\bl=(\S+)", first).group(1))
        end = next(index for index, line in enumerate(lines) if instance_name(line) == name)
        kept = [line for line in lines if instance_name(line) != name]
        return kept[:end] + device_line(name, kind, " ".join(words[1:5]), LEAST_WIDTH_UM, length) + kept[end:]
    if fault == "pair_quarter_width":
        fingers = sum(1 for line in lines if instance_name(line) == "m1")
        keep = {f"x{pair}_{index}" for pair in ("m1", "m2") for index in range(fingers // 4)}
        return [line for line in lines if instance_name(line) not in ("m1", "m2") or line.split()[0] in keep]
    raise StudyError(f"unknown fault {fault!r} (known: {', '.join(FAULTS)})")


def tidied(lines, design):
    """The title names this script, and a group label whose devices are all gone is dropped."""
    title = f"* ota5t, {design.replace('/', ' with the fault ')}: written by tools/enable_study.py from build/ota5t/ota5t.spice"
    kept = [title]
    for index, line in enumerate(lines[1:], 1):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line.startswith("* ") and not following.startswith("x") or not line and not kept[-1]:
            continue
        kept.append(line)
    return kept


def area_um2(lines):
    total = 0.0
    for line in lines:
        if instance_name(line) in ENABLE_DEVICES:
            total += float(re.search(r"\bw=(\S+)", line).group(1)) * float(re.search(r"\bl=(\S+)", line).group(1))
    return total


# decks

def replaced(text, old, new, bench):
    if text.count(old) != 1:
        raise StudyError(f"{bench}: the line {old!r} appears {text.count(old)} times, and once was expected")
    return text.replace(old, new)


def deck(bench_text, process, temperature, netlist):
    title, body = bench_text.split("\n", 1)
    header = [f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}", f".temp {temperature:g}",
              f".include {netlist}"]
    text = "\n".join([title] + header + [body.replace("{vdd}", "1.8")])
    if "{" in text:
        raise StudyError(f"{title}: a parameter in braces is left after {{vdd}} was replaced")
    return text


def supply_bench(text, lines):
    fingers = [line.split()[0] for line in lines if instance_name(line) == "m5"]
    tail = " + ".join(f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8[id]" for name in fingers)
    gate = " + ".join(f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8[cgg]" for name in fingers)
    extra = (f"let itail_ua = ({tail})*1e6\nprint itail_ua\nlet cgate5_ff = ({gate})*1e15\nprint cgate5_ff\n"
             "let cgater_ff = @m.xdut.xmr.msky130_fd_pr__pfet_01v8[cgg]*1e15\nprint cgater_ff\n"
             "let vbias = v(ibias)\nprint vbias\n")
    return replaced(text, "print idd_ua\n", "print idd_ua\n" + extra, "supply")


def startup_bench(text, live):
    text = live_startup(text) if live else text
    return replaced(text, "print settle_us\n", "print settle_us\nmeas tran ibias_peak max v(ibias) from=101n to=5u\n"
                    "print ibias_peak\n", "startup")


def powerdown_bench(text):
    return replaced(text, "print ipd_na\n", "print ipd_na\nlet vtail = v(xdut.tail)\nprint vtail\n", "powerdown")


def live_startup(text):
    text = replaced(text, "* the reference models the bias generator, which powers up with the stage\n",
                    "* the reference stays on while the stage is disabled\n", "startup")
    text, count = re.subn(r"^iref ibias 0 pulse\(\S+ (\S+) .*\)$", r"iref ibias 0 \1", text, flags=re.M)
    if count != 1:
        raise StudyError(f"startup: {count} pulsed reference sources, and one was expected")
    return text


def live_powerdown(text):
    text = replaced(text, "* ota5t supply current while disabled, reference off\n",
                    "* ota5t supply current while disabled, reference on\n", "powerdown")
    return replaced(text, "vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd}\n* the reference stays on while the stage is disabled\n"
                    "iref ibias 0 1.0u\n", "powerdown")


def restart_bench(text, off_us, live, step_ns=2):
    """The startup bench with a first enable, a power-down of off_us and the enable again, measured on the second."""
    on_us = FIRST_OFF_US + off_us
    window_us = min(HOLD_WINDOW_US, off_us / 2)
    stop_us = on_us + SETTLE_US
    edge = f"{FIRST_ON_US}u 0 {FIRST_ON_US + 0.001:g}u {{level}} {FIRST_OFF_US}u {{level}} {FIRST_OFF_US + 0.001:g}u 0 " \
           f"{on_us:g}u 0 {on_us + 0.001:g}u {{level}}"
    title = f"* ota5t start-up as a unity-gain buffer after {off_us:g} us off, enable stepped at 100 ns, {FIRST_OFF_US} us and {on_us:g} us\n"
    text = title + text.split("\n", 1)[1]
    text, enables = re.subn(r"^ven en 0 pulse\(.*\)$", "ven en 0 pwl(0 0 " + edge.format(level="{vdd}") + ")", text, flags=re.M)
    if live:
        text, references = live_startup(text), 1
    else:
        text, references = re.subn(r"^iref ibias 0 pulse\(\S+ (\S+) .*\)$",
                                   lambda found: "iref ibias 0 pwl(0 0 " + edge.format(level=found.group(1)) + ")", text, flags=re.M)
    if enables != 1 or references != 1:
        raise StudyError(f"restart: {enables} pulsed enable and {references} pulsed reference sources, and one of each was expected")
    text = replaced(text, "tran 1n 5u 0 2n\n", f"tran 1n {stop_us:g}u 0 {step_ns:g}n\n", "restart")
    text = replaced(text, "meas tran enable when v(en)=0.9 rise=1\n", "meas tran enable when v(en)=0.9 rise=2\n", "restart")
    text = replaced(text, "meas tran final find v(out) at=5u\n", f"meas tran final find v(out) at={stop_us:g}u\n", "restart")
    text = replaced(text, "print settle_us\n",
                    f"print settle_us\nmeas tran vhold find v(ibias) at={on_us - 0.01:g}u\nprint vhold\n"
                    f"meas tran vtail find v(xdut.tail) at={on_us - 0.01:g}u\nprint vtail\n"
                    "let isupply = -i(vdd)\n"
                    "* the supply current is averaged, because the trapezoidal rule rings on capacitive currents\n"
                    f"meas tran ihold avg isupply from={on_us - window_us:g}u to={on_us - 0.01:g}u\n"
                    "let ihold_na = ihold*1e9\nprint ihold_na\n"
                    f"meas tran ipeak max isupply from={on_us:g}u to={stop_us:g}u\nlet ipeak_ua = ipeak*1e6\nprint ipeak_ua\n",
                    "restart")
    if "pulse" in text:
        raise StudyError("restart: a pulse source is left in the bench")
    return text


# runs

def corner_table(path=LIMITS):
    return {row["name"]: (row["process"], float(row["temp"])) for row in tomllib.loads(Path(path).read_text())["corner"]}


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def snapshot():
    """The sized stage as it stands, copied once, so that a rebuild of build/ota5t during the runs changes nothing."""
    base = OUT / "base"
    if OUT.exists():
        shutil.rmtree(OUT)
    (base / "benches").mkdir(parents=True)
    shutil.copy(SOURCE / "ota5t.spice", base / "ota5t.spice")
    for bench in BENCHES:
        shutil.copy(SOURCE / "benches" / f"{bench}.sp", base / "benches" / f"{bench}.sp")
    stage = json.loads((SOURCE / "sizing.json").read_text())["stage"]
    return base, stage


def plan(base):
    """Every run as (key, folder, deck), and the netlists by design."""
    corners = corner_table()
    benches = {name: (base / "benches" / f"{name}.sp").read_text() for name in BENCHES}
    lines = (base / "ota5t.spice").read_text().splitlines()
    designs, runs, reused = {}, [], {}
    for scheme in SCHEMES:
        netlist = scheme_netlist(lines, scheme)
        designs[scheme] = netlist
        for fault in FAULTS:
            faulty = fault_netlist(netlist, scheme, fault)
            if faulty == netlist:
                reused[f"{scheme}/{fault}"] = scheme
            else:
                designs[f"{scheme}/{fault}"] = faulty
    for design, netlist in designs.items():
        path = OUT / (design.replace("/", "__") + ".spice")
        path.write_text("\n".join(tidied(netlist, design)) + "\n")
        scheme = design.split("/")[0]
        live = scheme in LIVE
        jobs = [("startup", startup_bench(benches["startup"], live), CORNERS),
                ("ac", benches["ac"], CORNERS)]
        if "/" not in design or scheme == "held_bias":
            jobs.append(("restart", restart_bench(benches["startup"], OFF_US, live), CORNERS))
        if "/" not in design:
            jobs.append(("supply", supply_bench(benches["supply"], netlist), CORNERS))
            jobs.append(("powerdown", powerdown_bench(benches["powerdown"]), POWERDOWN))
            if live:
                jobs.append(("powerdown_live", powerdown_bench(live_powerdown(benches["powerdown"])), POWERDOWN))
            if scheme == "held_bias":
                # a 20 ns step keeps 1 ms of power-down short, and restart_coarse shows what the step costs
                jobs.append(("restart_long", restart_bench(benches["startup"], LONG_OFF_US, live, LONG_STEP_NS), CORNERS))
                jobs.append(("restart_coarse", restart_bench(benches["startup"], OFF_US, live, LONG_STEP_NS), CORNERS[:1]))
        for bench, text, where in jobs:
            for corner in where:
                process, temperature = where[corner] if isinstance(where, dict) else corners[corner]
                key = (design, bench, corner)
                folder = OUT / "runs" / design.replace("/", "__") / f"{bench}_{corner}"
                runs.append((key, folder, deck(text, process, temperature, path)))
    return designs, reused, runs


def execute(job):
    key, folder, text = job
    bench = key[1]
    names = FIGURES[bench.split("_")[0]]
    try:
        output = ngspice.run(text, folder, f"{bench}.sp")
        return key, {name: figure(output, name, str(folder)) for name in names}, None
    except (ngspice.NgspiceError, StudyError) as error:
        return key, None, str(error)


# tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def judged(value, row):
    return "met" if meets(value, row) else "missed"


def report(results, designs, reused, stage, digest):
    rows = limit_rows()
    result = lambda design, bench, corner: results[(reused.get(design, design), bench, corner)]
    printed = [f"base netlist sha256 {digest}"]

    startup = []
    for scheme in SCHEMES:
        for corner in CORNERS:
            restart = result(scheme, "restart", corner)
            cold = result(scheme, "startup", corner)
            startup.append([scheme, corner, f"{cold['settle_us']:.3f}", f"{cold['ibias_peak']:.3f}", f"{restart['settle_us']:.3f}",
                            f"{restart['vhold']:.3f}", f"{restart['vtail']:.3f}", f"{restart['ihold_na']:.4g}",
                            f"{restart['ipeak_ua']:.1f}"])
    printed.append(table(["Scheme", "Corner", "Start-up (us)", "ibias peak after enable (V)", f"Restart after {OFF_US} us off (us)",
                          "ibias before restart (V)",
                          "tail before restart (V)", f"Supply over the last {HOLD_WINDOW_US} us off (nA)",
                          "Peak supply after restart (uA)"], startup))

    held = []
    for bench, corners in (("restart_long", CORNERS), ("restart_coarse", CORNERS[:1])):
        for corner in corners:
            restart = result("held_bias", bench, corner)
            held.append([bench, corner, f"{restart['settle_us']:.3f}", f"{restart['vhold']:.3f}", f"{restart['vtail']:.3f}",
                         f"{restart['ihold_na']:.4g}", f"{restart['ipeak_ua']:.1f}"])
    printed.append(table(["held_bias run", "Corner", "Restart (us)", "ibias before restart (V)", "tail before restart (V)",
                          f"Supply over the last {HOLD_WINDOW_US} us off (nA)", "Peak supply after restart (uA)"], held))

    accuracy = []
    for scheme in SCHEMES:
        for corner in CORNERS:
            supply = result(scheme, "supply", corner)
            change = 100 * (supply["itail_ua"] / result("present", "supply", corner)["itail_ua"] - 1)
            accuracy.append([scheme, corner, f"{supply['idd_ua']:.2f}", f"{supply['itail_ua']:.2f}", f"{change:+.2f}",
                             f"{result(scheme, 'ac', corner)['ugf_mhz']:.2f}", f"{result(scheme, 'ac', corner)['gain_db']:.2f}"])
    printed.append(table(["Scheme", "Corner", "Supply (uA)", "Tail (uA)", "Tail against present (%)", "UGF (MHz)", "Gain (dB)"],
                         accuracy))

    power = []
    for scheme in SCHEMES:
        off = [f"{result(scheme, 'powerdown', corner)['ipd_na']:.4g}" for corner in POWERDOWN]
        tail = f"{result(scheme, 'powerdown', 'tt')['vtail']:.3f}"
        on = [f"{result(scheme, 'powerdown_live', corner)['ipd_na']:.4g}" if scheme in LIVE else "" for corner in POWERDOWN]
        power.append([scheme] + off + on + [tail, f"{area_um2(designs[scheme]):.3f}"])
    printed.append(table(["Scheme"] + [f"Power-down {corner} 27 C, reference off (nA)" for corner in POWERDOWN]
                         + [f"Power-down {corner} 27 C, reference on (nA)" for corner in POWERDOWN]
                         + ["tail, powerdown tt (V)", "Enable devices W*L (um2)"], power))

    verdicts = []
    for scheme in SCHEMES:
        checks = [("startup", "startup", "settle_us", CORNERS), ("supply", "supply", "idd_ua", CORNERS),
                  ("ugf", "ac", "ugf_mhz", CORNERS), ("powerdown", "powerdown", "ipd_na", POWERDOWN)]
        if scheme in LIVE:
            checks.append(("powerdown", "powerdown_live", "ipd_na", POWERDOWN))
        for name, bench, figure_name, corners in checks:
            corner, value = worst({corner: result(scheme, bench, corner)[figure_name] for corner in corners}, rows[name])
            verdicts.append([scheme, f"{name} ({bench})", corner, f"{value:.4g}", judged(value, rows[name])])
    printed.append(table(["Scheme", "Row (bench)", "Worst corner", "Figure", "Against the limit"], verdicts))

    faults = []
    for scheme in SCHEMES:
        for fault, row in (("enable_min_width", "startup"), ("pair_quarter_width", "ugf")):
            design = f"{scheme}/{fault}"
            figures = {"startup": {corner: result(design, "startup", corner)["settle_us"] for corner in CORNERS},
                       "ugf": {corner: result(design, "ac", corner)["ugf_mhz"] for corner in CORNERS}}
            restart = ", ".join(f"{result(design, 'restart', corner)['settle_us']:.3f}" for corner in CORNERS) \
                if scheme == "held_bias" else ""
            others = [name for name in figures if name != row and caught(figures[name], rows[name])]
            faults.append([scheme, fault, ", ".join(f"{value:.3f}" for value in figures["startup"].values()), restart,
                           ", ".join(f"{value:.2f}" for value in figures["ugf"].values()),
                           f"{row}: " + ("caught" if caught(figures[row], rows[row]) else "not caught"),
                           ", ".join(others) or "none", "netlist unchanged" if design in reused else ""])
    printed.append(table(["Scheme", "Fault", "Start-up tt, ss_hot, ff_cold (us)", f"Restart after {OFF_US} us off (us)",
                          "UGF tt, ss_hot, ff_cold (MHz)", "Must-fail row", "Other rows failed", "Note"], faults))

    estimates = []
    for scheme in ("present", "gate_switch"):
        supply = result(scheme, "supply", "tt")
        charged = supply["cgate5_ff"] + (supply["cgater_ff"] if scheme == "present" else 0)
        swing = stage["vdd"] - supply["vbias"]
        bias_us = charged * 1e-3 * swing / stage["iref_ua"]
        slew_us = stage["cload_pf"] * stage["vcm"] / supply["itail_ua"]
        simulated = result(scheme, "startup", "tt")["settle_us"]
        estimates.append([scheme, f"{charged:.1f}", f"{swing:.3f}", f"{bias_us:.3f}", f"{slew_us:.3f}",
                          f"{bias_us + slew_us:.3f}", f"{simulated:.3f}"])
    printed.append(table(["Scheme at tt", "Gate capacitance charged by the reference (fF)", "Swing (V)", "Bias node (us)",
                          "Output slew (us)", "Estimate (us)", "Simulated (us)"], estimates))
    return "\n\n".join(printed)


def main():
    base, stage = snapshot()
    digest = sha256(base / "ota5t.spice")
    designs, reused, runs = plan(base)
    runs.sort(key=lambda run: run[0][1] != "restart_long")
    print(f"{len(runs)} runs, {JOBS} at a time, in {OUT / 'runs'}", flush=True)
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for key, figures, error in pool.map(execute, runs):
            if error:
                failures.append(error)
            else:
                results[key] = figures
    if failures:
        print("\n".join(f"failed: {error}" for error in failures), file=sys.stderr)
        return 1
    record = {"base_sha256": digest, "stage": stage, "reused": reused,
              "runs": [{"design": key[0], "bench": key[1], "corner": key[2], "figures": figures}
                       for key, figures in results.items()]}
    (OUT / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    print(report(results, designs, reused, stage, digest))
    return 0


if __name__ == "__main__":
    sys.exit(main())
