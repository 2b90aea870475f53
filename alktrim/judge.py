"""Run a bench command and hold what it prints to the locked rows that read its figures."""

import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "alktrimbandpass.limits.toml"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class JudgeError(Exception):
    pass


def figures(text):
    """Every 'name = number' line; a name printed twice with two values, or a value that is no number, is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise JudgeError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise JudgeError(f"{name} = {word} is not finite")
        if name in found and found[name] != value:
            raise JudgeError(f"{name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found


def rows(bench, limits=LIMITS):
    """The rows of the limits file whose figure belongs to bench, in file order."""
    table = tomllib.loads(pathlib.Path(limits).read_text())
    return [row for row in table.get("spec", []) if row["figure"].split(".", 1)[0] == bench]


def verdict(row, value):
    """'met' or 'missed' for one value against the row's min and max."""
    if "min" not in row and "max" not in row:
        raise JudgeError(f"row {row['name']} has no limit")
    low_ok = "min" not in row or value >= row["min"]
    high_ok = "max" not in row or value <= row["max"]
    return "met" if low_ok and high_ok else "missed"


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def judge(bench, found, where, limits=LIMITS):
    """One line per row; the lines and whether every row is met. A row whose figure is missing fails."""
    selected = rows(bench, limits)
    if not selected:
        raise JudgeError(f"no row of {limits} reads a figure of {bench}")
    lines, every = [], True
    for row in selected:
        name = row["figure"].split(".", 1)[1]
        if name not in found:
            raise JudgeError(f"{bench} printed no {name}, which row {row['name']} reads")
        status = verdict(row, found[name])
        if not row.get("stretch"):
            every &= status == "met"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"row {row['name']}, {status}{stretch}: {found[name]:g} {row.get('unit', '')} ({bound(row)}) at {where}")
    return lines, every


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4 or argv[2] != "--":
        raise SystemExit("usage: python3 -m alktrim.judge BENCH WHERE -- COMMAND...")
    bench, where, command = argv[0], argv[1], argv[3:]
    output = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, text=True, cwd=ROOT) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            output.append(line)
    if process.returncode != 0:
        raise SystemExit(f"judge: {' '.join(command)} failed (exit {process.returncode}), so no row is judged")
    try:
        lines, every = judge(bench, figures("".join(output)), where)
    except JudgeError as error:
        raise SystemExit(f"judge: {error}") from None
    print("\n".join(lines))
    return 0 if every else 1


if __name__ == "__main__":
    sys.exit(main())
