import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "doc" / "instance.sp"
KIT_INIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def run_instance(folder):
    """The datasheet's instance deck, run with the working directory far from the project."""
    if shutil.which("ngspice") is None or not KIT_INIT.is_file():
        pytest.fail("ngspice or the kit's .spiceinit is missing, so the include file cannot be checked")
    init = folder / "init"
    init.mkdir()
    shutil.copy(KIT_INIT, init / ".spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_instance_runs_from_another_folder(tmp_path):
    code, log = run_instance(tmp_path)
    assert code == 0, log
    assert not re.search(r"(?im)^\s*error|could not find|unable to open", log), log
    offset = float(re.search(r"vout_offset_mv\s*=\s*(\S+)", log)[1])
    peak, f0 = (float(value) for value in re.search(r"gain_peak\s*=\s*(\S+)\s+at=\s*(\S+)", log).groups())
    assert abs(offset) < 50
    assert f0 == pytest.approx(1.94e6, rel=0.05)
    assert peak == pytest.approx(1.0, abs=0.15)


def test_include_file_names_every_block():
    text = (ROOT / "alktrimbandpass.inc").read_text()
    included = re.findall(r"(?m)^\.include\s+(\S+)", text)
    assert sorted(included) == sorted(f"spice/{path.name}" for path in (ROOT / "spice").glob("*.spice"))
    assert all((ROOT / path).is_file() for path in included)
