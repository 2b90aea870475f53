import multiprocessing

import pytest

from alktrim import search, spice, store, trim

TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}


def fixed_trim():
    return search.Trim(14, 14.31, [(16, -6.2), (8, 22.1), (12, 7.4), (14, 1.1), (15, -2.6)])


def test_second_run_of_a_die_reads_the_store(tmp_path):
    calls = []
    measure = lambda: calls.append(1) or fixed_trim()
    first = store.trim_once(tmp_path, "die", measure, "run_a")
    second = store.trim_once(tmp_path, "die", measure, "run_b")
    assert len(calls) == 1
    assert second == first == fixed_trim()
    assert store.measured_in(tmp_path, "die") == "run_a"


def test_record_names_the_run_beside_the_store(tmp_path):
    store.trim_once(tmp_path / "trims", "die", fixed_trim, tmp_path / "trim" / "tt_temp_-40")
    assert store.measured_in(tmp_path / "trims", "die") == "trim/tt_temp_-40"


def test_other_die_is_measured_again(tmp_path):
    calls = []
    store.trim_once(tmp_path, "die_a", lambda: calls.append(1) or fixed_trim(), "a")
    other = store.trim_once(tmp_path, "die_b", lambda: calls.append(1) or search.Trim(3, 3.2, [(16, -40.0), (8, -20.0)]), "b")
    assert len(calls) == 2
    assert other.code == 3


def test_failed_measurement_stores_nothing(tmp_path):
    def failing():
        raise spice.SimulationError("no convergence")
    with pytest.raises(spice.SimulationError):
        store.trim_once(tmp_path, "die", failing, "a")
    assert store.trim_once(tmp_path, "die", fixed_trim, "b") == fixed_trim()


@pytest.mark.parametrize("text", ["{\"code\": 14, \"crossing\"", "{\"code\": 14, \"measured_in\": \"a\"}",
                                  "{\"code\": \"x\", \"crossing\": 1, \"readings\": [], \"out_of_range\": \"\"}"])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "die.json").write_text(text)
    with pytest.raises(store.StoreError):
        store.trim_once(tmp_path, "die", fixed_trim, "a")


def test_key_separates_the_texts():
    assert store.die_key("ab", "c") != store.die_key("a", "bc")
    assert store.die_key("ab", "c") == store.die_key("ab", "c")


def _count_measure(folder, tally):
    def measure():
        with open(tally, "a") as out:
            out.write("x")
        return fixed_trim()
    return store.trim_once(folder, "die", measure, tally).code


def test_runs_of_one_die_started_together_measure_once(tmp_path):
    tally = tmp_path / "tally"
    with multiprocessing.get_context("fork").Pool(4) as pool:
        codes = pool.starmap(_count_measure, [(tmp_path / "store", tally)] * 8)
    assert codes == [14] * 8
    assert tally.read_text() == "x"


def test_supply_and_temperature_points_of_one_die_share_the_key(tmp_path):
    cold = spice.Setup(entry=dict(TT, vdd=3.0, temp=-40), folder=tmp_path / "cold")
    hot = spice.Setup(entry=dict(TT, vdd=3.6, temp=105), folder=tmp_path / "hot")
    assert trim.die_key(cold) == trim.die_key(hot)


def test_other_process_or_passives_change_the_key(tmp_path):
    typical = spice.Setup(entry=TT, folder=tmp_path / "tt")
    slow = spice.Setup(entry=dict(TT, process="ss"), folder=tmp_path / "ss")
    high_res = spice.Setup(entry=dict(TT, res="wcs"), folder=tmp_path / "wcs")
    assert len({trim.die_key(typical), trim.die_key(slow), trim.die_key(high_res)}) == 3


def test_die_text_reads_the_netlist_in(tmp_path):
    text = spice.Setup(entry=TT, folder=tmp_path).die_text(3.3, 27)
    assert ".include" not in text
    assert ".subckt trim_bank" in text.lower()
    assert ".param vdd=3.3" in text and ".temp 27" in text


def test_other_mismatch_seed_changes_the_key(tmp_path):
    first = spice.Setup(entry=TT, folder=tmp_path / "first")
    second = spice.Setup(entry=TT, folder=tmp_path / "second")
    second.models = second.models.replace("seed=1", "seed=2")
    assert "seed=2" in second.models
    assert trim.die_key(first) != trim.die_key(second)
