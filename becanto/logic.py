# ----------------------------------------------------------------------------
# logic.py    Result of the self-checking logic testbench
# ----------------------------------------------------------------------------

import re

COUNT = re.compile(r"^failures = (\S+)\s*$", re.MULTILINE)
FAIL = re.compile(r"^FAIL ", re.MULTILINE)
PASS = re.compile(r"^ok   ", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def failures(text):
    """Failure count printed at the end of a testbench run.

    The count must be the last one printed, an integer, and equal to the
    FAIL lines above it, so that a run cut short or a miscount cannot pass.
    """
    found = COUNT.findall(text)
    if not found:
        raise LogicError("the testbench printed no failure count")
    if len(found) > 1:
        raise LogicError("the testbench printed more than one failure count")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"unparsed failure count: {found[0]}")
    count = int(found[0])
    listed = len(FAIL.findall(text))
    if listed != count:
        raise LogicError(f"failure count {count} against {listed} FAIL lines")
    if not PASS.search(text) and count == 0:
        raise LogicError("the testbench ran no check")
    return count


def misses(text):
    """The FAIL lines of a run, without their prefix."""
    return [line[5:].strip() for line in text.splitlines() if line.startswith("FAIL ")]

