import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flash_crossings", ROOT / "tools" / "flash_crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = "dnl_lsb = -0.0031\ninl_lsb = 0.0612\nbubbles = 0\nlsb_mv = 15.625\nt1_mv = 316.58\nt15_mv = 534.47\n"


def test_every_crossing_gives_one_row_with_its_sections(tmp_path):
    results = {}
    for index, name in enumerate(crossings.CROSSINGS):
        path = tmp_path / f"{name}.log"
        path.write_text(LOG.replace("-0.0031", f"{-0.001 * index:.4f}"))
        results[name] = crossings.read_figures(path)
    text = crossings.table(results)
    assert len(text.splitlines()) == 2 + len(crossings.CROSSINGS)
    assert "| tt_rc_high | tt, 27 C, 1.8 V, high | -0.007 | +0.061 | 0 | 316.58 | 534.47 |" in text
    assert "| ff_hot_1v71 | ff, 125 C, 1.71 V, typical |" in text


@pytest.mark.parametrize("text, words", [
    (LOG.replace("bubbles = 0\n", ""), "no bubbles"),
    (LOG.replace("inl_lsb = ", "inl_lsb "), "unparsed line"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, text, words):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.read_figures(path)
    with pytest.raises(crossings.CrossingError, match="no such file"):
        crossings.read_figures(tmp_path / "none.log")
