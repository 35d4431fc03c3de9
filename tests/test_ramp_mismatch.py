"""Tests of the slope-ratio mismatch summary."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "ramp_mismatch.py"


def write_samples(folder, ratios):
    for index, ratio in enumerate(ratios, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        (run / "run.log").write_text(f"ramp: fine slope\nslope_ratio = {ratio}\ninl_fine_lsb = 0.01\n")


def run(folder, expected, report):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(expected), str(report), "signoff sim"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(text, name):
    return float(next(line.split(" = ")[1] for line in text.splitlines() if line.startswith(f"ramp_mismatch: {name} = ")))


def test_known_spread(tmp_path):
    print("ramp_mismatch: ratios 1.98, 2.00 and 2.02 give a mean of 2.00 and a 3 sigma of 0.06")
    write_samples(tmp_path, [1.98, 2.00, 2.02])
    code, text = run(tmp_path, 3, tmp_path / "report.md")
    assert code == 0
    assert figure(text, "mean") == pytest.approx(2.00)
    assert figure(text, "three_sigma") == pytest.approx(0.06)
    assert "| samples | 3 |" in (tmp_path / "report.md").read_text()


@pytest.mark.parametrize("ratios", [[1.95, 2.01], [2.01, 1.95]])
def test_extremes_in_either_order(tmp_path, ratios):
    print(f"ramp_mismatch: ratios {ratios} give least 1.95 and most 2.01")
    write_samples(tmp_path, ratios)
    code, text = run(tmp_path, 2, tmp_path / "report.md")
    assert code == 0
    assert figure(text, "least") == pytest.approx(1.95)
    assert figure(text, "most") == pytest.approx(2.01)


def test_missing_sample_fails(tmp_path):
    print("ramp_mismatch: two samples where three were run must fail")
    write_samples(tmp_path, [1.99, 2.00])
    code, _ = run(tmp_path, 3, tmp_path / "report.md")
    assert code != 0
    assert not (tmp_path / "report.md").exists()


def test_garbled_ratio_fails(tmp_path):
    print("ramp_mismatch: a sample that prints no number must fail")
    write_samples(tmp_path, [1.99, 2.00])
    (tmp_path / "tt_sample_2" / "run.log").write_text("slope_ratio = nan-ish\n")
    code, _ = run(tmp_path, 2, tmp_path / "report.md")
    assert code != 0
