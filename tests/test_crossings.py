import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "characterization"))

import crossings  # noqa: E402


def comparator_run(y_for_negative):
    return {f"decision_{name}": float(y_for_negative if name.startswith("m") else 1 - y_for_negative)
            for name in crossings.DECISIONS}


def test_y_high_for_negative_input_is_right():
    assert crossings.correct_decisions(comparator_run(1)) == 10
    assert crossings.correct_decisions(comparator_run(0)) == 0


def test_one_wrong_decision_is_counted():
    figures = comparator_run(1)
    figures["decision_p0p2_after_m5"] = 1.0
    assert crossings.correct_decisions(figures) == 9


def test_missing_decision_fails():
    figures = comparator_run(1)
    del figures["decision_m8"]
    with pytest.raises(KeyError):
        crossings.correct_decisions(figures)


def test_figures_read_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("decision_m5 = 1\nnoise line\nlat_to_y_ns = 1.32978\nm1_sat_margin_v = -1.691e-02\n")
    figures = crossings.read_figures(log)
    assert figures == {"decision_m5": 1.0, "lat_to_y_ns": 1.32978, "m1_sat_margin_v": -0.01691}
