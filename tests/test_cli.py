"""make sim and make mismatch refuse bad values before anything runs."""

import pytest

from daesense import cli


def command(*words):
    parser_words = list(words)
    arguments = cli.argparse.Namespace(command=parser_words[0], **dict(zip(parser_words[1::2], parser_words[2::2])))
    return cli.signoff_command(arguments)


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
