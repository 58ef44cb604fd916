"""Synthetic convert-bench waveforms with known answers, written as ngspice raw files."""

import numpy as np

VDD = 1.8
NAMES = ["time", "v(bl0)", "v(bl1)", "v(bl2)", "v(bl3)", "i(vdd)", "v(xdut.xcore.int)", "v(xdut.cmp)", "v(xdut.xcore.po_int)",
         "v(xdut.xcore.rev_int)", "i(vrf_copy)", "v(start)", "v(done)", "v(over)", "v(err)"] + [f"v(code{bit})" for bit in range(8)]


def conversion(code, rref=60e3, polarity=1.0, supply_ua=4.0, peak=0.06, cell=0):
    """A conversion of one cell that integrates for 64 us from 200 us and ends with the given code."""
    time = np.linspace(0.0, 600e-6, 6001)
    vectors = {name: np.zeros_like(time) for name in NAMES}
    vectors["time"] = time
    bitline = vectors[f"v(bl{cell})"]
    bitline[:] = np.where((time > 150e-6) & (time < 264e-6), 0.05, 0.0)
    bitline[np.argmin(abs(time - 170e-6))] = peak
    vectors["i(vdd)"] = np.full_like(time, -supply_ua * 1e-6)
    vectors["i(vrf_copy)"] = np.full_like(time, -0.05 / rref)
    integrate = (time >= 200e-6) & (time < 264e-6)
    deintegrate = (time >= 280e-6) & (time < 280e-6 + max(code, 1) * 1e-6)
    slope = 2.6e-3 * code / 64e-6
    level = 0.45 + polarity * slope * np.clip(time - 200e-6, 0, 64e-6)
    level -= 2.6e-3 * np.clip(time - 280e-6, 0, code * 1e-6) / 1e-6
    vectors["v(xdut.xcore.int)"] = level
    vectors["v(start)"] = np.where((time > 20.6e-6) & (time < 21.6e-6), VDD, 0.0)
    vectors["v(xdut.xcore.po_int)"] = np.where(integrate, VDD, 0.0)
    vectors["v(xdut.xcore.rev_int)"] = np.where(deintegrate, VDD, 0.0)
    done = time >= 290e-6 + code * 1e-6
    vectors["v(done)"] = np.where(done | ((time > 10.6e-6) & (time < 21e-6)), VDD, 0.0)
    for bit in range(8):
        vectors[f"v(code{bit})"] = np.where(done & bool((code >> bit) & 1), VDD, 0.0)
    return vectors


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(next(iter(vectors.values())))
    header = ["Title: synthetic convert", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([vectors[name] for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for row_index, row in enumerate(table):
                handle.write(f" {row_index}\t{row[0]:.12e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.12e}\n".encode())


def back_to_back(first, first_over, second, rref=60e3):
    """Two reads: codes and flags held from 500 us and from 780 us."""
    time = np.linspace(0.0, 800e-6, 8001)
    vectors = {"time": time, "i(vrf_copy)": np.full_like(time, -0.05 / rref)}
    after_first = (time >= 500e-6) & (time < 521e-6)
    after_second = time >= 780e-6
    vectors["v(over)"] = np.where(after_first & bool(first_over), VDD, 0.0)
    vectors["v(done)"] = np.where(after_first | after_second, VDD, 0.0)
    for bit in range(8):
        level = np.where(after_first & bool((first >> bit) & 1), VDD, 0.0)
        level = np.where(after_second & bool((second >> bit) & 1), VDD, level)
        vectors[f"v(code{bit})"] = level
    return vectors


def noise_spectrum(path, frequency, root_density, name="onoise_spectrum", extra=None):
    """A .noise spectral density plot as ngspice writes it, in unit per root hertz."""
    vectors = {"frequency": np.asarray(frequency, dtype=float), name: np.asarray(root_density, dtype=float)}
    vectors.update(extra or {})
    write_raw(path, vectors)
