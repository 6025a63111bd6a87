import math
from pathlib import Path

import numpy as np
import pytest

from wootick import jitter

CASES = Path(__file__).parent / "cases"
F_OUT = 3.2e9


def seconds(radians):
    return radians / (2 * math.pi * F_OUT)


# integrator on profiles with known answers

def test_flat_profile():
    profile = jitter.read_profile(CASES / "jitter_flat.csv")
    expected = seconds(math.sqrt(2e-10 * (200e6 - 10e3)))
    assert jitter.integrate(profile.frequency, profile.columns["total"], profile.f_out) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(9.947e-12, rel=1e-3)


def test_falling_profile():
    profile = jitter.read_profile(CASES / "jitter_falling.csv")
    expected = seconds(math.sqrt(2e-12 * 1e12 * (1 / 10e3 - 1 / 200e6)))
    assert jitter.integrate(profile.frequency, profile.columns["total"], profile.f_out) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(0.7035e-12, rel=1e-3)


def test_band_edges_matter():
    profile = jitter.read_profile(CASES / "jitter_flat.csv")
    whole = jitter.integrate(profile.frequency, profile.columns["total"], F_OUT)
    half = jitter.integrate(profile.frequency, profile.columns["total"], F_OUT, high=100e6)
    assert half / whole == pytest.approx(math.sqrt(0.5), rel=1e-3)

    falling = jitter.read_profile(CASES / "jitter_falling.csv")
    whole = jitter.integrate(falling.frequency, falling.columns["total"], F_OUT)
    later = jitter.integrate(falling.frequency, falling.columns["total"], F_OUT, low=20e3)
    assert later / whole == pytest.approx(math.sqrt(0.5), rel=1e-3)


def test_carrier_frequency_scales_the_answer():
    profile = jitter.read_profile(CASES / "jitter_flat.csv")
    at_double = jitter.integrate(profile.frequency, profile.columns["total"], 2 * F_OUT)
    assert at_double == pytest.approx(jitter.integrate(profile.frequency, profile.columns["total"], F_OUT) / 2)


def test_report_shares():
    total, lines = jitter.report(jitter.read_profile(CASES / "jitter_flat.csv"))
    assert total == pytest.approx(9.947e-12, rel=1e-3)
    assert "estimate" in lines[0]
    assert [line.split()[0] for line in lines[1:3]] == ["ring", "buffer"]
    assert all("50.0 %" in line for line in lines[1:3])


def test_profile_roundtrip(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 31)
    path = tmp_path / "profile.csv"
    jitter.write_profile(path, frequency, {"total": -90 - 0 * frequency, "ring": -95 - 0 * frequency}, F_OUT, "tt")
    profile = jitter.read_profile(path)
    assert profile.corner == "tt" and profile.f_out == F_OUT
    assert list(profile.columns) == ["total", "ring"]


# inputs that must fail

@pytest.mark.parametrize("name", ["jitter_garbled.csv", "jitter_truncated.csv", "jitter_short_row.csv",
                                  "jitter_no_total.csv", "jitter_no_carrier.csv", "empty.txt", "missing.csv"])
def test_bad_profiles_fail(name):
    with pytest.raises(jitter.ProfileError):
        jitter.read_profile(CASES / name)


def test_integrator_rejects_a_short_grid():
    frequency = np.geomspace(1e3, 1e8, 11)
    with pytest.raises(jitter.ProfileError):
        jitter.integrate(frequency, np.full(11, -100.0), F_OUT)


def test_integrator_rejects_values_that_are_not_finite():
    frequency = np.geomspace(1e3, 1e9, 11)
    values = np.full(11, -100.0)
    values[4] = np.nan
    with pytest.raises(jitter.ProfileError):
        jitter.integrate(frequency, values, F_OUT)
