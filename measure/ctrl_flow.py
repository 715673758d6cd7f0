# Control logic through the stock OpenROAD flow

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "ctrl"
DESIGN = "pocnpath_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def read_figure(text, name):
    """The number printed once as 'name = X'."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{name}: expected one line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name}: not a number: {values[0]!r}") from None
    if value != value or abs(value) > 1e6:
        raise FlowError(f"{name}: no slack was found ({values[0]})")
    return value


def read_violations(metrics_text, report_text):
    """Violations after detailed routing, from the metrics and the DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
        count = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the route metrics ({error})") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count is not a count: {count!r}")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # Keep parallel runs apart: each signoff run has a folder of its own
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "ctrl_flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "ctrl_flow"
    parser.add_argument("--work", default=str(default_work), help="run folder, emptied first")
    parser.add_argument("--cores", default="1", help="threads for OpenROAD")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    start = time.monotonic()
    try:
        flow_home = os.environ.get("FLOW_HOME", "")
        if not Path(flow_home, "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow in FLOW_HOME ({flow_home!r})")
        platform = Path(flow_home) / "platforms" / PLATFORM
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # Synthesise, place, build the tree, route
        print(f"ctrl_flow: stock flow in {work}", flush=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={args.cores}"], work / "flow.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"

        # Time each corner alone with the routed parasitics
        figures = {}
        for corner, liberty in CORNERS.items():
            print(f"ctrl_flow: OpenSTA at the {corner} corner", flush=True)
            env = dict(os.environ, CTRL_LIBERTY=str(platform / "lib" / liberty),
                       CTRL_NETLIST=str(results / "6_final.v"), CTRL_SPEF=str(results / "6_final.spef"),
                       CTRL_SDC=str(FLOW / f"{DESIGN}.sdc"), CTRL_CORNER=corner)
            for name in ("CTRL_LIBERTY", "CTRL_NETLIST", "CTRL_SPEF"):
                if not Path(env[name]).is_file():
                    raise FlowError(f"missing {env[name]}")
            text = run(["sta", "-no_splash", "-exit", str(FLOW / "report.tcl")], work / f"sta_{corner}.log", env)
            for check in ("setup", "hold"):
                name = f"{check}_slack_{corner}_ns"
                figures[name] = read_figure(text, name)

        # Count the routing violations
        metrics = logs / "5_2_route.json"
        drc = reports / "5_route_drc.rpt"
        for path in (metrics, drc):
            if not path.is_file():
                raise FlowError(f"missing {path}")
        violations = read_violations(metrics.read_text(), drc.read_text())
    except (FlowError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ctrl_flow: {usage.ru_utime + usage.ru_stime:.0f} CPU-seconds, "
          f"{time.monotonic() - start:.0f} s of wall time", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
