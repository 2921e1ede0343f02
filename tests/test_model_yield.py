#-------------------------------------------------------------------------------
# test_model_yield.py   yield count of the model's samples
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_yield  # noqa: E402


def write_sample(run, name, errors, inls):
    folder = run / "spec" / "model" / name
    folder.mkdir(parents=True)
    lines = [f"error_lsb = {value}" for value in errors] + [f"inl_lsb = {value}" for value in inls]
    (folder / "command.log").write_text("trim_os = 3\n" + "\n".join(lines) + "\n")


def test_counts_passing_and_failing_samples(tmp_path):
    write_sample(tmp_path, "typical_sample_1", [0.1] * 45, [0.05, -0.04])
    write_sample(tmp_path, "typical_sample_2", [0.1] * 44 + [-1.6], [0.05, -0.04])
    write_sample(tmp_path, "typical_sample_3", [0.1] * 45, [0.05, -0.6])
    result = model_yield.summarise(tmp_path, 3)
    assert result["passed"] == 1
    assert result["worst_error_lsb"] == pytest.approx(1.6)
    assert result["worst_inl_lsb"] == pytest.approx(0.6)


def test_worst_is_found_in_either_order(tmp_path):
    write_sample(tmp_path, "typical_sample_1", [0.2] + [0.1] * 44, [0.3, -0.1])
    write_sample(tmp_path, "typical_sample_2", [-0.9] + [0.1] * 44, [0.1, -0.2])
    assert model_yield.summarise(tmp_path)["worst_error_lsb"] == pytest.approx(0.9)
    assert model_yield.summarise(tmp_path)["worst_inl_lsb"] == pytest.approx(0.3)


def test_short_or_garbled_sample_fails(tmp_path):
    write_sample(tmp_path, "typical_sample_1", [0.1] * 44, [0.05, -0.04])
    write_sample(tmp_path, "typical_sample_2", [0.1] * 44 + ["nan"], [0.05, -0.04])
    result = model_yield.summarise(tmp_path, 2)
    assert result["passed"] == 0
    assert result["unread"] == 2


def test_missing_run_or_wrong_count_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_yield.summarise(tmp_path)
    write_sample(tmp_path, "typical_sample_1", [0.1] * 45, [0.05, -0.04])
    with pytest.raises(ValueError):
        model_yield.summarise(tmp_path, 2)


def test_every_failure_is_listed_with_its_cause(tmp_path):
    write_sample(tmp_path, "typical_sample_1", [0.1] * 45, [0.05, -0.04])
    write_sample(tmp_path, "typical_sample_2", [0.1] * 44 + [-1.6], [0.05, -0.04])
    rejected = tmp_path / "spec" / "model" / "typical_sample_3"
    rejected.mkdir(parents=True)
    (rejected / "command.log").write_text("trim rejected: offset +17.05 LSB is beyond the trim range\n")
    silent = tmp_path / "spec" / "model" / "typical_sample_4"
    silent.mkdir(parents=True)
    (silent / "command.log").write_text("model: deck caps printed no bgain_on\n")
    failures = dict(model_yield.summarise(tmp_path, 4)["failures"])
    assert set(failures) == {"typical_sample_2", "typical_sample_3", "typical_sample_4"}
    assert "1.6000 LSB" in failures["typical_sample_2"]
    assert failures["typical_sample_3"].startswith("trim rejected: offset")
    assert failures["typical_sample_4"] == "model: deck caps printed no bgain_on"
