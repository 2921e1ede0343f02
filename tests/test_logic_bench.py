# ------------------------------------------------------------------------------
# test_logic_bench.py   readings of the logic command bench
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

# one conversion as the Icarus bench lists it (range 1, trim_os 46, trim_cr 87)
CONVERSION = "conversion 1 1.29738846054084656e+00 46 87 202 -1.67309188730087044e-02"


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
def test_count_known_answer():
    assert logic.count("checked 12 conversions\nfailures = 4\n", "failures") == 4


@pytest.mark.parametrize("text", [
    "",
    "failures 0\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = none\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.count(text, "failures")


# ------------------------------------------------------------------------------
# Reference against the behavioural model
# ------------------------------------------------------------------------------
def test_model_agrees_with_listed_conversion():
    assert logic.model_disagreements(CONVERSION, report=lambda message: None) == 0


def test_wrong_code_is_a_disagreement():
    wrong = CONVERSION.replace(" 202 ", " 203 ")
    assert logic.model_disagreements(wrong, report=lambda message: None) == 1


def test_wrong_residue_is_a_disagreement():
    wrong = CONVERSION.replace("-1.67309188730087044e-02", "-1.67309188730087044e-03")
    assert logic.model_disagreements(wrong, report=lambda message: None) == 1


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "conversion 1 1.29738846054084656e+00 46 87 202\n",
    "conversion 1 1.29738846054084656e+00 46 87 202 -1.67e-02 9\n",
    "conversion 1 1.29738846054084656e+00 46 87 code -1.67e-02\n",
    "conversion 1 1.29738846054084656e+00 46 87 202 nan\n",
    "conversion 16 1.29738846054084656e+00 46 87 202 -1.67e-02\n",
])
def test_missing_or_garbled_conversion_fails(text):
    with pytest.raises(logic.BenchError):
        logic.model_disagreements(text, report=lambda message: None)


# ------------------------------------------------------------------------------
# Runs that cannot measure
# ------------------------------------------------------------------------------
def test_missing_tool_prints_no_figure(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main() != 0
    assert "=" not in capsys.readouterr().out


def test_failed_build_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "DESIGN", tmp_path / "absent.sv")
    assert logic.main() != 0
    assert "=" not in capsys.readouterr().out
