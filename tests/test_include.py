import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "doc" / "instance.sp"
CASES = pathlib.Path(__file__).parent / "cases"
KIT_INIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
INCLUDE = ".include ../alktrimbandpass.inc"
REDEFINED = re.compile(r"(?i)redefinition of \.subckt|subckt\S* \S+ (replaced|redefined)|(replaced|redefined) .*subckt")
SINGULAR = re.compile(r"(?i)singular matrix")
VMAX = re.compile(r"greater than specified by vmax")
VMAX_NOTE = "`WARNING: V(i2,c) voltage is greater than specified by vmax` from the kit's r3_cmc resistor model."
README = ROOT / "README.md"


def run_deck(folder, text=None):
    """The instance deck, or a variant of its text, run with the working directory far from the project."""
    if shutil.which("ngspice") is None or not KIT_INIT.is_file():
        pytest.fail("ngspice or the kit's .spiceinit is missing, so the include file cannot be checked")
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / "init"
    init.mkdir(exist_ok=True)
    shutil.copy(KIT_INIT, init / ".spiceinit")
    deck = DECK
    if text is not None:
        deck = folder / "deck.sp"
        deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*error|could not find|unable to open", log), log
    return log


def variant(before="", options=None):
    """The instance deck's text with lines ahead of the macro's include, and other options if given."""
    text = DECK.read_text()
    assert INCLUDE in text and re.search(r"(?m)^\.option .*noopiter", text)
    text = text.replace(INCLUDE, before + f".include {ROOT / 'alktrimbandpass.inc'}")
    if options is not None:
        text = re.sub(r"(?m)^\.option .*$", f".option {options}", text)
    return text


def response(log):
    peak, f0 = (float(value) for value in re.search(r"gain_peak\s*=\s*(\S+)\s+at=\s*(\S+)", log).groups())
    return peak, f0


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("plain"))


def test_instance_runs_from_another_folder(plain):
    offset = float(re.search(r"vout_offset_mv\s*=\s*(\S+)", plain)[1])
    peak, f0 = response(plain)
    assert abs(offset) < 50
    assert f0 == pytest.approx(1.94e6, rel=0.05)
    assert peak == pytest.approx(1.0, abs=0.15)


def test_instance_solves_without_a_singular_matrix(plain, tmp_path):
    assert not SINGULAR.search(plain), plain

    # A deck of the integrator's own with ngspice's default start, no gmin stepping first
    log = run_deck(tmp_path, variant(options="reltol=1e-4 method=gear"))
    assert not SINGULAR.search(log), log
    assert response(log) == response(plain)

    # The first Newton passes overshoot, and the kit's r3_cmc resistor model warns.
    if VMAX.search(plain) or VMAX.search(log):
        assert VMAX_NOTE in README.read_text()


def test_chip_cells_of_the_short_names_change_nothing(plain, tmp_path):
    log = run_deck(tmp_path, variant(before=f".include {CASES / 'chip_cells.spice'}\n"))
    assert not REDEFINED.search(log), log
    assert response(log) == response(plain)


def test_a_chip_cell_of_a_macro_name_is_reported(tmp_path):
    log = run_deck(tmp_path, variant(before=f".include {CASES / 'macro_cell_clash.spice'}\n"))
    assert REDEFINED.search(log), log


def test_include_file_names_every_block():
    text = (ROOT / "alktrimbandpass.inc").read_text()
    included = re.findall(r"(?m)^\.include\s+(\S+)", text)
    assert sorted(included) == sorted(f"spice/{path.name}" for path in (ROOT / "spice").glob("*.spice"))
    assert all((ROOT / path).is_file() for path in included)
