"""Noise weighting of a conversion on spectra with known answers."""

import numpy as np
import pytest

from daesense.noise import (BOLTZMANN, NoiseError, NoiseRun, Spectrum, code_noise, path_currents,
                            read_spectrum, thermal_silent, total_power, window_charge_variance)
from synthetic import noise_spectrum

FREQUENCY = np.geomspace(1.0, 1e8, 161)


def flat(density):
    return Spectrum(FREQUENCY, np.full_like(FREQUENCY, density))


def test_white_noise_in_a_window():
    # a one-sided white density S gives a charge variance of S T / 2 over a window T
    density = 1e-26
    assert window_charge_variance(flat(density), 64e-6) == pytest.approx(density * 32e-6, rel=2e-3)
    assert window_charge_variance(flat(density), 16e-6) == pytest.approx(density * 8e-6, rel=2e-3)


def test_flicker_noise_in_a_window():
    # K/f against a direct sum on a fine linear grid, where the window is exact
    constant = 1e-22
    spectrum = Spectrum(FREQUENCY, constant / FREQUENCY)
    seconds = 64e-6
    grid = np.linspace(1.0, 2e6, 4_000_001)
    weight = (np.sin(np.pi * grid * seconds) / (np.pi * grid)) ** 2
    values = constant / grid * weight
    direct = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    assert window_charge_variance(spectrum, seconds) == pytest.approx(direct, rel=0.01)


def test_total_power_of_a_flat_band():
    assert total_power(flat(4e-12)) == pytest.approx(4e-12 * (1e8 - 1.0), rel=1e-6)


def run_with(integrate=0.0, deintegrate=0.0, comparator=1e-40, cell_silent=False, reference_silent=False):
    """A run at code 19.2 (15.6 nA against 52 nA) with white spectra of the given densities."""
    output = flat(comparator * 100.0 ** 2)
    return NoiseRun(300.0, flat(integrate), flat(deintegrate), 15.6e-9, 52e-9, 2e6, 0.05, 60e3, 0.05,
                    cell_silent, reference_silent, flat(comparator), output)


def test_integrate_noise_in_lsb():
    # sigma_Q = sqrt(S x 32 us) = 5.2 fC is a tenth of the 52 fC LSB
    density = (5.2e-15) ** 2 / 32e-6
    result = code_noise(run_with(integrate=density), 20e-12)
    assert result["integrate_lsb"] == pytest.approx(0.1, rel=2e-3)
    assert result["code"] == pytest.approx(19.2)
    assert result["code_noise_lsb"] == pytest.approx(0.1, rel=2e-3)


def test_deintegrate_window_follows_the_code():
    density = (5.2e-15) ** 2 / 9.6e-6
    result = code_noise(run_with(deintegrate=density), 20e-12)
    assert result["deintegrate_lsb"] == pytest.approx(0.1, rel=2e-3)


def test_comparator_decides_twice():
    # 26 uV rms over the band, with a gain of 100, against a 2.6 mV step: sqrt(2) x 0.01 LSB
    density = (26e-6) ** 2 / (1e8 - 1.0)
    result = code_noise(run_with(comparator=density), 20e-12)
    assert result["comparator_uv"] == pytest.approx(26.0, rel=1e-3)
    assert result["comparator_lsb"] == pytest.approx(np.sqrt(2) * 0.01, rel=1e-3)


def test_contributions_add_in_power():
    density = (5.2e-15) ** 2 / 32e-6
    result = code_noise(run_with(integrate=density, deintegrate=density * 32 / 9.6), 20e-12)
    assert result["code_noise_lsb"] == pytest.approx(np.sqrt(2) * 0.1, rel=2e-3)


def test_silent_comparator_is_refused():
    with pytest.raises(NoiseError, match="comparator"):
        code_noise(run_with(comparator=0.0), 20e-12)


def test_silent_resistors_get_their_thermal_noise():
    quiet = code_noise(run_with(), 20e-12)
    assert "cell_thermal_lsb" not in quiet and "reference_thermal_lsb" not in quiet
    result = code_noise(run_with(cell_silent=True, reference_silent=True), 20e-12)
    # 4kT/R of the 2 MOhm cell, times (15.6 nA / 25 nA)^2, over 64 us
    cell = 4 * BOLTZMANN * 300.0 / 2e6 * (15.6e-9 / 25e-9) ** 2 * 32e-6
    assert result["cell_thermal_lsb"] == pytest.approx(np.sqrt(cell) / 52e-15, rel=3e-3)
    reference = 4 * BOLTZMANN * 300.0 / 60e3 * (52e-9 / (0.05 / 60e3)) ** 2 * 9.6e-6
    assert result["reference_thermal_lsb"] == pytest.approx(np.sqrt(reference) / 52e-15, rel=3e-3)


def test_thermal_silence():
    thermal = 4 * BOLTZMANN * 300.0 * 60e3
    assert thermal_silent(flat(0.0), 60e3, 300.0, "r") is True
    assert thermal_silent(flat(thermal), 60e3, 300.0, "r") is False
    with pytest.raises(NoiseError):
        thermal_silent(flat(10 * thermal), 60e3, 300.0, "r")


def test_path_current_signs():
    assert path_currents(15.6e-9, -52e-9, "run") == (15.6e-9, 52e-9)
    with pytest.raises(NoiseError):
        path_currents(-15.6e-9, -52e-9, "run")
    with pytest.raises(NoiseError):
        path_currents(15.6e-9, 52e-9, "run")


def test_read_spectrum_squares(tmp_path):
    path = tmp_path / "noise.raw"
    noise_spectrum(path, [1.0, 10.0, 100.0], [2e-9, 1e-9, 1e-9])
    spectrum = read_spectrum(path)
    assert spectrum.density == pytest.approx([4e-18, 1e-18, 1e-18])


def test_read_spectrum_failures(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        read_spectrum(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\n")
    with pytest.raises(NoiseError):
        read_spectrum(garbled)
    wrong = tmp_path / "wrong.raw"
    noise_spectrum(wrong, [1.0, 10.0, 100.0], [1e-9] * 3, name="inoise_spectrum")
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        read_spectrum(wrong)
    falling = tmp_path / "falling.raw"
    noise_spectrum(falling, [100.0, 10.0, 1.0], [1e-9] * 3)
    with pytest.raises(NoiseError, match="rising"):
        read_spectrum(falling)
