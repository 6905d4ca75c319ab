#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

# The script is run by path from any folder, so the project root is put on the import path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caurex.flow import FlowReportError, read_report, route_violations, timing_slacks, worst_slacks  # noqa: E402

FLOW_DIR = ROOT / "flow"
DESIGN = "encoder"
PLATFORM = "ihp-sg13g2"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    """A flow or timing step that exited with an error."""


def run_logged(command, log, environment=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}:\n" + "\n".join(tail))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Encoder through ORFS on sg13g2_stdcell, timed at slow and fast")
    parser.add_argument("folder", nargs="?", help="work folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        print("flow: set SIGNOFF_DIR or give a work folder", file=sys.stderr)
        return 2
    work = Path(folder).resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        print(f"flow: {work} is in the source tree, give a folder under build/", file=sys.stderr)
        return 2
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    platform_dir = flow_home / "platforms" / PLATFORM

    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile under {flow_home}")

        # FLOW
        # A stale work home would let make skip steps, so every run starts from synthesis.
        work_home = work / "orfs"
        shutil.rmtree(work_home, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        run_logged(
            [
                "make", "-C", str(flow_home),
                f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
                f"WORK_HOME={work_home}",
                f"NUM_CORES={CORES}",
                "finish",
            ],
            work / "flow.log",
        )
        results = work_home / "results" / PLATFORM / DESIGN / "base"
        logs = work_home / "logs" / PLATFORM / DESIGN / "base"
        reports = work_home / "reports" / PLATFORM / DESIGN / "base"

        # TIMING
        # one corner a session, so that no clock latency mixes the two
        corners = {}
        for corner, liberty in LIBERTY.items():
            environment = dict(
                os.environ,
                FLOW_LIBERTY=str(platform_dir / "lib" / liberty),
                FLOW_ODB=str(results / "6_final.odb"),
                FLOW_SDC=str(FLOW_DIR / "encoder.sdc"),
                FLOW_SPEF=str(results / "6_final.spef"),
            )
            for name in ("FLOW_LIBERTY", "FLOW_ODB", "FLOW_SPEF"):
                if not Path(environment[name]).is_file():
                    raise FlowError(f"{environment[name]} not found")
            log = work / f"sta_{corner}.log"
            run_logged(
                ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "sta.tcl")],
                log,
                environment,
            )
            corners[corner] = timing_slacks(read_report(log), str(log))
        worst = worst_slacks(corners)

        # ROUTING
        route_log = logs / "5_2_route.log"
        violations = route_violations(read_report(route_log), read_report(reports / "5_route_drc.rpt"), str(route_log))
    except (FlowError, FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, slacks in corners.items():
        print(f"flow: {corner} setup {slacks.setup:.4f} ns, hold {slacks.hold:.4f} ns", file=sys.stderr)
    print(f"flow: CPU time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {worst.setup:.4f}")
    print(f"hold_slack_ns = {worst.hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
