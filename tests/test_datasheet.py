import math
import pathlib
import shutil

import numpy as np
import pytest

from alktrim import datasheet

CASE = pathlib.Path(__file__).parent / "cases" / "datasheet_run"
CORNERS = ["tt", "slow_cold", "fast_hot"]


def write_response(path, f0, q=2.0):
    """An AC raw file as the bandpass bench writes it, holding an ideal band-pass with unity gain at f0."""
    frequency = np.logspace(np.log10(2e5), 7, 400)
    s = 1j * frequency / f0
    vout = (s / q) / (s * s + s / q + 1)
    columns = [frequency + 0j, vout, np.ones_like(vout), np.zeros_like(vout)]
    names = ["frequency", "v(vout)", "v(sig)", "v(mid)"]
    lines = ["Title: case", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    body = np.column_stack([part for column in columns for part in (column.real, column.imag)]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + body)


@pytest.fixture
def run_folder(tmp_path):
    shutil.copytree(CASE, tmp_path / "alktrimbandpass")
    folder = tmp_path / "alktrimbandpass" / "spec"
    for code in range(1, 16):
        write_response(folder / "trim" / "tt_temp_-40_vdd_3.0" / f"response{code}.raw", 0.97e6 * math.sqrt(code))
    return folder


@pytest.fixture
def written(run_folder, tmp_path):
    out = tmp_path / "doc"
    assert datasheet.main([str(run_folder), "--run", "the case run", "--out", str(out)]) == 0
    return (out / "datasheet.rst").read_text(), out


def section(text, title):
    """The text under one heading, up to the next."""
    lines = text.splitlines()
    start = lines.index(title) + 2
    end = next((index - 1 for index in range(start + 1, len(lines))
                if set(lines[index]) == {"-"} and len(lines[index]) == len(lines[index - 1])), len(lines))
    return "\n".join(lines[start:end])


def cells(text, first):
    """The cells of the table line whose first cell is first."""
    for line in text.splitlines():
        if line.startswith("| ") and [cell.strip() for cell in line.strip("|").split("|")][0] == first:
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no table line starts with {first}")


# POINT FOLDERS AND VALUES

@pytest.mark.parametrize("name,expected", [
    ("tt", ("tt", {}, 0, "tt")),
    ("slow_cold_sample_12", ("slow_cold", {}, 12, "slow_cold sample 12")),
    ("fast_hot_temp_-40_vdd_3.6_sample_3", ("fast_hot", {"temp": -40.0, "vdd": 3.6}, 3, "fast_hot temp=-40 vdd=3.6 sample 3")),
    ("slow_cold_vin_dc_-0.05", ("slow_cold", {"vin_dc": -0.05}, 0, "slow_cold vin_dc=-0.05")),
    ("tt_cload_2p", ("tt", {"cload": "2p"}, 0, "tt cload=2p")),
])
def test_point_folders_are_parsed(name, expected):
    assert datasheet.parse_point(name, CORNERS) == expected


@pytest.mark.parametrize("name", ["ss_hot", "tt_temp", "tt_3.0", "slow_cold_sample_x", "fast_hot_sample_1.5"])
def test_unknown_point_folders_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_point(name, CORNERS)


def test_values_are_read():
    values = datasheet.read_values(CASE / "spec" / "values.csv")
    assert values[0] == ("supply_current", "tt", 1.39)
    assert len(values) == 8


@pytest.mark.parametrize("text", ["row,where,value\nthd,tt,-60\n", "row,where,value,unit,netlist\nthd,tt,low,dBc,schematic\n",
                                  "row,where,value,unit,netlist\nthd,tt,nan,dBc,schematic\n",
                                  "row,where,value,unit,netlist\nthd,tt,-60,dBc\n", ""])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


# FIGURES

@pytest.mark.parametrize("entries", [[("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]])
def test_worst_under_a_max_is_the_highest(entries):
    assert datasheet.worst({"name": "row", "max": 4}, entries) == ("b", 3.0)


@pytest.mark.parametrize("entries", [[("a", 40.0), ("b", 35.0)], [("b", 35.0), ("a", 40.0)]])
def test_worst_over_a_min_is_the_lowest(entries):
    assert datasheet.worst({"name": "row", "min": 34}, entries) == ("b", 35.0)


@pytest.mark.parametrize("entries", [[("a", 0.4), ("b", 0.5)], [("b", 0.5), ("a", 0.4)]])
def test_worst_without_a_limit_is_the_highest(entries):
    assert datasheet.worst({"name": "row", "stretch": True}, entries) == ("b", 0.5)


def test_worst_of_nothing_is_none():
    assert datasheet.worst({"name": "row", "max": 4}, []) is None


def test_spread_has_a_known_answer():
    mean, sigma, lowest, highest = datasheet.spread([10.0, 30.0, -20.0])
    assert (mean, lowest, highest) == pytest.approx((20 / 3, -20.0, 30.0))
    assert sigma == pytest.approx(25.166, rel=1e-4)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_spread_needs_two_finite_values(values):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread(values)


def test_pin_order_comes_from_the_netlist():
    assert datasheet.pin_order() == ["VDD", "VSS", "IREF", "VIN", "VCM", "VOUT", "K0", "K1", "K2", "K3", "T0", "T1", "T2", "T3",
                                     "T4"]


# WHOLE DATASHEET

def test_results_take_the_worst_and_the_reported_status(written):
    text, _ = written
    assert cells(text, "supply_current")[4:8] == ["1.39 mA", "tt", "extracted dac_parray", "met"]
    assert cells(text, "thd")[4:6] == ["-62.5 dBc", "slow_cold"]
    assert cells(text, "ripple_rejection")[4:8] == ["33.5 dB", "fast_hot", datasheet.NOT_RUN, "missed"]
    assert cells(text, "model_f0")[4:8] == [datasheet.NOT_RUN, "", "model", datasheet.NOT_RUN]
    assert cells(text, "vcm_stability")[6] == "schematic"
    assert cells(text, "code_change_settle")[1] == "stretch"
    assert cells(text, "code_change_settle")[3:6] == ["none", "0.537 us", "slow_cold"]
    assert cells(text, "code_change_settle")[7] == "printed only"


def test_supply_current_per_code(written):
    text = section(written[0], "Supply current")
    assert cells(text, "0")[1] == "2.042"
    assert cells(text, "7")[1] == "1.390"
    assert cells(text, "15")[1] == "2.100"
    assert cells(text, "code 15 less the highest other (uA)")[1] == "58.5"


# STATUS FROM SIGNOFF'S REPORT

def test_status_follows_the_report_not_the_value(run_folder, tmp_path):
    report = run_folder.parent / "report.json"
    report.write_text(report.read_text().replace('"name": "supply_current", "status": "pass"',
                                                 '"name": "supply_current", "status": "fail"'))
    datasheet.main([str(run_folder), "--out", str(tmp_path / "doc")])
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert cells(text, "supply_current")[7] == "missed"
    assert cells(text, "thd")[7] == "met"


def test_row_missing_from_the_report_has_no_status(run_folder):
    report = run_folder.parent / "report.json"
    report.write_text(report.read_text().replace('"name": "thd"', '"name": "thd_other"'))
    assert "thd" not in datasheet.Run(run_folder).statuses


@pytest.mark.parametrize("text", ["not json", '{"checks": {}}', '{"checks": {"spec": {"items": [{"name": "thd"}]}}}'])
def test_garbled_report_fails(run_folder, tmp_path, text):
    (run_folder.parent / "report.json").write_text(text)
    with pytest.raises(SystemExit):
        datasheet.main([str(run_folder), "--out", str(tmp_path / "doc")])


def test_status_from_the_table_of_a_sim_run(run_folder):
    (run_folder.parent / "report.json").unlink()
    rows = {row["name"]: row for row in datasheet.spec_rows()}
    about = rows["supply_current"]["about"].replace("|", "\\|")
    (run_folder / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                         "|---|---|---|---|---|---|---|---|\n"
                                         f"| {about} | at most 2 | 2.5 | mA | tt | 2.5 | 2.5 | missed on the schematic |\n")
    assert datasheet.Run(run_folder).statuses == {"supply_current": "missed on the schematic"}


def test_table_row_of_no_known_row_fails(run_folder):
    (run_folder.parent / "report.json").unlink()
    (run_folder / "table.md").write_text("| Row | Status |\n|---|---|\n| something else | met |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.Run(run_folder)


def test_run_without_report_or_table_has_no_status(run_folder):
    (run_folder.parent / "report.json").unlink()
    assert datasheet.Run(run_folder).statuses == {}


# LOG FIGURES

def test_log_figures_are_read():
    assert datasheet.log_figures("noise\nidd_ma = 1.39\n  q_k4 = 2.0e0 \nnot = a figure here\n") == {"idd_ma": 1.39, "q_k4": 2.0}


@pytest.mark.parametrize("text", ["idd_ma = low\n", "idd_ma = nan\n", "idd_ma = 1.3\nidd_ma = 1.4\n"])
def test_garbled_log_figures_fail(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figures(text)


# INPUT RANGE

@pytest.mark.parametrize("code,expected", [(1, 200.0), (7, 550 / math.sqrt(8)), (8, 550 / 3), (15, 137.5)])
def test_input_range_by_code(code, expected):
    assert datasheet.input_range_mv(code) == pytest.approx(expected)


def test_offsets_with_mismatch(written):
    text = section(written[0], "Output DC offset")
    mismatch = text[text.index("With mismatch, 2 samples at slow_cold"):]
    assert cells(mismatch, "1")[1:6] == ["20.0", "14.1", "10.0 to 30.0", "60.0", "15.0"]
    assert cells(mismatch, "8")[1:4] == ["0.0", "5.7", "-4.0 to 4.0"]
    assert "| 2 " not in mismatch
    assert cells(text, "3")[1:4] == ["3.0", datasheet.NOT_RUN, datasheet.NOT_RUN]


def test_trim_codes_and_trimmed_f0(written):
    text = section(written[0], "Trim")
    assert cells(text, "slow_cold")[1:5] == ["mismatch samples", "1", "5", "4.81"]
    assert cells(text, "tt")[1:5] == ["no mismatch", "1", "15", "14.98"]
    assert cells(text, "2")[1:4] == ["8", "+24.3", "yes"]
    assert cells(text, "5")[1:4] == ["15", "-0.1", "no"]
    f0 = section(written[0], "Centre frequency by code")
    assert cells(f0, "1")[1:4] == ["0.970", "200", "0.951"]
    assert cells(f0, "15")[1:4] == ["3.757", "138", "3.682"]
    assert cells(f0, "1")[6:8] == ["0.941 to 0.980", "3.00 % (slow_cold temp=105 vdd=3.0 sample 1)"]
    assert cells(f0, "7")[7] == "2.00 % (slow_cold temp=105 vdd=3.0 sample 1)"
    assert cells(f0, "15")[6:8] == [datasheet.NOT_RUN, datasheet.NOT_RUN]


def test_missing_benches_read_not_in_this_run(written):
    text, out = written
    assert cells(text, "code 3 to 4, peak of VOUT against its final value (mV)")[1:] == [datasheet.NOT_RUN] * 3
    assert "The noise bench is not in this run." in text
    assert (out / datasheet.RESPONSE_PNG).is_file()
    assert not (out / datasheet.CODESTEP_PNG).exists()
    assert "the case run" in text


def test_plot_of_an_earlier_run_is_removed(run_folder, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    (out / datasheet.CODESTEP_PNG).write_bytes(b"earlier")
    datasheet.main([str(run_folder), "--out", str(out)])
    assert not (out / datasheet.CODESTEP_PNG).exists()


def test_missing_response_fails(run_folder, tmp_path):
    (run_folder / "trim" / "tt_temp_-40_vdd_3.0" / "response4.raw").unlink()
    with pytest.raises(SystemExit):
        datasheet.main([str(run_folder), "--out", str(tmp_path / "doc")])


def test_garbled_log_fails(run_folder, tmp_path):
    with open(run_folder / "idd" / "tt" / "run.log", "a") as log:
        log.write("idd_k3_ma = 1.2\n")
    with pytest.raises(SystemExit):
        datasheet.main([str(run_folder), "--out", str(tmp_path / "doc")])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main([str(tmp_path / "absent"), "--out", str(tmp_path / "doc")])


# SOURCES FROM THE RUN

@pytest.mark.parametrize("text,expected", [
    ("* The cells of bench idd\n* alktrim_dac_parray, extracted by Magic\n.subckt alktrim_dac_parray A\n.ends\n"
     "* alktrim_dac_narray, extracted by Magic\n.subckt alktrim_dac_narray A\n.ends\n* alktrim_bias\n",
     "extracted alktrim_dac_narray, alktrim_dac_parray"),
    ("* The cells of bench idd\n* alktrim_bias\n.subckt alktrim_bias A\n.ends\n", "schematic"),
])
def test_source_names_the_extracted_cells(run_folder, text, expected):
    (run_folder / "idd" / "tt" / "cells.spice").write_text(text)
    assert datasheet.Run(run_folder).source("idd") == expected


def test_source_of_a_bench_without_cells_is_not_in_this_run(run_folder):
    (run_folder / "idd" / "tt" / "cells.spice").unlink()
    assert datasheet.Run(run_folder).source("idd") == datasheet.NOT_RUN
    assert datasheet.Run(run_folder).source("noise") == datasheet.NOT_RUN


def test_captions_take_the_source_from_the_run(written):
    text, _ = written
    assert "extracted arrays" not in text
    assert "(extracted dac_parray)" in section(text, "Supply current")
    assert "dac_parray ran from their extracted layouts" in text


# TRIMMED RESPONSES

@pytest.mark.parametrize("order", [["slow_cold_temp_105_vdd_3.0", "slow_cold_temp_-40_vdd_3.0"],
                                   ["slow_cold_temp_-40_vdd_3.0", "slow_cold_temp_105_vdd_3.0"]])
def test_trimmed_point_at_the_corners_own_conditions(run_folder, order):
    for name in order:
        (run_folder / "trim" / name).mkdir()
    assert datasheet.trimmed_point(datasheet.Run(run_folder), "slow_cold").name == "slow_cold_temp_-40_vdd_3.0"


def test_trimmed_point_without_own_conditions_is_the_first_without_mismatch(run_folder):
    (run_folder / "trim" / "tt_temp_105_vdd_3.6").mkdir()
    run = datasheet.Run(run_folder)
    assert datasheet.trimmed_point(run, "tt").name == "tt_temp_-40_vdd_3.0"
    assert datasheet.trimmed_point(run, "slow_cold") is None
    assert datasheet.trimmed_point(run, "fast_hot") is None


# NOISE

def write_noise(folder, extra=""):
    folder.mkdir(parents=True)
    names = list(datasheet.NOISE_FIGURES)
    (folder / "post.log").write_text("".join(f"{name} = {index + 1.25}\n" for index, name in enumerate(names)) + extra)


def test_noise_table_has_plain_names(run_folder, tmp_path):
    write_noise(run_folder / "noise" / "tt")
    datasheet.main([str(run_folder), "--out", str(tmp_path / "doc")])
    text = section((tmp_path / "doc" / "datasheet.rst").read_text(), "Noise")
    assert "output noise density at f0 (nV/rtHz)" in text
    assert cells(text, "output noise from 0.1 MHz to 20 MHz (uVrms)")[1] == "4.2"
    assert cells(text, "f0 of the filter in the noise bench (MHz)")[1] == "1.250"
    assert not any(name in text for name in datasheet.NOISE_FIGURES)


def test_an_unnamed_noise_figure_fails(run_folder, tmp_path):
    write_noise(run_folder / "noise" / "tt", "noise_new_figure = 3\n")
    with pytest.raises(SystemExit, match="noise_new_figure"):
        datasheet.main([str(run_folder), "--out", str(tmp_path / "doc")])


# INTERFACE

def test_every_interface_case_has_a_name():
    from alktrim import interface
    assert list(datasheet.CASE_TEXT) == list(interface.CASES)


def test_interface_figures_per_corner(written):
    text = section(written[0], "Interface")
    assert cells(text, "IREF 9 uA")[1:5] == ["f0 (MHz)", "1.930", datasheet.NOT_RUN, datasheet.NOT_RUN]
    assert cells(text, "trim code at 10 uA")[2] == "15"
    assert cells(text, "VOUT - VCM (mV)")[1:3] == ["-450", datasheet.NOT_RUN]
    assert cells(text, "lower 3 dB frequency (kHz)")[1] == "8.5"


def test_pins_carry_the_interface_figures(written):
    text = section(written[0], "Pins")
    iref = [line for line in text.splitlines() if line.startswith("| IREF")]
    assert [cell.strip() for cell in iref[0].strip("|").split("|")][2:6] == ["9 uA", "10 uA", "11 uA",
                                                                             "f0 at code 4 moves 1.50 % at most, see Interface"]
    assert [cell.strip() for cell in iref[1].strip("|").split("|")][2:5] == ["0.727 V", "0.727 V", "0.727 V"]
    assert "more than 5 pF" in section(written[0], "Not simulated")


def test_pins_without_the_interface_bench(run_folder, tmp_path):
    shutil.rmtree(run_folder / "interface")
    datasheet.main([str(run_folder), "--out", str(tmp_path / "doc")])
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert "tolerance not simulated" in section(text, "Pins")
    assert "The interface bench is not in this run." in text
    assert "more than 2 pF" in section(text, "Not simulated")


def test_every_plot_names_the_run(run_folder, tmp_path, monkeypatch):
    import matplotlib.figure
    titles = []
    save = matplotlib.figure.Figure.savefig

    def savefig(figure, *args, **kwargs):
        titles.append(figure._suptitle.get_text() if figure._suptitle else "")
        return save(figure, *args, **kwargs)

    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", savefig)
    datasheet.main([str(run_folder), "--run", "the case run", "--out", str(tmp_path / "doc")])
    assert titles == ["the case run"]


def test_trim_aim_table_follows_the_search(monkeypatch):
    monkeypatch.setattr(datasheet.search, "AIM", ((29.84, -0.08), (5.24, -0.11)))
    text = datasheet.aim_text()
    assert cells(text, "5.24") == ["5.24", "-0.11"]
    assert text.index("5.24") < text.index("29.84")
    monkeypatch.setattr(datasheet.search, "AIM", ())
    assert "zero" in datasheet.aim_text()
