"""Decks around the whole filter, run in ngspice at one corner."""

import os
import pathlib
import re
import subprocess
import sys
import tomllib

from . import measure, rawfile, response

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "alktrimbandpass.limits.toml"
LEAVES = ["alktrim_tl_input", "alktrim_dac_parray", "alktrim_dac_narray", "alktrim_dac_steer", "alktrim_bias", "alktrim_vcm", "alktrim_rc_network"]
PARENTS = ["alktrim_mirror_dac", "alktrim_dcccii", "alktrim_ccii", "alktrimbandpass"]
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|could not find a valid modelname")


# The filter's DC loop has a second, unstable equilibrium with V1 and V2 near 1.0 V, about 0.5 V
# below VCM and under the Y window. ngspice's first Newton pass can land on it at slow_cold; a
# transient leaves it within 1 us. noopiter starts the operating point with gmin stepping, which
# finds the stable one, and check_operating_point() rejects a run that still lands on the other.
# Mismatch moves V1 and V2 by about 0.1 V at code 1, and a die with that offset still works, so
# the guard sits at 0.25 V: Y of B leaves its window 0.27 V below VCM at slow_cold (1.23 V
# against 1.50 V), and no working die can be further off.
OPTIONS = tomllib.loads((ROOT / "signoff" / "alktrimbandpass.toml").read_text())["spice"]["options"]
FALSE_STATE_OFFSET = 0.25
OFFSET_NODES = {"v1": "v(xdut.v1)", "v2": "v(xdut.v2)", "vout": "v(vout)"}


class SimulationError(Exception):
    pass


class Setup:
    """Models, netlist and conditions of one corner, from signoff's environment or from the locked corner table."""

    def __init__(self, corner=None, folder=None, entry=None, netlist=True):
        parents = [f'.include "{ROOT / "spice" / parent}.spice"' for parent in PARENTS]
        if corner is None and entry is None:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd, self.temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
            self.models = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"'] + parents
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.environment = dict(os.environ)
        else:
            entry = entry or _corner(corner)
            self.name, self.process = entry["name"], entry["process"]
            self.vdd, self.temp = float(entry["vdd"]), float(entry["temp"])
            self.models = local_models(entry)
            leaves = [f'.include "{ROOT / "spice" / leaf}.spice"' for leaf in LEAVES]
            self.netlist = leaves + parents if netlist else []
            self.folder = pathlib.Path(folder or ROOT / "build" / "run" / self.name)
            self.environment = _local_environment(self.folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def header(self, vdd=None, temp=None):
        """The model lines with the supply and temperature of this corner, or others for the trim."""
        vdd, temp = self.vdd if vdd is None else vdd, self.temp if temp is None else temp
        lines = [line for line in self.models.split("\n") if not re.match(r"(?i)\s*(\.temp\b|\.param\s+vdd\s*=)", line)]
        return "\n".join(lines + [f".temp {temp:g}", f".param vdd={vdd:g}"] + self.netlist) + "\n"

    def run(self, name, body, vdd=None, temp=None):
        """Run one deck in this corner's folder; the log text, or SimulationError."""
        deck, path = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(f"{name} at {self.name}\n" + self.header(vdd, temp) + body + "\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                  capture_output=True, text=True, timeout=1800)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on this machine's PATH") from None
        except subprocess.TimeoutExpired as expired:
            path.write_text(_text(expired.stdout) + _text(expired.stderr))
            raise SimulationError(f"ngspice ran out of time on {deck}; read {path}") from None
        log = done.stdout + done.stderr
        path.write_text(log)
        if done.returncode != 0 or ERRORS.search(log):
            found = ERRORS.search(log)
            raise SimulationError(f"ngspice failed on {deck} ({found[0] if found else f'exit {done.returncode}'}); read {path}")
        return log


def dc_offsets(plot):
    """V1, V2 and VOUT against VCM in an operating-point plot, in volts."""
    vcm = float(rawfile.vector(plot, "v(vcm)")[0].real)
    return {name: float(rawfile.vector(plot, node)[0].real) - vcm for name, node in OFFSET_NODES.items()}


def check_operating_point(plot, where):
    """V1 and V2 must sit within FALSE_STATE_OFFSET of VCM at DC; further off the operating point is the false one."""
    if "operating point" not in plot["name"].lower() or len(rawfile.vector(plot, "v(vcm)")) != 1:
        raise SimulationError(f"{where}: the plot '{plot['name']}' is not one operating point")
    vcm = float(rawfile.vector(plot, "v(vcm)")[0].real)
    for node in ("v(xdut.v1)", "v(xdut.v2)"):
        offset = float(rawfile.vector(plot, node)[0].real) - vcm
        if not abs(offset) <= FALSE_STATE_OFFSET:
            raise SimulationError(f"{where}: {node} sits {offset:+.3f} V from VCM at DC, so the operating point is the false one")


def check_settled(plot, frequency, cycles, where):
    """V2's average over the measured cycles must sit within FALSE_STATE_OFFSET of VCM's, or the transient never left the false state."""
    time = rawfile.vector(plot, "time")
    offset = (measure.average(time, rawfile.vector(plot, "v(xdut.v2)"), frequency, cycles)
              - measure.average(time, rawfile.vector(plot, "v(vcm)"), frequency, cycles))
    if not abs(offset) <= FALSE_STATE_OFFSET:
        raise SimulationError(f"{where}: V2 averages {offset:+.3f} V from VCM over the measured cycles")


def _text(output):
    return output.decode(errors="replace") if isinstance(output, bytes) else output or ""


def _corner(name):
    entries = tomllib.loads(LIMITS.read_text())["corner"]
    for entry in entries:
        if entry["name"] == name:
            return entry
    names = ", ".join(entry["name"] for entry in entries)
    raise SimulationError(f"no corner {name} in {LIMITS.relative_to(ROOT)}; the corners are {names}")


def kit_folder():
    """The kit's ngspice folder under PDK_ROOT; a missing kit is a SimulationError."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir():
        raise SimulationError(f"the ihp-sg13g2 kit is not under PDK_ROOT ({root}): {folder / 'models'} is missing")
    return folder


def where_arguments(parser):
    """The choice every simulating command takes: inside a signoff bench, or at a corner on the project's netlists."""
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--signoff", action="store_true", help="run inside a signoff command bench")
    where.add_argument("--corner", help="a corner of the locked table, run with the project's own netlists")


def main_guard(main, argv=None):
    """Run a command's main, turning a simulation failure into one line on stderr and exit status 1."""
    try:
        return main(argv)
    except (SimulationError, rawfile.RawFileError, measure.MeasureError, response.ResponseError) as error:
        print(f"{pathlib.Path(sys.argv[0]).stem or 'alktrim'}: {error}", file=sys.stderr)
        return 1


def local_models(entry):
    folder = kit_folder() / "models"
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    return "\n".join(lines + [f".option seed=1 {OPTIONS}"])


def _local_environment(folder):
    osdi = kit_folder() / "osdi"
    init = folder / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")


def bench(code, trim, vdd_source="dc {vdd}", signal="0", load="2p", iref=10e-6, source=1e3, quiet_mid=False):
    """The filter in its test fixture: VIN rides on the VCM pin through 1 kOhm, 2 pF on VOUT, static code lines.

    The code and trim levels are parameters (k0_level and so on), so a deck can change them with alterparam
    and reset, which solves a fresh operating point for each code. iref (A) and source (Ohm) change the
    fixture for the interface bench, and a source of 0 is a plain wire. quiet_mid takes VIN's DC from a
    source at VDD/2 that carries no supply ripple, in place of the copy of the VCM pin.
    """
    if not iref > 0 or not source >= 0:
        raise ValueError(f"the fixture needs a positive IREF and a source resistance of 0 or more, not {iref} and {source}")
    levels = [(code >> bit) & 1 for bit in range(4)] + [(trim >> bit) & 1 for bit in range(5)]
    names = ["k0", "k1", "k2", "k3", "t0", "t1", "t2", "t3", "t4"]
    lines = [f".param {' '.join(f'{name}_level={level}' for name, level in zip(names, levels))}",
             f"VDD vdd 0 {vdd_source}", "Vref vref 0 {vdd}", f"IREF vref iref {iref:g}", "Vmid mid 0 {vdd/2}" if quiet_mid else "Efollow mid 0 vcm 0 1",
             f"Vsig sig mid {signal}", f"Rsource sig vin {source:g}" if source else "Vsource sig vin 0",
             f"Cload vout 0 {load}"]
    for name in names:
        lines += [f"V{name} {name}s 0 {{{name}_level*vdd}}", f"R{name} {name}s {name} 1k"]
    lines.append("xdut vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass")

    return "\n".join(lines) + "\n"
