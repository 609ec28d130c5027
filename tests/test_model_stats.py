import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model_stats  # noqa: E402


def write_spectrum(path, frequencies, density):
    with open(path, "w") as handle:
        for f, d in zip(frequencies, density):
            handle.write(f" {f:.8e} {d:.8e}\n")


# INTEGRATION OVER THE COMPARISON
def test_white_noise_integrates_to_its_density_over_twice_the_time():
    frequencies = numpy.logspace(0, 9, 9 * 400 + 1)
    density = numpy.full_like(frequencies, 1e-6)
    expected = math.sqrt(1e-12 / (2 * 1e-5))
    assert model_stats.integrated_noise(frequencies, density, 1e-5) == pytest.approx(expected, rel=0.03)


def test_longer_integration_lowers_white_noise_by_its_root():
    frequencies = numpy.logspace(0, 9, 9 * 400 + 1)
    density = numpy.full_like(frequencies, 1e-6)
    short = model_stats.integrated_noise(frequencies, density, 1e-6)
    long = model_stats.integrated_noise(frequencies, density, 4e-6)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_spectrum_reads_back(tmp_path):
    path = tmp_path / "noise.txt"
    write_spectrum(path, numpy.logspace(0, 3, 31), numpy.full(31, 2e-7))
    frequencies, density = model_stats.read_spectrum(str(path))
    assert len(frequencies) == 31 and density[0] == pytest.approx(2e-7)


@pytest.mark.parametrize("damage", ["number", "fields", "order", "short"])
def test_garbled_spectrum_fails(tmp_path, damage):
    path = tmp_path / "noise.txt"
    frequencies, density = list(numpy.logspace(0, 3, 31)), list(numpy.full(31, 2e-7))
    if damage == "order":
        frequencies[5], frequencies[6] = frequencies[6], frequencies[5]
    if damage == "short":
        frequencies, density = frequencies[:5], density[:5]
    write_spectrum(path, frequencies, density)
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[3] = lines[3].replace("e", "x", 1)
    if damage == "fields":
        lines[3] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model_stats.read_spectrum(str(path))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_stats.read_spectrum(str(tmp_path / "absent.txt"))


# KEY STATISTICS
def test_opposite_keys_differ_everywhere():
    assert model_stats.key_statistics([0x0000, 0xFFFF]) == (pytest.approx(0.5), pytest.approx(1.0))


def test_uniqueness_is_the_mean_over_every_two_keys():
    # distances 1, 1 and 2 bits of 16
    ones, uniqueness = model_stats.key_statistics([0x0001, 0x0000, 0x0003])
    assert ones == pytest.approx(3 / 48)
    assert uniqueness == pytest.approx(4 / 3 / 16)


def test_one_key_has_no_statistics():
    with pytest.raises(measure.MeasureError):
        model_stats.key_statistics([0x1234])
