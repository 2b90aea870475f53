import pathlib
import sys

import pytest

from alktrim import judge

CASES = pathlib.Path(__file__).parent / "cases"
LIMITS = CASES / "judge.limits.toml"


def test_figures_are_read_and_other_lines_skipped():
    text = "trim reading: code 16, phase -3.5 deg\nerror_pct = 2.5\n  rejection_db =  -40.25 \nsupply7 = -1e-3 from= 1e-05\n"
    assert judge.figures(text) == {"error_pct": 2.5, "rejection_db": -40.25}


@pytest.mark.parametrize("text", ["error_pct = nan\n", "error_pct = 2.5x\n", "error_pct = 1\nerror_pct = 2\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(judge.JudgeError):
        judge.figures(text)


def test_rows_of_one_bench_only():
    assert [row["name"] for row in judge.rows("trim", LIMITS)] == ["upper", "lower", "tight"]


@pytest.mark.parametrize("error,rejection,expected,every", [
    (3.9, 34.1, ["met", "met", "missed"], True),
    (4.1, 34.1, ["missed", "met", "missed"], False),
    (0.5, 33.9, ["met", "missed", "met"], False),
])
def test_each_row_is_judged_against_its_own_side(error, rejection, expected, every):
    lines, met = judge.judge("trim", {"error_pct": error, "rejection_db": rejection}, "tt", LIMITS)
    assert [line.split(", ")[1].split(":")[0].split(" ")[0] for line in lines] == expected
    assert met is every


def test_stretch_row_is_marked():
    lines, _ = judge.judge("trim", {"error_pct": 2.0, "rejection_db": 40.0}, "tt", LIMITS)
    assert lines[2].startswith("row tight, missed (stretch): 2 % (at most 1) at tt")


def test_missing_figure_fails():
    with pytest.raises(judge.JudgeError):
        judge.judge("trim", {"error_pct": 2.0}, "tt", LIMITS)


def test_bench_without_rows_fails():
    with pytest.raises(judge.JudgeError):
        judge.judge("thd", {"thd_dbc": -60.0}, "tt", LIMITS)


def test_locked_rows_of_the_trim_are_found():
    names = {row["name"]: row for row in judge.rows("trim")}
    assert names["f0_trimmed"]["max"] == 4 and names["f0_all_codes"]["max"] == 4


def test_failing_command_fails():
    with pytest.raises(SystemExit):
        judge.main(["trim", "tt", "--", sys.executable, "-c", "print('f0_error_pct = 1'); raise SystemExit(3)"])


def test_command_output_is_judged(capsys):
    code = "print('f0_error_pct = 1.5'); print('f0_all_error_pct = 4.5')"
    assert judge.main(["trim", "tt", "--", sys.executable, "-c", code]) == 1
    out = capsys.readouterr().out
    assert "row f0_trimmed, met: 1.5 % (at most 4) at tt" in out
    assert "row f0_all_codes, missed: 4.5 % (at most 4) at tt" in out
