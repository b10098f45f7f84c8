import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "down_up_offset"

SPEC = importlib.util.spec_from_file_location("down_up_offset", ROOT / "benchmarks" / "down_up_offset.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def case_copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def test_fit_reads_the_slope_and_intercept_of_the_case():
    samples, stopped = study.read_samples(CASE / "spec")
    slope, error, intercept, sigma = study.fit(samples)
    assert stopped == [5]
    assert sorted(samples) == [1, 2, 3, 4]
    assert slope == pytest.approx(-0.3, abs=1e-9)
    assert intercept == pytest.approx(0.5, abs=1e-9)
    assert sigma == pytest.approx(0, abs=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_hand_slope_is_cu_over_cf():
    # 10 fF over 40 pF: 0.25 uV for each mV
    assert study.hand_slope(CASE / "sizes.json") == pytest.approx(0.25)


def test_range_of_ratios_in_both_orders(tmp_path, capsys):
    case = case_copy(tmp_path)
    assert study.main(["--spec", str(case / "spec"), "--sizes", str(case / "sizes.json")]) == 0
    assert "down/up ratio from 0.9975 to 1.0200" in capsys.readouterr().out
    # the same ratios with the highest and lowest sample swapped
    first = case / "spec" / "step" / "tt_sample_1" / "run.log"
    last = case / "spec" / "step" / "tt_sample_4" / "run.log"
    texts = first.read_text(), last.read_text()
    first.write_text(texts[1])
    last.write_text(texts[0])
    assert study.main(["--spec", str(case / "spec"), "--sizes", str(case / "sizes.json")]) == 0
    assert "down/up ratio from 0.9975 to 1.0200" in capsys.readouterr().out


def test_offsets_of_the_other_sign_give_the_other_slope(tmp_path):
    case = case_copy(tmp_path)
    for log in (case / "spec" / "step").glob("tt_sample_*/run.log"):
        log.write_text(log.read_text().replace("offset_mv = ", "offset_mv = -").replace("= --", "= "))
    assert study.fit(study.read_samples(case / "spec")[0])[0] == pytest.approx(0.3, abs=1e-9)


def test_garbled_figure_fails(tmp_path):
    case = case_copy(tmp_path)
    log = case / "spec" / "step" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("down_up_ratio = 1.0125", "down_up_ratio = 1.01.25"))
    with pytest.raises(study.StudyError, match="is not a number"):
        study.read_samples(case / "spec")
    assert study.main(["--spec", str(case / "spec"), "--sizes", str(case / "sizes.json")]) == 1


def test_missing_step_log_fails(tmp_path):
    case = case_copy(tmp_path)
    (case / "spec" / "step" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(study.StudyError, match="missing"):
        study.read_samples(case / "spec")


@pytest.mark.parametrize("sample, line", ((2, "sum_offset_mv = 0"), (1, "step_cu_uv = 80")))
def test_missing_figure_line_fails(tmp_path, sample, line):
    case = case_copy(tmp_path)
    log = case / "spec" / "step" / f"tt_sample_{sample}" / "run.log"
    log.write_text(log.read_text().replace(line + "\n", ""))
    with pytest.raises(study.StudyError, match="0 lines '" + line.split()[0]):
        study.read_samples(case / "spec")


def test_no_samples_fails(tmp_path):
    (tmp_path / "spec" / "step").mkdir(parents=True)
    with pytest.raises(study.StudyError, match="no tt_sample_N"):
        study.read_samples(tmp_path / "spec")


def test_too_few_samples_fail():
    with pytest.raises(study.StudyError, match="at least 3"):
        study.fit({1: (80.0, 81.0, 0.0), 2: (80.0, 80.4, 1.0)})
