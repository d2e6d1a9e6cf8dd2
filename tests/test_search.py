# ----------------------------------------------------------------------------
# test_search.py    Search logic in Icarus Verilog
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path / "search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "search_tb", "-o", str(image),
                    str(ROOT / "rtl" / "search.sv"), str(ROOT / "tests" / "search_tb.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return done.stdout


def test_search_bench_has_no_failures(tmp_path):
    text = run_bench(tmp_path)
    found = re.findall(r"(?m)^failures = (\d+)$", text)
    assert found, "the bench printed no failure count"
    assert int(found[-1]) == 0, text
    assert "FAIL" not in text
