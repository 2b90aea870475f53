import os

import pytest

from alktrim import runtime


def make_run(folder, start, seconds, command="run.log.cmd", last="run.log"):
    folder.mkdir(parents=True)
    for name, when in ((command, start), ("run.sp", start), (last, start + seconds)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_minutes_add_up_per_bench(tmp_path):
    make_run(tmp_path / "kdac" / "tt", 1000, 60)
    make_run(tmp_path / "kdac" / "tt_sample_1", 5000, 120)
    make_run(tmp_path / "trim" / "tt", 2000, 300, "command.log.cmd", "command.log")
    table = runtime.bench_minutes(tmp_path)
    assert table["kdac"] == (2, pytest.approx(3.0), pytest.approx(2.0))
    assert table["trim"] == (1, pytest.approx(5.0), pytest.approx(5.0))


@pytest.mark.parametrize("order", [(60, 180), (180, 60)])
def test_longest_run_in_either_order(tmp_path, order):
    make_run(tmp_path / "kdac" / "tt", 1000, order[0])
    make_run(tmp_path / "kdac" / "tt_sample_1", 5000, order[1])
    assert runtime.bench_minutes(tmp_path)["kdac"][2] == pytest.approx(3.0)


def test_budgets_come_from_the_configuration(tmp_path):
    config = tmp_path / "case.toml"
    config.write_text('[[bench]]\nname = "kdac"\ndeck = "x.sp"\nminutes = 2\n\n[[bench]]\nname = "rx"\ndeck = "y.sp"\n')
    assert runtime.budgets(config) == {"kdac": 2, "rx": runtime.DEFAULT_MINUTES}


def test_every_bench_of_the_project_has_a_budget():
    budgets = runtime.budgets()
    assert all(budgets[name] < runtime.DEFAULT_MINUTES for name in ("kdac", "bandpass", "trim", "idd", "codestep", "thd", "model"))


def test_post_log_counts_to_the_end_of_the_run(tmp_path):
    make_run(tmp_path / "thd" / "tt", 1000, 30)
    post = tmp_path / "thd" / "tt" / "post.log"
    post.write_text("x")
    os.utime(post, (1090, 1090))
    assert runtime.bench_minutes(tmp_path)["thd"][1] == pytest.approx(1.5)


def test_a_run_without_its_command_file_fails(tmp_path):
    make_run(tmp_path / "idd" / "tt", 1000, 30)
    (tmp_path / "idd" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(runtime.RunFolderError):
        runtime.bench_minutes(tmp_path)


@pytest.mark.parametrize("make", [lambda path: None, lambda path: (path / "kdac").mkdir(parents=True)])
def test_a_missing_or_empty_run_fails(tmp_path, make):
    make(tmp_path / "spec")
    with pytest.raises(runtime.RunFolderError):
        runtime.bench_minutes(tmp_path / "spec")
    assert runtime.main([str(tmp_path / "spec")]) == 1
