# ----------------------------------------------------------------------------
# flow.py    Stock OpenROAD flow on the search logic
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from becanto import flow

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CORES = 2

# Guards against a hung tool, several times a normal run.
FLOW_TIMEOUT = 3600
STA_TIMEOUT = 300


def required(name):
    value = os.environ.get(name)
    if not value:
        raise flow.FlowError(f"${name} is not set")
    return value


def single_thread_deck(source, target):
    """Copy of the platform's KLayout DRC deck that runs on one thread."""
    text, count = re.subn(r"(?m)^threads\(\d+\)", "threads(1)", pathlib.Path(source).read_text())
    if count != 1:
        raise flow.FlowError(f"{source}: no single threads() line to set")
    target.write_text(text)
    return target


def run_logged(command, log, timeout, env=None, cwd=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=timeout, env=env, cwd=cwd)
        except subprocess.TimeoutExpired as error:
            raise flow.FlowError(f"{command[0]} ran past its {timeout} s time-out; see {log}") from error
    if done.returncode != 0:
        raise flow.FlowError(f"{command[0]} failed with exit code {done.returncode}; see {log}")
    return pathlib.Path(log).read_text(errors="replace")


def main():
    folder = pathlib.Path(required("SIGNOFF_DIR")).resolve()
    flow_home = pathlib.Path(required("FLOW_HOME"))
    liberty = pathlib.Path(required("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise flow.FlowError(f"{tool} is not on the path")

    # Flow, run out of tree
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    deck = single_thread_deck(flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc",
                              work / "drc_one_thread.lydrc")
    started = time.monotonic()
    run_logged(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
                f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"KLAYOUT_DRC_FILE={deck}", "finish", "drc"],
               work / "flow.log", FLOW_TIMEOUT, cwd=work)
    minutes = (time.monotonic() - started) / 60

    results = work / "results" / "sky130hd" / "search" / "base"
    logs = work / "logs" / "sky130hd" / "search" / "base"
    reports = work / "reports" / "sky130hd" / "search" / "base"

    # Slack, one corner a run
    by_corner = {}
    for corner, name in CORNER_LIBS.items():
        env = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                   CORNER_LIB=str(liberty / name), SDC_FILE=str(DESIGN / "constraint.sdc"))
        text = run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(DESIGN / "slack.tcl")],
                          work / f"slack_{corner}.log", STA_TIMEOUT, env=env, cwd=work)
        by_corner[corner] = flow.slacks(text)
    worst = flow.worst_slacks(by_corner)

    # Violations of the routed design
    routed = flow.route_violations((logs / "5_2_route.json").read_text())
    drc = flow.drc_count((reports / "6_drc_count.rpt").read_text())

    summary = [f"flow {minutes:.1f} min"]
    summary += [f"{corner} setup {values['setup']:.4f} ns hold {values['hold']:.4f} ns"
                for corner, values in by_corner.items()]
    summary += [f"router violations {routed}", f"drc violations {drc}"]
    (work / "flow_summary.txt").write_text("\n".join(summary) + "\n")

    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"drc_violations = {routed + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
