"""Code noise of one conversion, estimated from .noise of the signal path and the comparator."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT
from .spice import SimulationError, figures, read_raw, run_deck

BOLTZMANN = 1.380649e-23
DECKS = ROOT / "benches" / "model"

# ngspice has no periodic noise analysis and its devices are silent in transient, so the
# spectra come from .noise at the operating point of each phase, from 1 Hz up.
ESTIMATE = "estimate from .noise at each phase's operating point, 1 Hz to 100 MHz, windows uncorrelated"

# A resistor that makes less than this share of 4kTR in .noise is taken as silent
SILENT_SHARE = 0.01


class NoiseError(RuntimeError):
    pass


@dataclass
class Spectrum:
    """One-sided power spectral density, in unit^2/Hz."""

    frequency: np.ndarray
    density: np.ndarray


@dataclass
class NoiseRun:
    temperature_kelvin: float
    integrate: Spectrum
    deintegrate: Spectrum
    integrate_amps: float
    deintegrate_amps: float
    cell_ohms: float
    cell_volts: float
    reference_ohms: float
    reference_volts: float
    cell_silent: bool
    reference_silent: bool
    comparator_input: Spectrum
    comparator_output: Spectrum


def read_spectrum(path, name="onoise_spectrum") -> Spectrum:
    """A noise spectrum from a raw file, squared from ngspice's per-root-hertz values."""
    try:
        vectors = read_raw(path)
    except SimulationError as error:
        raise NoiseError(str(error)) from None
    if "frequency" not in vectors or name not in vectors:
        raise NoiseError(f"{path}: no frequency or {name} vector")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    density = np.asarray(vectors[name], dtype=float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    return Spectrum(frequency, density)


def _trapezoid(values, points):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def _fine(spectrum, count=20000):
    """The spectrum on a fine logarithmic grid, interpolated in log-log."""
    frequency = np.geomspace(spectrum.frequency[0], spectrum.frequency[-1], count)
    floor = np.maximum(spectrum.density, 1e-300)
    density = np.exp(np.interp(np.log(frequency), np.log(spectrum.frequency), np.log(floor)))
    return frequency, density


def total_power(spectrum: Spectrum) -> float:
    """Integral of the density over the swept band."""
    frequency, density = _fine(spectrum)
    return _trapezoid(density, frequency)


def window_charge_variance(spectrum: Spectrum, seconds: float) -> float:
    """Variance of the charge that a current noise delivers in a window of the given length.

    The window's transfer is |sin(pi f T) / (pi f)|^2. Well above 1/T it oscillates faster than
    the grid, so there it is replaced by its mean, 1 / (2 (pi f)^2).
    """
    if seconds <= 0:
        raise NoiseError(f"window of {seconds} s")
    frequency, density = _fine(spectrum)
    exact = (np.sin(np.pi * frequency * seconds) / (np.pi * frequency)) ** 2
    mean = 0.5 / (np.pi * frequency) ** 2
    weight = np.where(frequency * seconds < 20.0, exact, mean)
    return _trapezoid(density * weight, frequency)


def thermal_silent(spectrum, ohms, kelvin, what):
    """True if a resistor is silent in .noise, False if it makes its 4kTR; else an error."""
    expected = 4 * BOLTZMANN * kelvin * ohms
    share = float(np.median(spectrum.density)) / expected
    if share < SILENT_SHARE:
        return True
    if 0.5 < share < 2.0:
        return False
    raise NoiseError(f"{what} makes {share:.3g} of its 4kTR in .noise, neither silent nor thermal")


def path_currents(integrate, deintegrate, where):
    """Currents into INT while integrating (positive) and de-integrating (negative), as magnitudes."""
    if integrate <= 0 or deintegrate >= 0:
        raise NoiseError(f"{where}: the path currents have the wrong signs ({integrate:.3g} A into INT "
                         f"while integrating, {deintegrate:.3g} A while de-integrating)")
    return integrate, -deintegrate


def _render(name, header, netlist, **values):
    deck = (DECKS / name).read_text()
    deck = deck.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    for key, value in values.items():
        deck = deck.replace(f"@{key.upper()}@", str(value))
    if "@" in deck:
        raise NoiseError(f"{name}: a placeholder is left unfilled")
    return deck


def simulate(path_decks, header, netlist, folder, temperature, rcell, init) -> NoiseRun:
    """.noise of both phases of the signal path, of the comparator and of the two resistors.

    path_decks holds the decks of the integrate and de-integrate phases, each printing
    path_current and writing the current noise into INT to noise.raw.
    """
    folder = Path(folder)
    spectra = {}
    currents = {}
    for phase in ("integrate", "deintegrate"):
        where = folder / phase
        currents[phase] = figures(run_deck(path_decks[phase], where, init=init), ["path_current"])["path_current"]
        spectra[phase] = read_spectrum(where / "noise.raw")

    where = folder / "comparator"
    run_deck(_render("noise_comparator.sp", header, netlist), where, osdi=(), init=init)
    comparator_input = read_spectrum(where / "noise.raw", "inoise_spectrum")
    comparator_output = read_spectrum(where / "noise.raw", "onoise_spectrum")

    where = folder / "resistors"
    found = figures(run_deck(_render("noise_resistors.sp", header, netlist, rcell=rcell), where, init=init),
                    ["reference_volts", "cell_volts"])
    kelvin = temperature + 273.15
    reference_volts = found["reference_volts"]
    cell_volts = found["cell_volts"]
    reference_ohms = reference_volts / 0.833e-6
    cell_ohms = cell_volts / (0.05 / rcell)
    reference_silent = thermal_silent(read_spectrum(where / "reference.raw"), reference_ohms, kelvin,
                                       "the reference resistor")
    cell_silent = thermal_silent(read_spectrum(where / "cell.raw"), cell_ohms, kelvin, "the cell model")

    integrate_amps, deintegrate_amps = path_currents(currents["integrate"], currents["deintegrate"], folder)
    return NoiseRun(kelvin, spectra["integrate"], spectra["deintegrate"], integrate_amps,
                    deintegrate_amps, cell_ohms, cell_volts, reference_ohms, reference_volts,
                    cell_silent, reference_silent, comparator_input, comparator_output)


def _white(spectrum, density):
    return Spectrum(spectrum.frequency, np.full_like(spectrum.frequency, density))


def code_noise(run: NoiseRun, integrator_farads, clock_seconds=1e-6, integrate_clocks=64) -> dict:
    """Code noise sigma in LSB, with each contribution.

    One LSB is the charge that the de-integrate current removes in a clock. The cell path is
    weighted by the 64-clock integrate window and the reference path by a de-integrate window as
    long as the code. The comparator decides twice (end of PARK and end of DEINT), each with its
    input-referred noise over its own bandwidth, divided by the ramp's step in a clock. The
    windows are taken as uncorrelated, so low-frequency noise that the ratio cancels is counted
    in full. A resistor silent in .noise gets its 4kT/R, scaled by the path's current gain.
    """
    lsb_charge = run.deintegrate_amps * clock_seconds
    integrate_seconds = integrate_clocks * clock_seconds
    code = integrate_clocks * run.integrate_amps / run.deintegrate_amps
    deintegrate_seconds = max(code, 1.0) * clock_seconds

    parts = {
        "integrate": window_charge_variance(run.integrate, integrate_seconds),
        "deintegrate": window_charge_variance(run.deintegrate, deintegrate_seconds),
    }

    if run.cell_silent:
        gain = run.integrate_amps / (run.cell_volts / run.cell_ohms)
        density = 4 * BOLTZMANN * run.temperature_kelvin / run.cell_ohms * gain ** 2
        parts["cell_thermal"] = window_charge_variance(_white(run.integrate, density), integrate_seconds)
    if run.reference_silent:
        gain = run.deintegrate_amps / (run.reference_volts / run.reference_ohms)
        density = 4 * BOLTZMANN * run.temperature_kelvin / run.reference_ohms * gain ** 2
        parts["reference_thermal"] = window_charge_variance(_white(run.deintegrate, density),
                                                            deintegrate_seconds)

    if run.comparator_input.density[0] <= 0:
        raise NoiseError("the comparator's input-referred noise is zero, so its gain is unknown")
    gain = np.sqrt(run.comparator_output.density[0] / run.comparator_input.density[0])
    comparator_volts = np.sqrt(total_power(run.comparator_output)) / gain
    step_volts = lsb_charge / integrator_farads
    result = {f"{name}_lsb": float(np.sqrt(variance)) / lsb_charge for name, variance in parts.items()}
    result["comparator_lsb"] = float(np.sqrt(2.0) * comparator_volts / step_volts)
    result["comparator_uv"] = float(comparator_volts * 1e6)
    result["code"] = float(code)
    result["code_noise_lsb"] = float(np.sqrt(sum(value ** 2 for key, value in result.items()
                                                if key.endswith("_lsb"))))
    return result
