"""Trim codes stored once per die, as a tester blows them into the fuses."""

import dataclasses
import fcntl
import hashlib
import json
import os
import pathlib

from . import search


class StoreError(Exception):
    pass


def die_key(*texts):
    """One die: its models, seed and netlist at the trim conditions, and the code that trims it."""
    digest = hashlib.sha256()
    for text in texts:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def trim_once(folder, key, measure, where):
    """The stored trim of this die, or measure() run once while every other run of the die waits.

    Runs of one die at other supply and temperature points start together, so the first takes a
    lock on the key and the rest block on it and then read what it stored.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            return _read(record)
        result = measure()
        partial = folder / f"{key}.{os.getpid()}.part"
        where = pathlib.Path(where)
        shown = where.relative_to(folder.parent) if where.is_relative_to(folder.parent) else where
        partial.write_text(json.dumps({"measured_in": str(shown), **dataclasses.asdict(result)}, indent=1))
        os.replace(partial, record)
        return result


def measured_in(folder, key):
    return _load(pathlib.Path(folder) / f"{key}.json")["measured_in"]


def _load(record):
    try:
        data = json.loads(record.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StoreError(f"{record}: stored trim unreadable ({error})") from None
    return data


def _read(record):
    data = _load(record)
    try:
        readings = [(int(code), float(phase)) for code, phase in data["readings"]]
        return search.Trim(int(data["code"]), float(data["crossing"]), readings, str(data["out_of_range"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StoreError(f"{record}: stored trim incomplete ({error!r})") from None
