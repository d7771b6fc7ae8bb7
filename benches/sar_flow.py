import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "logic" / "flow" / "config.mk"
STAGE = pathlib.PurePath("ihp-sg13g2", "trim_sar", "base")
TIMEOUT_S = 3600

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
SECTION = re.compile(r"^=+\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


def route_violations(log_text, drc_text):
    counts = ROUTE_COUNT.findall(log_text)
    if not counts or not ROUTE_DONE.search(log_text):
        raise FlowError("the route log has no finished detail routing")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"violation count {counts[-1]!r} is not a count")
    logged = int(counts[-1])

    # the DRC report is empty when clean, else one 'violation type' record per violation
    listed = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and (listed == 0 or not line[0].isspace()):
            raise FlowError(f"unexpected line {line!r} in the DRC report")
    if listed != logged:
        raise FlowError(f"the route log counts {logged} violations, the DRC report lists {listed}")
    return logged


def path_slacks(report_text, title):
    # worst slack of every path in one report_checks section, by corner
    sections = SECTION.split(report_text)
    bodies = [body for body in sections if body.strip().splitlines()[:1] == [f"finish {title}"]]
    if len(bodies) != 1:
        raise FlowError(f"{len(bodies)} sections '{title}' in the finish report")

    slacks = {}
    for block in bodies[0].split("Startpoint:")[1:]:
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        found = [SLACK.match(line) for line in block.splitlines()]
        found = [match for match in found if match]
        if corner is None or len(found) != 1:
            raise FlowError(f"a path in '{title}' lacks its corner or its slack")
        text, verdict = found[0].groups()
        try:
            value = float(text)
        except ValueError as error:
            raise FlowError(f"slack {text!r} in '{title}' is not a number") from error
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"slack {value} in '{title}' is marked {verdict}")
        name = corner.group(1)
        slacks[name] = min(value, slacks.get(name, value))
    if not slacks:
        raise FlowError(f"no path in '{title}'")
    unknown = set(slacks) - {"slow", "fast"}
    if unknown:
        raise FlowError(f"corners {sorted(unknown)} in '{title}' are not slow or fast")
    return slacks


def figures(log_text, drc_text, report_text):
    setup = path_slacks(report_text, "report_checks -path_delay max")
    hold = path_slacks(report_text, "report_checks -path_delay min")
    return {
        "route_violations": route_violations(log_text, drc_text),
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
    }


def read_reports(work):
    try:
        log_text = (work / "logs" / STAGE / "5_2_route.log").read_text()
        drc_text = (work / "reports" / STAGE / "5_route_drc.rpt").read_text()
        report_text = (work / "reports" / STAGE / "6_finish.rpt").read_text()
    except OSError as error:
        raise FlowError(f"a flow report is missing: {error}") from error
    return figures(log_text, drc_text, report_text)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    log = work / "flow.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise FlowError("make is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the flow ran over {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_flow.py")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    default = pathlib.Path(signoff_dir) / "sar_flow" if signoff_dir else ROOT / "build" / "sar_flow"
    parser.add_argument("--out", type=pathlib.Path, default=default)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = args.out.resolve()

    start = time.monotonic()
    try:
        if not args.reports_only:
            # a clean folder, so that no stage is taken from an earlier run
            shutil.rmtree(work, ignore_errors=True)
            run_flow(work)
        values = read_reports(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    if not args.reports_only:
        print(f"flow took {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
