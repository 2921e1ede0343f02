# ------------------------------------------------------------------------------
# test_flow_report.py   report parsing of the flow bench
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

SLOW = """drc_markers = 0
antenna_nets = 0
unrouted_nets = 0
electrical_violations = 0
setup_slack_ns = 8.8029
hold_slack_ns = 0.3741
"""
FAST = SLOW.replace("8.8029", "9.1702").replace("0.3741", "0.1294")


def report(text, **changes):
    for name, value in changes.items():
        text = "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line
                         for line in text.splitlines()) + "\n"
    return flow.parse_report(text)


def write_run(folder, slow=SLOW, fast=FAST, gds=b"\0" * 16):
    if gds is not None:
        path = folder / flow.GDS
        path.parent.mkdir(parents=True)
        path.write_bytes(gds)
    for corner, text in (("slow", slow), ("fast", fast)):
        if text is not None:
            (folder / "checks" / corner).mkdir(parents=True)
            (folder / "checks" / corner / "figures.txt").write_text(text)
    return folder


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_known_run(tmp_path):
    figures = flow.read_run(write_run(tmp_path))
    assert figures == {
        "violations": 0,
        "setup_slack_slow_ns": 8.8029,
        "hold_slack_slow_ns": 0.3741,
        "setup_slack_fast_ns": 9.1702,
        "hold_slack_fast_ns": 0.1294,
        "electrical_violations": 0,
    }


def test_counts_add_across_kinds():
    reports = {"slow": report(SLOW, drc_markers=3, antenna_nets=1, unrouted_nets=2),
               "fast": report(FAST, drc_markers=3, antenna_nets=1, unrouted_nets=2)}
    assert flow.combine(reports)["violations"] == 6


# ------------------------------------------------------------------------------
# Worst of two corners
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", flow.COUNTS + (flow.ELECTRICAL,))
@pytest.mark.parametrize("slow, fast", [(2, 5), (5, 2)])
def test_count_takes_worst_corner(name, slow, fast):
    reports = {"slow": report(SLOW, **{name: slow}), "fast": report(FAST, **{name: fast})}
    figures = flow.combine(reports)
    key = flow.ELECTRICAL if name == flow.ELECTRICAL else "violations"
    assert figures[key] == 5


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_slack_stays_with_its_corner(slow, fast):
    reports = {"slow": report(SLOW, hold_slack_ns=slow), "fast": report(FAST, hold_slack_ns=fast)}
    figures = flow.combine(reports)
    assert figures["hold_slack_slow_ns"] == slow
    assert figures["hold_slack_fast_ns"] == fast


# ------------------------------------------------------------------------------
# Garbled or missing reports
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("hold_slack_ns = 0.3741\n", ""),
    SLOW.replace("drc_markers = 0\n", ""),
    SLOW.replace("8.8029", "INF"),
    SLOW.replace("8.8029", "nan"),
    SLOW.replace("8.8029", "8.8e-3x"),
    SLOW.replace("antenna_nets = 0", "antenna_nets = 1.5"),
    SLOW.replace("unrouted_nets = 0", "unrouted_nets = -1"),
    SLOW + "setup_slack_ns = 9.0\n",
])
def test_garbled_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_report(text)


@pytest.mark.parametrize("missing", ["slow", "fast", "gds", "empty gds"])
def test_missing_file_fails(tmp_path, missing):
    folder = write_run(tmp_path,
                       slow=None if missing == "slow" else SLOW,
                       fast=None if missing == "fast" else FAST,
                       gds={"gds": None, "empty gds": b""}.get(missing, b"\0"))
    with pytest.raises(flow.ReportError):
        flow.read_run(folder)


def test_bench_exits_nonzero_on_missing_report(tmp_path, capsys):
    folder = write_run(tmp_path, fast=None)
    assert flow.main([str(folder)]) != 0
    assert "violations =" not in capsys.readouterr().out
