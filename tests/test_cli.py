"""make sim, make scan and make mismatch: their signoff command lines and what they print."""

import shutil
import subprocess
from pathlib import Path

import pytest

from daesense import ROOT, cli

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"


def command(*words):
    parser_words = list(words)
    values = {"cell": "0"} if parser_words[0] == "sim" else {}
    values |= dict(zip(parser_words[1::2], parser_words[2::2]))
    return cli.signoff_command(cli.argparse.Namespace(command=parser_words[0], **values))


def at_values(words):
    return [word for word, previous in zip(words, [""] + words) if previous == "--at"]


def test_sim_command():
    words = command("sim", "range", "B", "r", "1.2M", "corner", "ss", "temp", "0")
    assert words[:4] == ["signoff", "sim", "signoff/daesense.toml", "convert"]
    assert "range_b=1" in words and "rcell=1.2meg" in words and "temp=0" in words
    assert words[words.index("--corner") + 1] == "ss"


def test_sim_default_temperature_is_the_corner_own():
    words = command("sim", "range", "A", "r", "47k", "corner", "tt", "temp", "")
    assert not any(word.startswith("temp=") for word in words)
    assert "rcell=47k" in words and "range_b=0" in words


def test_mismatch_command():
    arguments = cli.argparse.Namespace(command="mismatch", range="A", samples=30)
    words = cli.signoff_command(arguments)
    assert words[3] == "gain_ratio" and "--samples" in words and "range_b=0" in words
    assert words[words.index("--out") + 1] == "build/mismatch"


def test_sim_reads_the_cell_asked_for():
    words = command("sim", "range", "A", "r", "47k", "corner", "tt", "temp", "", "cell", "2")
    assert at_values(words) == ["range_b=0", "rcell=47k", "cell=2"]
    assert at_values(command("sim", "range", "A", "r", "47k", "corner", "tt", "temp", "")) == ["range_b=0", "rcell=47k"]


@pytest.mark.parametrize("cell", ["4", "-1", "x", "", "2.0"])
def test_bad_cell_refused(cell):
    with pytest.raises(cli.UsageError, match=r"CELL=.*use CELL=0, 1, 2 or 3"):
        command("sim", "range", "A", "r", "47k", "corner", "tt", "temp", "", "cell", cell)


def test_main_reports_bad_cell(capsys):
    assert cli.main(["sim", "--range", "A", "--r", "47k", "--cell", "-1"]) == 2
    assert "CELL=0, 1, 2 or 3" in capsys.readouterr().err


def test_scan_command_has_one_parameter_a_cell():
    words = command("scan", "range", "B", "r", "2M,20k,1G,200k", "corner", "ss", "temp", "")
    assert words == ["signoff", "sim", "signoff/daesense.toml", "scan", "--out", "build/scan", "--corner", "ss",
                     "--at", "range_b=1", "--at", "rcell0=2meg", "--at", "rcell1=20k", "--at", "rcell2=1000meg",
                     "--at", "rcell3=200k"]


def test_scan_command_with_temperature():
    words = command("scan", "range", "A", "r", "20k, 63k ,200k,47kOhm", "corner", "ff", "temp", "70")
    assert at_values(words) == ["range_b=0", "rcell0=20k", "rcell1=63k", "rcell2=200k", "rcell3=47k", "temp=70"]


@pytest.mark.parametrize("r, message", [
    ("2M,20k,1G", "exactly four .*3 given"),
    ("2M,20k,1G,200k,47k", "exactly four .*5 given"),
    ("", "exactly four .*0 given"),
    ("2M,20k,1000,200k", "cell 2: .*no unit"),
    ("2M,,1G,200k", "cell 1"),
    ("2M;20k;1G;200k", "exactly four"),
])
def test_bad_scan_resistances_refused(r, message):
    with pytest.raises(cli.UsageError, match=message):
        command("scan", "range", "B", "r", r, "corner", "tt", "temp", "")


@pytest.mark.parametrize("words, message", [
    (("range", "C", "r", "2M,20k,1G,200k", "corner", "tt", "temp", ""), "RANGE=A .* or RANGE=B"),
    (("range", "B", "r", "2M,20k,1G,200k", "corner", "xx", "temp", ""), "tt, ss, ff"),
    (("range", "B", "r", "2M,20k,1G,200k", "corner", "tt", "temp", "90"), "0 to 70"),
])
def test_bad_scan_values_refused(words, message):
    with pytest.raises(cli.UsageError, match=message):
        command("scan", *words)


def test_giga_ohms_for_an_open_cell():
    assert cli.resistance("1G") == pytest.approx(1e9)
    assert cli.resistance("1.5GOhm") == pytest.approx(1.5e9)
    assert cli.resistance("47k") == pytest.approx(47e3)
    with pytest.raises(cli.UsageError, match="no unit"):
        cli.resistance("1000")


@pytest.mark.skipif(shutil.which("make") is None, reason="make is not installed")
@pytest.mark.parametrize("target, given, expected", [
    ("sim", ["RANGE=A", "R=47k", "CELL=2"], '--r "47k" --corner "tt" --temp "" --cell "2"'),
    ("sim", ["RANGE=A", "R=47k"], '--cell "0"'),
    ("scan", ["RANGE=B", "R=2M,20k,1G,200k", "CORNER=ss"], 'scan --range "B" --r "2M,20k,1G,200k" --corner "ss"'),
])
def test_make_passes_its_variables(target, given, expected):
    result = subprocess.run(["make", "-n", "--no-print-directory", target, *given], cwd=ROOT, capture_output=True,
                            text=True, check=True)
    assert expected in result.stdout.splitlines()[-1]


@pytest.mark.parametrize("words, message", [
    (("range", "C", "r", "47k", "corner", "tt", "temp", ""), "RANGE"),
    (("range", "A", "r", "abc", "corner", "tt", "temp", ""), "R="),
    (("range", "A", "r", "47000", "corner", "tt", "temp", ""), "no unit"),
    (("range", "A", "r", "47k", "corner", "xx", "temp", ""), "tt, ss, ff"),
    (("range", "A", "r", "47k", "corner", "nokit", "temp", ""), "CORNER"),
    (("range", "A", "r", "47k", "corner", "tt", "temp", "90"), "0 to 70"),
    (("range", "A", "r", "47k", "corner", "tt", "temp", "cold"), "TEMP"),
])
def test_bad_values_refused(words, message):
    with pytest.raises(cli.UsageError, match=message):
        command("sim", *words)


def test_main_reports_usage_error(capsys):
    assert cli.main(["sim", "--range", "C", "--r", "47k"]) == 2
    assert "RANGE=A" in capsys.readouterr().err


SIGNOFF_OUTPUT = """\
convert tt range_b=1.0 rcell=20k temp=70 vdd=1.62: code=255, ideal=1917.3, error_pct=-86.7, peak_cell_v=0.05, peak_cell_run_v=0.05, supply_ua=3.1, over=1, err=0, rref_kohm=59.9, conversion_us=455.01
convert tt range_b=1.0 rcell=1.2meg: code=32, ideal=31.998, error_pct=-3.12, peak_cell_v=0.0561, peak_cell_run_v=0.0561, supply_ua=2.9, over=0, err=0, rref_kohm=59.991, conversion_us=245.01
row code_error_b, met on the schematic: -3.12 % of reading beyond 1 LSB (at most 3) at tt range_b=1.0 rcell=1.2meg
row peak_cell_a, met on the schematic: 0.0561 V (at most 0.12) at tt range_b=1.0 rcell=1.2meg
Not a sign-off. Schematic of daesense_reference; runs in build/sim/spec
"""


def test_sim_prints_its_own_figures_and_no_verdict():
    figures = cli.bench_figures(SIGNOFF_OUTPUT, "convert", ["range_b=1", "rcell=1.2meg"])
    assert figures["code"] == 32 and figures["conversion_us"] == 245.01
    lines = cli.describe(figures, ["daesense_ota", "daesense_mirror"])
    text = "\n".join(lines)
    assert "code                  32" in text
    assert "31.998" not in text and "32.00" in text
    assert "-3.12 % of reading" in text
    assert "56.1 mV" in text and "2.90 uA" in text and "245 us" in text
    assert "OVER                  0" in text and "ERR                   0" in text
    assert "extracted ota, mirror, the rest schematic" in text
    assert "row" not in text and "met" not in text


def test_sim_line_of_other_values_is_not_taken():
    figures = cli.bench_figures(SIGNOFF_OUTPUT, "convert", ["range_b=1", "rcell=20k", "temp=70", "vdd=1.62"])
    assert figures["code"] == 255
    with pytest.raises(cli.UsageError, match="no figures"):
        cli.bench_figures(SIGNOFF_OUTPUT, "convert", ["range_b=0", "rcell=47k"])


def test_sim_missing_figure_fails():
    figures = cli.bench_figures(SIGNOFF_OUTPUT, "convert", ["range_b=1", "rcell=1.2meg"])
    del figures["supply_ua"]
    with pytest.raises(cli.UsageError, match="supply_ua"):
        cli.describe(figures, [])


def test_schematic_netlist_named():
    figures = cli.bench_figures(SIGNOFF_OUTPUT, "convert", ["range_b=1", "rcell=1.2meg"])
    assert cli.describe(figures, [])[-1].endswith("schematic")


def test_sim_of_another_cell_takes_its_own_line():
    output = SIGNOFF_OUTPUT + (
        "convert tt range_b=1.0 rcell=1.2meg cell=2.0: code=31, ideal=31.998, error_pct=0.01, peak_cell_v=0.0571, "
        "peak_cell_run_v=0.0571, supply_ua=2.9, over=0, err=0, rref_kohm=59.991, conversion_us=244.01\n")
    assert cli.bench_figures(output, "convert", ["range_b=1", "rcell=1.2meg", "cell=2"])["code"] == 31
    assert cli.bench_figures(output, "convert", ["range_b=1", "rcell=1.2meg"])["code"] == 32
    lines = cli.describe(cli.bench_figures(output, "convert", ["range_b=1", "rcell=1.2meg", "cell=2"]), [], 2)
    assert lines[0] == "cell                  2"


def fake_signoff(monkeypatch, output):
    ran = []

    def run(command, **_):
        ran.append(command)
        return subprocess.CompletedProcess(command, 0, stdout=output, stderr="")

    monkeypatch.setattr(cli.shutil, "which", lambda name: "/usr/local/bin/signoff")
    monkeypatch.setattr(cli.subprocess, "run", run)
    monkeypatch.setattr(cli, "drawn_blocks", lambda: ["daesense_ota"])
    return ran


def test_main_sim_of_cell_2(monkeypatch, capsys):
    output = SIGNOFF_OUTPUT.replace("rcell=1.2meg:", "rcell=1.2meg cell=2.0:", 1)
    ran = fake_signoff(monkeypatch, output)
    assert cli.main(["sim", "--range", "B", "--r", "1.2M", "--cell", "2"]) == 0
    assert at_values(ran[0]) == ["range_b=1", "rcell=1.2meg", "cell=2"]
    out = capsys.readouterr().out
    assert "cell                  2" in out and "code                  32" in out
    assert "row " not in out


SCAN_OUTPUT = """\
scan tt range_b=1.0 rcell0=2meg rcell1=20k rcell2=1000meg rcell3=200k: code0=19, code1=255, code2=0, code3=193, ideal0=19.197, ideal1=1919.7, ideal2=0.038394, ideal3=191.97, over0=0, over1=1, over2=0, over3=0, err0=0, err1=0, err2=0, err3=0, error_pct=0.015627, flag_misses=0, peak_selected_v=0.0561, peak_unselected_v=0.0023, rref_kohm=59.99, scan_us=1062.4
scan tt range_b=1.0 rcell0=200k rcell1=630k rcell2=2meg rcell3=1000meg: code0=192, code1=61, code2=19, code3=0, ideal0=191.97, ideal1=60.94, ideal2=19.197, ideal3=0.038394, over0=0, over1=0, over2=0, over3=0, err0=0, err1=0, err2=0, err3=0, error_pct=-0.5, flag_misses=0, peak_selected_v=0.0561, peak_unselected_v=0.001, rref_kohm=59.99, scan_us=900
row scan_flags, met on the schematic: 0 (at most 0) at tt range_b=1.0 rcell0=200k rcell1=630k rcell2=2meg rcell3=1000meg
Not a sign-off. Configured netlists; runs in build/scan/spec
"""


def test_scan_table():
    values = ["range_b=1", "rcell0=2meg", "rcell1=20k", "rcell2=1000meg", "rcell3=200k"]
    figures = cli.bench_figures(SCAN_OUTPUT, "scan", values)
    lines = cli.describe_scan(figures, [2e6, 20e3, 1e9, 200e3], 1, [])
    assert lines[1].split() == ["0", "2", "MOhm", "19", "19.20", "-4.18", "%", "0", "0"]
    assert lines[2].split() == ["1", "20", "kOhm", "255", "1919.70", "out", "of", "range", "1", "0"]
    assert lines[3].split() == ["2", "1000", "MOhm", "0", "0.04", "out", "of", "range", "0", "0"]
    assert lines[4].split() == ["3", "200", "kOhm", "193", "191.97", "0.02", "%", "0", "0"]
    text = "\n".join(lines)
    assert "0.02 % of reading beyond 1 LSB" in text
    assert "56.1 mV" in text and "2.3 mV" in text and "1062 us" in text
    assert "row" not in text and "met" not in text


def test_scan_missing_figure_fails():
    figures = cli.bench_figures(SCAN_OUTPUT, "scan", ["range_b=1", "rcell0=2meg", "rcell1=20k", "rcell2=1000meg",
                                                      "rcell3=200k"])
    del figures["ideal2"], figures["scan_us"]
    with pytest.raises(cli.UsageError, match="ideal2, scan_us"):
        cli.describe_scan(figures, [2e6, 20e3, 1e9, 200e3], 1, [])


def test_main_scan(monkeypatch, capsys):
    ran = fake_signoff(monkeypatch, SCAN_OUTPUT)
    assert cli.main(["scan", "--range", "B", "--r", "2M,20k,1G,200k"]) == 0
    assert ran[0][3] == "scan"
    out = capsys.readouterr().out
    assert "several minutes" in out.splitlines()[1]
    assert "1000 MOhm" in out and "extracted ota" in out and "row " not in out


def test_main_scan_without_its_line_fails(monkeypatch, capsys):
    fake_signoff(monkeypatch, SCAN_OUTPUT)
    assert cli.main(["scan", "--range", "B", "--r", "2M,20k,1G,300k"]) == 1
    assert "scan printed no figures" in capsys.readouterr().err


def mismatch_case():
    return (CASES / "signoff_range_a.txt").read_text(), (CASES / "values_range_a.csv").read_text()


def test_mismatch_summary():
    output, values = mismatch_case()
    lines = cli.mismatch_summary(output, values, 0)
    assert lines[0] == "gain_ratio error_pct, range A, tt, 30 fixed-seed samples"
    text = "\n".join(lines)
    assert "sigma                 0.858 %" in text
    assert "3 sigma               2.575 %" in text
    assert "mean                  0.049 %" in text
    assert "-2.526 % to 2.624 %" in text and "-1.392 % to 1.926 %" in text
    assert "row" not in text and "met" not in text


def test_mismatch_summary_of_another_range_fails():
    output, values = mismatch_case()
    with pytest.raises(cli.UsageError, match="range_b=1"):
        cli.mismatch_summary(output.replace("range_b=0.0 mismatch", "range_b=1.0 mismatch"), values, 1)


def test_mismatch_summary_needs_the_figure_line():
    output, values = mismatch_case()
    with pytest.raises(cli.UsageError, match="no error_pct"):
        cli.mismatch_summary(output.replace("error_pct=-1.3922", "error_pct=nan"), values, 0)


def test_mismatch_summary_checks_the_band_against_sigma():
    output, values = mismatch_case()
    with pytest.raises(cli.UsageError, match="sigma"):
        cli.mismatch_summary(output.replace("(sigma 0.858), error_low", "(sigma 0.958), error_low"), values, 0)


def test_main_mismatch_prints_no_verdict(monkeypatch, capsys, tmp_path):
    output, values = mismatch_case()
    folder = tmp_path / "build" / "mismatch" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(values)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    ran = fake_signoff(monkeypatch, output)
    assert cli.main(["mismatch", "--range", "A"]) == 0
    assert ran[0][ran[0].index("--out") + 1] == "build/mismatch"
    out = capsys.readouterr().out
    assert "3 sigma               2.575 %" in out
    assert "row gain_ratio" not in out and "met" not in out and "Not a sign-off" not in out


def test_main_mismatch_without_values_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    fake_signoff(monkeypatch, mismatch_case()[0])
    assert cli.main(["mismatch", "--range", "A"]) == 1
    assert "values.csv" in capsys.readouterr().err
