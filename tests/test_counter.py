import pytest

from aal import counter

US = 1e-6


def trips(t1=1.00, t3=1.12, t128=8.62, t253=16.12):
    return {1: t1 * US, 3: t3 * US, 128: t128 * US, 253: t253 * US}


def log(values):
    return "".join(f"t_code{code} = {value:.10e}\n" for code, value in values.items())


def test_an_ideal_converter_by_hand():
    found = counter.figures(trips())
    assert found["lsb_ns"] == pytest.approx(60.0)
    assert found["span_counts"] == pytest.approx(300.0)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["dnl_zero_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["gain_error_pct"] == pytest.approx(20.0)
    assert found["count_full"] == 322


@pytest.mark.parametrize("t128, inl", [(8.6806, 1.01), (8.5594, -1.01), (8.6506, 0.51), (8.5894, -0.51)])
def test_mid_scale_error_just_past_each_limit(t128, inl):
    assert counter.figures(trips(t128=t128))["inl_lsb"] == pytest.approx(inl, abs=1e-6)


@pytest.mark.parametrize("t1, dnl", [(0.9394, 0.505), (1.0606, -0.505)])
def test_step_near_zero_just_past_its_limit_and_its_sign(t1, dnl):
    assert counter.figures(trips(t1=t1))["dnl_zero_lsb"] == pytest.approx(dnl, abs=1e-6)


@pytest.mark.parametrize("t253, span, error", [(11.1190, 199.98, -20.008), (13.62, 250.0, 0.0), (14.245, 262.5, 5.0)])
def test_span_and_gain_error_by_hand(t253, span, error):
    found = counter.figures(trips(t128=(1.12 + t253) / 2, t253=t253))
    assert found["span_counts"] == pytest.approx(span, abs=1e-6)
    assert found["gain_error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("t253, count", [(25.5499, 510), (25.55, 511), (25.5999, 511), (25.6, 512), (25.6001, 512)])
def test_clock_edges_to_the_full_scale_trip_off_by_one(t253, count):
    assert counter.figures(trips(t128=13.0, t253=t253))["count_full"] == count


def test_a_missing_trip_fails_and_gives_no_count(tmp_path, capsys):
    values = trips()
    del values[253]
    path = tmp_path / "run.log"
    path.write_text(log(values))
    assert counter.main([str(path)]) == 1
    assert "no trip time at code 253" in capsys.readouterr().err
    with pytest.raises(counter.CounterError, match="did not trip"):
        counter.read_trips(log(values))


@pytest.mark.parametrize("value", [0.0, -0.2])
def test_a_trip_before_the_end_of_reset_fails(value):
    with pytest.raises(counter.CounterError, match="not after the end of reset"):
        counter.figures(trips(t1=value))


def test_trips_out_of_order_fail_in_either_order():
    with pytest.raises(counter.CounterError, match="do not rise"):
        counter.figures(trips(t1=1.2, t3=1.1))
    with pytest.raises(counter.CounterError, match="do not rise"):
        counter.figures(trips(t128=20.0))


@pytest.mark.parametrize("text, words", [
    ("t_code1 = 1e-6\nt_code3 = abc\nt_code128 = 8e-6\nt_code253 = 1.6e-5\n", "is not a number"),
    ("t_code1 = 1e-6\nt_code3 1.1e-6\nt_code128 = 8e-6\nt_code253 = 1.6e-5\n", "garbled trip line"),
    ("t_code1 = 1e-6\nt_code3 = 1.1e-6\nt_code3 = 1.2e-6\nt_code128 = 8e-6\nt_code253 = 1.6e-5\n", "printed twice"),
    ("t_code1 = 1e-6\nt_code2 = 1.1e-6\nt_code128 = 8e-6\nt_code253 = 1.6e-5\n", "not one of the converter's codes"),
    ("t_code1 = nan\nt_code3 = 1.1e-6\nt_code128 = 8e-6\nt_code253 = 1.6e-5\n", "not finite"),
])
def test_garbled_bench_output_fails(text, words):
    with pytest.raises(counter.CounterError, match=words):
        counter.figures(counter.read_trips(text))


def test_the_post_script_prints_the_locked_figure_names(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text("some ngspice output\n" + log(trips()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert counter.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"count_full", "span_counts", "inl_lsb", "dnl_zero_lsb", "gain_error_pct"}
    assert printed["count_full"] == "322" and float(printed["span_counts"]) == pytest.approx(300.0)


def test_a_missing_log_fails(tmp_path):
    assert counter.main([str(tmp_path / "none.log")]) == 1
