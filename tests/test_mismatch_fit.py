import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from aal import mismatch, ngspice
from aal.characterize import CharacterizeError

WORKERS = 2
FACTS = {"ngspice": "45", "models": {"file": "sky130.lib.spice", "sha256": "a" * 64}, "command": "test"}


def run_all(decks, folder):
    library = ngspice.kit_library()
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda deck: mismatch.run_deck(deck, library, folder), decks))


def test_one_seed_gives_one_draw(tmp_path):
    deck = {"device": "pfet_01v8", "w": 5.0, "l": 1.0, "samples": 20, "seed": 11}
    first, other = run_all([deck, {**deck, "seed": 12}], tmp_path / "first")
    (second,) = run_all([deck], tmp_path / "second")
    for quantity in ("vth", "id", "gm"):
        assert np.array_equal(first[quantity], second[quantity])
    assert not np.any(first["vth"] == other["vth"])
    assert ".option seed=11" in mismatch.deck_text(deck, "kit.lib").splitlines()[1]


def test_decks_hold_one_instance_per_device_and_no_multiplier():
    text = mismatch.deck_text({"device": "nfet_01v8", "w": 5.0, "l": 0.5, "samples": 7, "seed": 3}, "kit.lib")
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 14 and len({line.split()[0] for line in instances}) == 14
    assert " m=" not in text and "mult" not in text
    assert f".lib kit.lib {mismatch.SECTION}" in text


def test_sample_counts_are_split_into_decks_with_their_own_seeds():
    decks = mismatch.decks(["pfet_01v8", "nfet_01v8"], [0.5, 1.0], mismatch.PAIRS_PER_DECK + 1, 5)
    assert [deck["samples"] for deck in decks] == [mismatch.PAIRS_PER_DECK, 1] * 4
    assert [deck["seed"] for deck in decks] == list(range(5, 13))


def test_fit_agrees_with_the_kit_coefficients(tmp_path):
    library = ngspice.kit_library()
    decks = mismatch.decks(["pfet_01v8", "nfet_01v8"], [1.0], 250, 1)
    record = mismatch.fit(run_all(decks, tmp_path), library, FACTS, 1)
    for device, coefficient in (("pfet_01v8", 5.856), ("nfet_01v8", 3.356)):
        entry = record["devices"][device]
        assert entry["kit_sw_mm_vth0_mv_um"] == coefficient
        assert entry["bound"] == pytest.approx(3 / math.sqrt(2 * 249))
        assert abs(entry["avt_mv_um"] / entry["kit_avt_mv_um"] - 1) <= entry["bound"]
        assert 0 <= entry["abeta_pct_um"] < 0.05


def test_kit_coefficients_are_read_from_the_kit():
    library = ngspice.kit_library()
    assert mismatch.kit_coefficient(library, "pfet_01v8") == 5.856
    assert mismatch.kit_coefficient(library, "nfet_01v8") == 3.356
    assert mismatch.kit_sigma(library, "pfet_01v8", 5, 1) == pytest.approx(5.856 / math.sqrt(5), rel=1e-12)

    # the kit scales the nfet_01v8 draw by a factor of the drawn size; this is its expression at w 5 um, l 0.5 um
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 2.5 + 0.999)
    assert mismatch.kit_sigma(library, "nfet_01v8", 5, 0.5) == pytest.approx(3.356 * factor / math.sqrt(2.5), rel=1e-9)


def fake_kit(folder, global_text):
    (folder / "continuous").mkdir()
    (folder / "continuous" / "models_global.spice").write_text(global_text)
    (folder / "sky130.lib.spice").write_text(
        f".lib {mismatch.SECTION}\n.param MC_MM_SWITCH=1\n.include continuous/models_global.spice\n"
        f".endl {mismatch.SECTION}\n")
    return folder / "sky130.lib.spice"


def test_missing_kit_coefficient_fails(tmp_path):
    library = fake_kit(tmp_path, ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    assert mismatch.kit_coefficient(library, "nfet_01v8") == 3.356
    with pytest.raises(CharacterizeError, match="no sw_mm_vth0_sky130_fd_pr__pfet_01v8"):
        mismatch.kit_coefficient(library, "pfet_01v8")
    with pytest.raises(CharacterizeError, match="includes no models_fet.spice"):
        mismatch.kit_sigma(library, "nfet_01v8", 5, 1)


def synthetic(device, w, l, samples, avt, abeta_pct=0.0, seed=0):
    """A pair sample whose threshold sigma gives exactly avt in mV um."""
    generator = np.random.default_rng(seed)
    sigma = math.sqrt(2) * avt * 1e-3 / math.sqrt(w * l)
    draw = generator.standard_normal(samples)
    draw = (draw - draw.mean()) / draw.std(ddof=1)
    threshold = np.stack([draw * sigma / 2, -draw * sigma / 2], axis=1) + 0.5
    beta = generator.standard_normal((samples, 2)) * abeta_pct / 100 / math.sqrt(w * l)
    current = 1e-4 * (1 - 2.0 * (threshold - 0.5)) * (1 + beta)
    return {"device": device, "w": w, "l": l, "samples": samples, "seed": seed, "vth": threshold, "id": current,
            "gm": current * 2.0}


@pytest.mark.parametrize("side", [1, -1])
def test_fit_just_inside_the_bound_passes_and_just_outside_fails(side):
    library = ngspice.kit_library()
    samples, lengths = 100, (1.0, 4.0)
    bound = 3 / math.sqrt(2 * len(lengths) * (samples - 1))
    for factor, passes in ((1 + side * 0.99 * bound, True), (1 + side * 1.01 * bound, False)):
        results = [synthetic("pfet_01v8", 5.0, length, samples, 5.856 * factor, seed=index)
                   for index, length in enumerate(lengths)]
        if passes:
            entry = mismatch.fit(results, library, FACTS, 1)["devices"]["pfet_01v8"]
            assert entry["avt_mv_um"] == pytest.approx(5.856 * factor, rel=1e-9)
        else:
            with pytest.raises(CharacterizeError, match=r"pfet_01v8: fitted AVT .* beyond the sampling bound"):
                mismatch.fit(results, library, FACTS, 1)


def test_abeta_is_the_current_part_that_the_threshold_does_not_explain():
    without = mismatch.area_fit(synthetic("pfet_01v8", 5.0, 1.0, 2000, 5.856))
    with_beta = mismatch.area_fit(synthetic("pfet_01v8", 5.0, 1.0, 2000, 5.856, abeta_pct=1.0))
    assert without["abeta_pct_um"] < 1e-9
    assert with_beta["abeta_pct_um"] == pytest.approx(1.0, rel=0.1)
    assert with_beta["avt_mv_um"] == pytest.approx(5.856, rel=1e-9)


def test_decks_of_one_area_are_joined():
    first = synthetic("nfet_01v8", 5.0, 1.0, 10, 3.356, seed=1)
    second = synthetic("nfet_01v8", 5.0, 1.0, 5, 3.356, seed=2)
    (joined,) = mismatch.merge([first, second])
    assert joined["samples"] == 15 and joined["seeds"] == [1, 2]
    assert joined["vth"].shape == (15, 2)


@pytest.mark.parametrize("samples, passes", [(2, False), (3, True)])
def test_pairs_need_three_samples_for_a_sigma(samples, passes):
    if not passes:
        with pytest.raises(CharacterizeError, match="--mismatch 2: at least 3 samples are needed for a sigma"):
            mismatch.Pairs(["pfet_01v8"], [1.0], samples, 7)
        return
    pairs = mismatch.Pairs(["pfet_01v8"], [1.0, 4.0], samples, 7)
    assert [(deck["l"], deck["samples"], deck["seed"]) for deck in pairs.decks] == [(1.0, 3, 7), (4.0, 3, 8)]


def test_pairs_fit_with_their_own_seed():
    pairs = mismatch.Pairs(["pfet_01v8"], [1.0, 4.0], 100, 7)
    results = [synthetic("pfet_01v8", 5.0, length, 100, 5.856, seed=index) for index, length in enumerate((1.0, 4.0))]
    record = pairs.fit(results, ngspice.kit_library(), FACTS)
    assert record["seed"] == 7 and record["devices"]["pfet_01v8"]["avt_mv_um"] == pytest.approx(5.856, rel=1e-9)
