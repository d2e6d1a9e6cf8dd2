# ----------------------------------------------------------------------------
# spice.py    ngspice runs and their outputs
# ----------------------------------------------------------------------------

import collections
import os
import pathlib
import re
import subprocess

import numpy as np

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b|.*\berror:|.*singular matrix|.*timestep too small|"
                    r".*could not find a valid modelname|.*unknown subckt|.*no such vector|"
                    r".*no such command|.*is not a valid .* line|.*undefined parameter|"
                    r".*unable to open|too (few|many) parameters|.*simulation interrupted)")
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eEinfa]+)\s*$")


# Guards against a hung simulator, well beyond a normal run.
AC_TIMEOUT = 600
TRANSIENT_TIMEOUT = 3000


class SpiceError(RuntimeError):
    pass


def environment():
    """Paths that signoff hands to a command bench; a missing one is an error."""
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise SpiceError(f"${name} is not set; run this bench through signoff")
        found[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(found[name]).is_file():
            raise SpiceError(f"${name} names no file: {found[name]}")
    return found


Setting = collections.namedtuple("Setting", "folder vdd temp header netlist")


def setting():
    """Run folder, supply, temperature, header and netlist of a command bench."""
    env = environment()
    try:
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except ValueError as error:
        raise SpiceError(f"unparsed supply or temperature: {error}") from error
    return Setting(pathlib.Path(env["SIGNOFF_DIR"]), vdd, temp, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])


def run(deck, folder, name, timeout=AC_TIMEOUT):
    """Run one batch deck in folder; return its standard output, raising on any simulator error.

    Standard error goes to a file of its own, because ngspice writes some notes
    there (gmin stepping) unbuffered, and they broke rows echoed on stdout.
    A run that outlasts timeout seconds is killed and fails: a d_cosim run
    whose logic image cannot be opened waits on a lock forever.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    path.write_text(deck)
    with open(log, "w") as out, open(err, "w") as messages:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                  stderr=messages, stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SpiceError(f"{name}: ngspice ran past its {timeout:g} s time-out; see {log}") from error
    text = log.read_text(errors="replace")
    bad = ERRORS.search(text) or ERRORS.search(err.read_text(errors="replace"))
    if done.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise SpiceError(f"{name}: ngspice failed ({where}); see {log} and {err}")
    return text


def values(text, prefix):
    """Rows 'prefix k v1 v2 ...' echoed by a deck, as {k: [floats]}."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == prefix:
            try:
                found[parts[1]] = [float(part) for part in parts[2:]]
            except ValueError as error:
                raise SpiceError(f"unparsed row: {line.strip()}") from error
    return found


def columns(path, count):
    """Columns of an ngspice wrdata file with one scale, as arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"no wrdata file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]
