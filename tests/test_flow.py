import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from addicyc import flow
from addicyc.reading import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def figures(folder):
    return dict(flow.measure(folder / flow.TIMING_REPORT, folder / flow.ROUTE_REPORT))


def edited_copy(tmp_path, old, new, name=flow.TIMING_REPORT):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "known", folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


# KNOWN ANSWERS

def test_known_answer():
    # slow holds the worst setup, fast the worst hold; 2 DRC + 1 slew + 2 fanout + 1 antenna
    result = figures(CASES / "known")
    assert result["setup_slack_ns"] == pytest.approx(-0.0252)
    assert result["hold_slack_ns"] == pytest.approx(0.1706)
    assert result["violations"] == 6


def test_worst_corner_in_the_other_order():
    # fast first, fast holds the worst setup and slow the worst hold
    result = figures(CASES / "reversed")
    assert result["setup_slack_ns"] == pytest.approx(0.03)
    assert result["hold_slack_ns"] == pytest.approx(0.12)
    assert result["violations"] == 0


def test_command_prints_three_figures():
    run = subprocess.run([sys.executable, "-m", "addicyc.flow", str(CASES / "known")],
                         cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "setup_slack_ns = -0.0252",
        "hold_slack_ns = 0.1706",
        "violations = 6",
    ]


# FAILURES

def test_missing_route_report_fails(tmp_path):
    shutil.copy(CASES / "known" / flow.TIMING_REPORT, tmp_path)
    assert flow.main([str(tmp_path)]) != 0


def test_missing_timing_report_fails(tmp_path):
    shutil.copy(CASES / "known" / flow.ROUTE_REPORT, tmp_path)
    assert flow.main([str(tmp_path)]) != 0


def test_missing_folder_fails(tmp_path):
    assert flow.main([str(tmp_path / "absent")]) != 0


def test_missing_corner_fails(tmp_path):
    folder = edited_copy(tmp_path, "corner fast\nworst slack max 0.5158\nworst slack min 0.1706\n", "")
    with pytest.raises(MeasurementError, match="no fast corner"):
        figures(folder)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.5158", "worst slack max 0.51x8"),
    ("worst slack min 0.1706", "worst slack min nan"),
    ("worst slack min 0.1706\n", ""),
    ("worst slack min 0.1706", "worst slack min 0.1706\nworst slack min 0.1706"),
    ("corner fast", "corner"),
    ("corner fast", "corner slow"),
    ("max fanout violation count 2", "max fanout violation count two"),
    ("antenna violation count 1\n", ""),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        figures(edited_copy(tmp_path, old, new))


def test_slack_before_any_corner_fails(tmp_path):
    folder = edited_copy(tmp_path, "corner slow\n", "")
    with pytest.raises(MeasurementError):
        figures(folder)


@pytest.mark.parametrize("old, new", [
    ("bbox = (40.3200", "box (40.3200"),
    ("violation type: Metal Spacing\n", ""),
])
def test_garbled_route_report_fails(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        figures(edited_copy(tmp_path, old, new, flow.ROUTE_REPORT))
