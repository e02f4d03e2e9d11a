import csv
import json
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "slope_prediction"
CLOCK_HZ = 20e6
TOLERANCE = 0.03


def recorded():
    """The sizer's prediction at commit fc9bca7 and the extracted sign-off of the same views."""
    predicted = json.loads((CASES / "predicted.json").read_text())["corners"]
    extracted = {}
    with open(CASES / "extracted_values.csv") as handle:
        for line in csv.DictReader(handle):
            extracted.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    return predicted, extracted


def errors(figure, row):
    predicted, extracted = recorded()
    assert set(predicted) == set(extracted[row]), "the prediction and the run cover other corners"
    return {corner: predicted[corner][figure] / extracted[row][corner] - 1 for corner in predicted}


def test_predicted_span_lies_within_three_percent_of_the_extracted_span_at_every_corner():
    worst = max(errors("span_counts", "span").values(), key=abs)
    assert abs(worst) <= TOLERANCE


@pytest.mark.xfail(strict=True, reason="miss: the predicted full-scale count leaves out the comparator's delay and "
                   "offsets and lies 2.8 to 4.4 % under the extracted count (doc/misses.md)")
def test_predicted_full_scale_count_lies_within_three_percent_of_the_extracted_count_at_every_corner():
    worst = max(errors("count_full", "overflow").values(), key=abs)
    assert abs(worst) <= TOLERANCE
