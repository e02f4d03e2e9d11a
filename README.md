# aal-gmid-sizer

aal-gmid-sizer sizes analog blocks on the SKY130 process with the gm/ID method. It characterises the kit's transistors in ngspice, sizes a circuit from the tables, writes the netlist and testbenches, checks its predictions against simulation, draws the layout with gdstk and hands the result to the sign-off command `signoff`. The first block is `ota5t`, the PMOS-input five-transistor stage of a single-slope ADC comparator. The second, `slope_comparator`, is that stage with a ramp buffer, a ramp generator and an inverter as the comparator of a single-slope ADC, with a Python counter model (`aal.counter`) that turns its trip times into the converter's figures. The third, `trimmed_comparator`, is the stage with a 5-bit sign-magnitude current trim of its offset and an inverter, set by a calibration at every enable. The fourth, `flash_adc`, is a 4-bit flash converter of a resistor ladder and fifteen comparators, each a stage sized for the flash and an inverter.

## Getting started

    make
    make test

`make` creates the virtual environment `.venv`, installs the package, characterises the kit's transistors into `build/tables/` (once; remove the folder to sweep again), sizes the stage from the tables, builds every netlist, bench and layout from source, runs the project's own guard-ring rule on every layout and then the whole sign-off of every block on its extracted layout (`signoff run signoff/ota5t.toml`, `signoff run signoff/slope_comparator.toml`, `signoff run signoff/trimmed_comparator.toml` and `signoff run signoff/flash_adc.toml`). `make test` installs the same environment and runs pytest.

The command `aal` is installed in `.venv/bin`. Put that folder on the PATH to type the commands below as written:

    export PATH="$PWD/.venv/bin:$PATH"

The machine must provide Python 3.11, GNU make, ngspice 45, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a sign-off run whose last line reads `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `aal characterize --device pfet_01v8 --device nfet_01v8 --L 0.5,1,2,4 --corners tt,ss,ff --temps -40,27,125` | sweeps each device and corner in ngspice and writes gm/ID, ID/W, gm/gds and fT tables to `build/tables/`; `--mismatch N` adds the Pelgrom fit (`make tables` runs it with 1000 pairs) |
| `aal plot` | draws the tables at tt and 27 C and the mismatch fit |
| `aal size ota5t --model textbook` | prints the lesson's worked example from its own constants (`--json FILE` writes the figures, `--pair-scale` draws the pair narrower) |
| `aal size ota5t --spec specs/slope_preamp.toml --tables build/` | sizes the stage from the tables (pair and load lengths searched, every row predicted at every corner of `signoff/ota5t.limits.toml`), prints the candidates, the predicted figures and any predicted miss, and writes `build/ota5t/`: the netlist `ota5t.spice`, the benches, the pin list `ota5t.pins`, `sizing.json` and `prediction.json` |
| `aal size ota5t --sizes specs/ota5t_first_cut.toml` | writes the same views from fixed sizes, here the first cut of the stage |
| `aal verify ota5t --corners tt,ss_hot,ff_cold --mc 40 --seed 11` | runs the ac bench at each corner and the offset bench 40 times at each corner on the kit's mismatch section, compares them with `build/ota5t/prediction.json` and fails (exit 1) unless gain is within 2 dB, unity-gain frequency within 20 % and offset sigma within 30 %; the report goes to `build/ota5t/verify/report.md`, and `--extracted FILE` runs it on an extracted netlist |
| `aal layout ota5t` | draws `build/gds/ota5t.gds` from `build/ota5t/sizing.json` |
| `aal layout slope-comparator` | draws `build/gds/slope_comparator.gds` from `build/slope_comparator/sizing.json`, with the stage placed as an instance of the cell in `build/gds/ota5t.gds` (`--stage FILE`), which must be the cell that the block's stage sizing draws |
| `aal size slope-comparator` | sizes the slope comparator from `specs/slope_comparator.toml` (the stage through the same path as `aal size ota5t --spec`, then the ramp's capacitor, reference current and resistor from the converter's numbers), prints the predicted slope, span and supply current at each corner of `signoff/slope_comparator.limits.toml`, and writes `build/slope_comparator/`: the netlist, the conversion, supply and power-down benches, the pin list and `sizing.json` |
| `aal size trimmed-comparator` | sizes the trimmed comparator from `specs/trimmed_comparator.toml` (the stage through the same path as `aal size ota5t --spec`, then the trim's unit current from the stage's predicted gm1), prints the predicted step, range and supply at each corner of `signoff/trimmed_comparator.limits.toml`, and writes `build/trimmed_comparator/`: the netlist, the calibration, codes, drift, supply and power-down benches, the pin list and `sizing.json` |
| `aal layout trimmed-comparator` | draws `build/gds/trimmed_comparator.gds` from `build/trimmed_comparator/sizing.json` in the same way, with the stage an instance of `build/gds/ota5t.gds` |
| `aal size flash-adc` | sizes the flash converter from `specs/flash_adc.toml`: derives the stage's targets from the rows of `signoff/flash_adc.limits.toml` (threshold sigma, gain at the trip point, supply) into `build/flash_adc/flash_preamp.limits.toml`, sizes the stage from `specs/flash_preamp.toml` through the same search as `aal size ota5t --spec`, then the ladder and the inverter, prints the predicted threshold sigma, DNL and INL at three sigma, decision time, supply and reference current at each corner, and writes `build/flash_adc/` |
| `aal layout flash-adc` | draws `build/gds/flash_adc.gds` from the netlist beside `build/flash_adc/sizing.json`: one comparator cell placed fifteen times, the shared reference and the `res_high_po` ladder |
| `make views` | sizes the stage from `specs/slope_preamp.toml` and draws its layout, then sizes and draws the slope comparator, the trimmed comparator and the flash converter |
| `make rules` | the project's own guard-ring rule on every layout |
| `make wiring` | extracts the stage's layout and rewrites `specs/ota5t_wiring.toml`, the wiring per pair finger that the sizer reads (CI never runs it) |
| `.venv/bin/python -m aal.ramp_capacitance` | compares the ramp capacitance of the slope comparator's extracted netlist (the sign-off's, or `--netlist FILE`) with the kit's hand calculation and the sizer's value, and fails on a missing, extra or swapped MIM unit |
| `make drc`, `make lvs`, `make pex` | the sign-off's DRC, LVS, and extraction with re-simulation of the specification |

A Ctrl-C stops a command that runs ngspice at once. The queued runs are dropped and the running ngspice processes of the command are killed, then the command prints `aal: interrupted; nothing written` and exits with status 130. The tables and reports of an earlier run are left as they were, and the run folders of an interrupted `aal characterize` or `aal verify` are removed.

The sizer rounds the pair to whole 5 um fingers, a multiple of four a side, and every other width it chooses to the 10 nm grid. `aal layout` draws any device on the kit's 5 nm grid except the pair, whose width and length must be whole multiples of 10 nm so that its rows centre on the grid; a sizes file with a pair off that grid is refused by `aal size`.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/aal/` | the package, with its jinja2 templates and the layout generator |
| `specs/` | sizes and sizing specifications, and the wiring figures that `make wiring` writes |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `rules/` | the project's own layout rule |
| `tests/` | pytest; `cases/` for inputs written here, `fixtures/` for files from elsewhere, `faults/` for planted faults |
| `tools/` | studies and benchmarks run outside CI (crossings, enable schemes, wiring, datasheet figures and layout pictures, run times), each stating the runs it makes |
| `doc/` | datasheets (`ota5t.md`, `slope_comparator.md`), studies, the design review and the listed misses |
