import os
import pathlib
import subprocess
import sys

import pytest

from alktrim import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]


def run(command, **environment):
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **environment), capture_output=True, text=True,
                          timeout=300)
    return done.returncode, done.stdout, done.stderr


def plain_failure(code, stderr):
    """A non-zero exit with plain lines on stderr, and no traceback."""
    assert code != 0
    assert "Traceback" not in stderr, stderr
    assert stderr.strip(), "the failure printed nothing"


# CORNERS

@pytest.mark.parametrize("module", ["alktrim.trim", "alktrim.interface", "alktrim.psrr", "alktrim.modelbench"])
def test_an_unknown_corner_lists_the_corners(module):
    code, _, stderr = run([sys.executable, "-m", module, "--corner", "nokit"])
    plain_failure(code, stderr)
    lines = stderr.strip().splitlines()
    assert len(lines) == 1, stderr
    assert "nokit" in lines[0] and all(corner in lines[0] for corner in CORNERS), stderr


def test_make_trim_passes_its_corner_on():
    code, stdout, stderr = run(["make", "-s", "trim", "CORNER=nokit"])
    assert code != 0
    assert "nokit" in stdout + stderr


# KIT AND NGSPICE

@pytest.mark.parametrize("module", ["alktrim.trim", "alktrim.interface", "alktrim.psrr", "alktrim.modelbench"])
def test_a_missing_kit_is_one_line(module, tmp_path):
    code, _, stderr = run([sys.executable, "-m", module, "--corner", "tt"], PDK_ROOT=str(tmp_path / "nokit"))
    plain_failure(code, stderr)
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT" in lines[0] and str(tmp_path / "nokit") in lines[0], stderr


def test_a_failed_ngspice_run_names_its_log(tmp_path, monkeypatch, capsys):
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    (kit / "osdi").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    setup = spice.Setup("tt", folder=tmp_path / "run")

    def main(argv=None):
        setup.run("broken", "Vbroken a 0 1\n.control\nop\n.endc\n")
        return 0

    assert spice.main_guard(main) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    assert str(tmp_path / "run" / "broken.log") in lines[0]
    assert (tmp_path / "run" / "broken.log").read_text()


def test_a_garbled_result_is_one_line(capsys):
    def main(argv=None):
        raise spice.rawfile.RawFileError("case.raw: the header is not a raw file's")

    assert spice.main_guard(main) == 1
    assert capsys.readouterr().err.strip().splitlines() == [f"{pathlib.Path(sys.argv[0]).stem}: case.raw: the header is not a raw file's"]


# DATASHEET

@pytest.mark.parametrize("make_folder", [False, True])
def test_make_datasheet_without_a_run_names_the_run_and_its_command(tmp_path, make_folder):
    folder = tmp_path / "spec"
    if make_folder:
        folder.mkdir()
    code, _, stderr = run(["make", "-s", "datasheet", f"RUN={folder}"])
    plain_failure(code, stderr)
    assert str(folder) in stderr
    assert "signoff run signoff/alktrimbandpass.toml" in stderr
    assert "build/signoff/alktrimbandpass/spec" in stderr


def test_trim_codes_must_hold_the_trim_code():
    from alktrim import trim
    with pytest.raises(SystemExit):
        trim.main(["--corner", "tt", "--codes", "1", "7"])
    with pytest.raises(SystemExit):
        trim.main(["--corner", "tt", "--codes", "4", "16"])
