"""Synthetic scan-bench waveforms with known answers, for daesense.measure scan."""

import numpy as np

from synthetic import VDD

STEP = 10e-9
START_EDGE = 21e-6
# cell i is selected over SELECTED[i]; its register is written 2 us after its select falls
SELECTED = [(23e-6 + 40e-6 * cell, 53e-6 + 40e-6 * cell) for cell in range(4)]
WRITE_DELAY = 2e-6
# DONE rises in the window of address 3, so the first window after it is a 3-to-0 step
DONE_AT = 175.93e-6
END = 190e-6
STALE = (77, 0, 0)
CODE_LAG = 40e-9
RADDR_EDGE = 20e-9
RADDR1_LATE = 40e-9


def _address(time):
    """RADDR as the bench drives it: a step 250 ns after each whole microsecond, 0, 1, 2, 3, 0, ..."""
    return np.mod(np.floor((time - 0.25e-6) / 1e-6), 4).astype(int)


def _bit_level(time, bit, late=0.0):
    """One RADDR bit with 20 ns ramps, so that some points sit between the levels."""
    level = ((_address(time - late) >> bit) & 1) * VDD
    kernel = int(RADDR_EDGE / STEP) + 1
    return np.convolve(np.pad(level, (kernel - 1, 0), mode="edge"), np.ones(kernel) / kernel, mode="valid")


def scan(registers, rref=60e3, selected_bumps=(), bumps=(), end=END):
    """One scan whose register i holds registers[i] = (code, over, err) once written.

    selected_bumps add (cell, volts) in the middle of that cell's selection; bumps add (cell,
    time, volts) anywhere. RADDR1 lags RADDR0 by 40 ns, so RADDR passes through a third value
    at some steps, and CODE, OVER and ERR follow RADDR 40 ns late.
    """
    time = np.arange(0.0, end, STEP)
    vectors = {"time": time}
    vectors["v(start)"] = np.where((time > 20.6e-6) & (time < 21.6e-6), VDD, 0.0)
    vectors["v(done)"] = np.where(((time > 10.6e-6) & (time < START_EDGE)) | (time >= DONE_AT), VDD, 0.0)
    vectors["i(vrf_copy)"] = np.full_like(time, -0.05 / rref)
    vectors["v(raddr0)"] = _bit_level(time, 0)
    vectors["v(raddr1)"] = _bit_level(time, 1, RADDR1_LATE)

    # select drives and bitlines
    for cell, (begin, end_of_select) in enumerate(SELECTED):
        selected = (time >= begin) & (time < end_of_select)
        vectors[f"v(xdut.xcore.sel_cell{cell})"] = np.where(selected, VDD, 0.0)
        vectors[f"v(bl{cell})"] = np.where(selected, 0.05, 0.0)
    for cell, volts in selected_bumps:
        begin, end_of_select = SELECTED[cell]
        vectors[f"v(bl{cell})"][np.argmin(abs(time - (begin + end_of_select) / 2))] = volts
    for cell, at, volts in bumps:
        vectors[f"v(bl{cell})"][np.argmin(abs(time - at))] = volts

    # registers as RADDR shows them, stale until written
    shown = (_address(time - CODE_LAG) & 1) | (_address(time - CODE_LAG - RADDR1_LATE) & 2)
    names = [f"v(code{bit})" for bit in range(8)] + ["v(over)", "v(err)"]
    outputs = {name: np.zeros_like(time) for name in names}
    for cell, (code, over, err) in enumerate(registers):
        written = time >= SELECTED[cell][1] + WRITE_DELAY
        for held, when in ((STALE, ~written), ((code, over, err), written)):
            here = when & (shown == cell)
            for bit in range(8):
                outputs[f"v(code{bit})"][here] = VDD * ((held[0] >> bit) & 1)
            outputs["v(over)"][here] = VDD * held[1]
            outputs["v(err)"][here] = VDD * held[2]
    vectors |= outputs
    return vectors


def fall(cell):
    return SELECTED[cell][1]
