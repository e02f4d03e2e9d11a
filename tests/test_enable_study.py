import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("enable_study", ROOT / "tools" / "enable_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

ROWS = study.limit_rows()
NETLIST = """* ota5t
.subckt ota5t vdd vss inp inn out ibias en

* input pair
xm1_0 mir inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_1 mir inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_2 mir inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_3 mir inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm2_0 out inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm2_1 out inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm2_2 out inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm2_3 out inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

* tail mirror
xm5_0 tail ibias s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm5_1 tail ibias s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmr ibias ibias sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable switches
xmen_0 s5 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmen_1 s5 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmenr sr en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xmpu ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota5t""".splitlines()


# figures

def test_the_last_printed_figure_is_read():
    assert study.figure("settle_us = 6.5e-01\nsettle_us = 6.576055e-01\n", "settle_us") == pytest.approx(0.6576055)


@pytest.mark.parametrize("output, message", [("idd_ua = 2.07e+01\n", "printed no settle_us"),
                                             ("settle_us = 6.5e-0x\n", "is not a number"),
                                             ("settle_us = nan\n", "is not finite"),
                                             ("", "printed no settle_us")])
def test_a_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(study.StudyError, match=message):
        study.figure(output, "settle_us", "runs/present/startup_tt")


# limits and worst corners

@pytest.mark.parametrize("value, met", [(2.0, True), (2.001, False)])
def test_startup_just_past_its_limit(value, met):
    assert study.meets(value, ROWS["startup"]) is met


@pytest.mark.parametrize("value, met", [(10.0, True), (9.999, False)])
def test_ugf_just_past_its_limit(value, met):
    assert study.meets(value, ROWS["ugf"]) is met


@pytest.mark.parametrize("value, met", [(10.0, True), (10.001, False)])
def test_powerdown_just_past_its_stretch_limit(value, met):
    assert study.meets(value, ROWS["powerdown"]) is met


def test_a_missing_value_is_never_judged():
    with pytest.raises(study.StudyError, match="no finite figure"):
        study.meets(None, ROWS["supply"])


@pytest.mark.parametrize("figures", [{"tt": 0.66, "ss_hot": 0.71}, {"ss_hot": 0.71, "tt": 0.66}])
def test_the_worst_startup_is_the_greatest_in_either_order(figures):
    assert study.worst(figures, ROWS["startup"]) == ("ss_hot", 0.71)


@pytest.mark.parametrize("figures", [{"tt": 11.5, "ss_hot": 10.3}, {"ss_hot": 10.3, "tt": 11.5}])
def test_the_worst_ugf_is_the_least_in_either_order(figures):
    assert study.worst(figures, ROWS["ugf"]) == ("ss_hot", 10.3)


@pytest.mark.parametrize("figures", [{}, {"tt": 0.66, "ss_hot": float("nan")}, {"tt": None}])
def test_no_worst_of_missing_figures(figures):
    with pytest.raises(study.StudyError):
        study.worst(figures, ROWS["startup"])


@pytest.mark.parametrize("figures, found", [({"tt": 1.3, "ss_hot": 2.001}, True), ({"tt": 1.3, "ss_hot": 2.0}, False),
                                            ({"ss_hot": 2.001, "tt": 1.3}, True)])
def test_a_fault_is_caught_when_one_corner_fails(figures, found):
    assert study.caught(figures, ROWS["startup"]) is found


def test_a_fault_with_a_missing_corner_is_not_judged():
    with pytest.raises(study.StudyError):
        study.caught({"tt": 11.0, "ss_hot": None}, ROWS["ugf"])


# netlists and decks

def test_the_gate_switch_moves_m5_and_mr_to_vdd_and_drops_the_source_switches():
    lines = study.scheme_netlist(NETLIST, "gate_switch")
    names = {study.instance_name(line) for line in lines} - {None}
    assert {"men", "menr", "mpu"}.isdisjoint(names) and {"msw", "mpg"} <= names
    assert all(" tail g5 vdd vdd " in line for line in lines if study.instance_name(line) == "m5")
    assert not any(" m=" in line for line in lines)


def test_the_minimum_switch_is_one_device_of_least_width():
    lines = study.fault_netlist(study.scheme_netlist(NETLIST, "held_bias"), "held_bias", "enable_min_width")
    switches = [line for line in lines if study.instance_name(line) == "men"]
    assert len(switches) == 1 and " w=0.42 l=0.15 " in switches[0]


def test_the_quarter_pair_keeps_a_quarter_of_each_side():
    lines = study.fault_netlist(NETLIST, "present", "pair_quarter_width")
    assert [line.split()[0] for line in lines if study.instance_name(line) in ("m1", "m2")] == ["xm1_0", "xm2_0"]


def test_a_netlist_without_the_device_is_refused():
    lines = [line for line in NETLIST if not line.startswith("xmpu")]
    with pytest.raises(study.StudyError, match="holds no xmpu"):
        study.scheme_netlist(lines, "held_bias")


def test_an_unknown_scheme_is_refused():
    with pytest.raises(study.StudyError, match="unknown scheme 'nokit_switch'"):
        study.scheme_netlist(NETLIST, "nokit_switch")


def test_a_startup_bench_without_its_pulsed_sources_is_refused():
    with pytest.raises(study.StudyError, match="0 pulsed enable and 0 pulsed reference sources"):
        study.restart_bench("* startup\ntran 1n 5u 0 2n\n", 20, live=False)


def test_a_startup_bench_with_another_transient_is_refused():
    bench = "* startup\nven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)\niref ibias 0 pulse(0 1.0u 100n 1n 1n 1 2)\ntran 1n 4u 0 2n\n"
    with pytest.raises(study.StudyError, match="appears 0 times"):
        study.restart_bench(bench, 20, live=False)
