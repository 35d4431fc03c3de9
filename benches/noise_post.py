#!/usr/bin/env python3
"""Column noise after digital CDS."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from adc_model import cds_noise  # noqa: E402

# Evaluate the trip-to-trip time at the middle of the range and the longest one
# (a trip at the end of the signal conversion); both print as noise_uv, so the
# larger is judged.
DT_MIDDLE = 2.3e-6
DT_LONGEST = 9.4e-6
GAIN_FREQUENCY = 1e4


def fail(message):
    print(f"noise_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_spectrum(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        fail(f"{name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"{name} is garbled: {error}")
    if data.shape[1] != 2 or data.shape[0] < 50:
        fail(f"{name} has shape {data.shape}, expected at least 50 rows of frequency and value")
    if not np.all(np.isfinite(data)):
        fail(f"{name} holds values that are not finite")
    frequency, value = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > 10.0 or frequency[-1] < 1e8:
        fail(f"{name} does not sweep upward from 10 Hz or below to 100 MHz or above")
    if np.any(value < 0):
        fail(f"{name} holds negative magnitudes")
    return frequency, value


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"noise_post: reading spectra in {folder}")

    # read the three sweeps
    frequency, noise_cmp = read_spectrum(folder, "noise_cmp.txt")
    frequency_col, noise_col = read_spectrum(folder, "noise_col.txt")
    frequency_gain, gain = read_spectrum(folder, "gain.txt")
    if not (np.allclose(frequency, frequency_col) and np.allclose(frequency, frequency_gain)):
        fail("the three sweeps do not share one frequency grid")

    # refer by the column-to-cmp gain in the flat band
    gain_reference = float(np.exp(np.interp(np.log(GAIN_FREQUENCY), np.log(frequency), np.log(gain + 1e-30))))
    if not gain_reference > 1.0:
        fail(f"column-to-cmp gain is {gain_reference:.3g} at {GAIN_FREQUENCY:.0f} Hz; the comparator is not at its trip")
    print(f"gain_col_to_cmp = {gain_reference:.4g}")
    print(f"gain_col_to_cmp_max = {float(gain.max()):.4g}")

    # Weight by the CDS transfer on a grid that resolves its ripple, since the
    # sweep's 20 points a decade alias it above about 1/(4 dt)
    scale = 1e6 / gain_reference
    for dt in (DT_MIDDLE, DT_LONGEST):
        total = cds_noise(frequency, noise_cmp, dt) ** 2
        pixel = cds_noise(frequency, noise_col * gain, dt) ** 2
        comparator = max(total - pixel, 0.0)
        print(f"cds_dt_us = {dt * 1e6:.2f}")
        print(f"noise_uv = {np.sqrt(total) * scale:.1f}")
        print(f"noise_comparator_uv = {np.sqrt(comparator) * scale:.1f}")
        print(f"noise_pixel_uv = {np.sqrt(pixel) * scale:.1f}")

    # report the column-referred white floor for a sanity check
    band = (frequency > 1e5) & (frequency < 1e6)
    floor = float(np.median(noise_cmp[band] / np.maximum(gain[band], 1e-30)))
    print(f"noise_floor_nv_per_rthz = {floor * 1e9:.1f}")


if __name__ == "__main__":
    main()
