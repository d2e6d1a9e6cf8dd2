# ----------------------------------------------------------------------------
# logic.py    Search logic against the model in Icarus Verilog
# ----------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

from becanto import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "search.sv", ROOT / "model" / "frontend_model.sv", ROOT / "benches" / "logic_tb.sv"]

# Checks that fail for a reason outside the logic, kept in the run and
# printed as listed misses. They do not count as failures.
LISTED_MISSES = {
    "second cold start at +6 dB: ends within 1 dB of the best code of the model or under -45 dBm":
        "after the 80 high-range steps the residual is still near -20 dBm, where the low range cannot "
        "rank one LSB, because the canceller falls short of the +6 dB range",
}

# Guards against a hung simulator; a whole run takes seconds.
COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 600


def run(folder):
    """Compile and run the testbench in folder; return its standard output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise logic.LogicError(f"{tool} is not on the path")
    for source in SOURCES:
        if not source.is_file():
            raise logic.LogicError(f"{source} is missing")
    folder = pathlib.Path(folder).resolve()
    image = folder / "logic_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_tb", "-o", str(image),
                               *map(str, SOURCES)], capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    (folder / "logic_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise logic.LogicError(f"iverilog failed; see {folder / 'logic_compile.log'}")
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              timeout=RUN_TIMEOUT, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise logic.LogicError(f"vvp ran past its {RUN_TIMEOUT} s time-out") from error
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise logic.LogicError(f"vvp failed with exit code {done.returncode}; see {folder / 'logic.log'}")
    return done.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise logic.LogicError("$SIGNOFF_DIR is not set; run this bench through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = run(folder)
    logic.failures(text)
    unlisted, listed = logic.split_listed(logic.misses(text), LISTED_MISSES)
    for miss in unlisted:
        print(f"miss: {miss}")
    for miss in listed:
        print(f"listed miss: {miss} ({LISTED_MISSES[logic.case_name(miss)]})")
    print(f"failures = {len(unlisted)}")
    print(f"listed_misses = {len(listed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
