"""Tests of the noise bench's CDS post script."""

import numpy as np
import pytest

from post_script import run_post

TOP = 1e8
POINTS = 400_001


def write_sweeps(folder, cmp_density, col_density, gain):
    frequency = np.linspace(1.0, TOP, POINTS)
    for name, value in (("noise_cmp.txt", cmp_density), ("noise_col.txt", col_density), ("gain.txt", gain)):
        np.savetxt(folder / name, np.column_stack([frequency, np.full_like(frequency, value)]))


def run(folder):
    return run_post("noise_post.py", folder)


def white_cds_uv(density_column, dt):
    # Integrate 4 sin^2(pi f dt) over 1 Hz to TOP in closed form
    band = lambda f: 2.0 * f - np.sin(2.0 * np.pi * f * dt) / (np.pi * dt)
    return density_column * np.sqrt(band(TOP) - band(1.0)) * 1e6


def test_white_noise_known_answer(tmp_path):
    print("noise_post: white noise of 1 uV/rtHz at the column, gain 10")
    write_sweeps(tmp_path, 10e-6, 0.0, 10.0)
    code, figures = run(tmp_path)
    assert code == 0
    expected = [white_cds_uv(1e-6, dt) for dt in (2.3e-6, 9.4e-6)]
    assert figures["noise_uv"] == pytest.approx(expected, rel=0.01)


def test_gain_refers_noise_to_the_column(tmp_path):
    print("noise_post: doubling the gain halves the column-referred noise")
    write_sweeps(tmp_path, 10e-6, 0.0, 20.0)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise_uv"][0] == pytest.approx(white_cds_uv(0.5e-6, 2.3e-6), rel=0.01)


def test_pixel_share_is_split_from_the_comparator(tmp_path):
    print("noise_post: a column density of 0.6 uV/rtHz leaves 0.8 to the comparator")
    write_sweeps(tmp_path, 10e-6, 0.6e-6, 10.0)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise_pixel_uv"][0] == pytest.approx(white_cds_uv(0.6e-6, 2.3e-6), rel=0.01)
    assert figures["noise_comparator_uv"][0] == pytest.approx(white_cds_uv(0.8e-6, 2.3e-6), rel=0.01)


def test_missing_sweep_fails(tmp_path):
    print("noise_post: a missing gain sweep must fail")
    write_sweeps(tmp_path, 10e-6, 0.0, 10.0)
    (tmp_path / "gain.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert "noise_uv" not in figures


def test_garbled_sweep_fails(tmp_path):
    print("noise_post: a garbled noise sweep must fail")
    write_sweeps(tmp_path, 10e-6, 0.0, 10.0)
    (tmp_path / "noise_cmp.txt").write_text("1 2\nthree four\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert "noise_uv" not in figures
