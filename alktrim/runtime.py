"""Minutes of simulation per bench in a signoff run folder, for the CI time table."""

import argparse
import pathlib
import sys
import tomllib

CONFIG = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "alktrimbandpass.toml"
# signoff's own time-out of one run where a bench sets no minutes
DEFAULT_MINUTES = 30


class RunFolderError(Exception):
    pass


def run_seconds(folder):
    """From the command file signoff writes before it starts a run to the last file the run left."""
    commands = sorted(folder.glob("*.cmd"))
    if not commands:
        raise RunFolderError(f"{folder}: no command file, so the run's start is unknown")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return end - start


def bench_minutes(spec):
    """{bench: (runs, minutes, longest run in minutes)} over every run folder below spec/BENCH/; each run is one
    ngspice thread."""
    spec = pathlib.Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise RunFolderError(f"{spec}: no bench folders")
    table = {}
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunFolderError(f"{bench}: no run folders")
        seconds = [run_seconds(run) for run in runs]
        table[bench.name] = (len(runs), sum(seconds) / 60, max(seconds) / 60)
    return table


def budgets(config=CONFIG):
    """The minutes that the configuration allows one run of each bench."""
    benches = tomllib.loads(pathlib.Path(config).read_text()).get("bench", [])
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in benches}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a spec folder of a signoff run, such as build/signoff/alktrimbandpass/spec")
    args = parser.parse_args(argv)
    try:
        table = bench_minutes(args.spec)
    except RunFolderError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    allowed = budgets()
    print("| bench | runs | CPU minutes | longest run (min) | allowed a run (min) |")
    print("|---|---|---|---|---|")
    for bench, (runs, minutes, longest) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {bench} | {runs} | {minutes:.1f} | {longest:.1f} | {allowed.get(bench, DEFAULT_MINUTES)} |")
    print(f"| all | {sum(entry[0] for entry in table.values())} | {sum(entry[1] for entry in table.values()):.1f} | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
