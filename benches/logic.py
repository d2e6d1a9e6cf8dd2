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
    count = logic.failures(text)
    for miss in logic.misses(text):
        print(f"miss: {miss}")
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
