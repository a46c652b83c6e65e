"""Figures of the routed channel logic: routing violations, slack, CKG load and output settling."""

import os
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
RESULTS = WORK / "results/ihp-sg13g2/hs_logic/base"
REPORTS = WORK / "reports/ihp-sg13g2/hs_logic/base"
LOGS = WORK / "logs/ihp-sg13g2/hs_logic/base"
SDC = Path("flow/constraint.sdc")
SCRIPT = Path(__file__).with_name("flow.tcl")
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C", "typ": "typ_1p20V_25C"}
TIMING = ("setup_slack_s", "hold_slack_s", "code_latest_s", "raw_latest_s",
          "done_rise_earliest_s", "raw_valid_rise_earliest_s")
MINUTES = 5
NUMBER = r"\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with the last count in its log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox\s*=|comment:)", line):
            raise FlowError(f"cannot read the router's report line {line!r}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the router's log gives no number of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"the router's report lists {count} violations and its log {counts[-1]}")
    return count


def corner_figures(text):
    """Timing figures of one corner's run, in ns."""
    check_annotation(text)
    found = {}
    for name, value in re.findall(r"^flow: (\w+) (\S+)$", text, re.M):
        if name in found:
            raise FlowError(f"{name} is printed twice")
        try:
            found[name] = float(value) * 1e9
        except ValueError:
            raise FlowError(f"cannot read {name} = {value!r}") from None
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise FlowError(f"the timing run printed no {', '.join(missing)}")
    return found


def check_annotation(text):
    counts = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.$", text, re.M)
    if len(counts) != 2:
        raise FlowError("the timer reports no parasitic annotation")
    if any(int(count) for count in counts):
        raise FlowError("some nets have no wiring from the SPEF")


def load_figures(text):
    """Pin, wire and total capacitance of CKG at our pin in fF, the larger of rise and fall."""
    check_annotation(text)
    if not re.search(r"^Net in\[0\]$", text, re.M):
        raise FlowError("the timer reports no net in[0]")
    found = {}
    for kind in ("pin", "wire", "total"):
        match = re.search(rf"^ {kind.capitalize()} capacitance: ({NUMBER})(?:-({NUMBER}))?$", text, re.M)
        if not match:
            raise FlowError(f"the timer reports no {kind} capacitance of CKG")
        found[kind] = max(float(value) for value in match.groups() if value is not None)
    if abs(found["pin"] + found["wire"] - found["total"]) > 1e-3 * found["total"]:
        raise FlowError("the pin and wire capacitance of CKG do not add up to its total")
    return found


def figures(report, log, timing, load):
    """Figure lines from the router's report and log, the timing runs by corner and the load run."""
    lines = [("route_violations", route_violations(report, log))]
    corners = {corner: corner_figures(text) for corner, text in timing.items()}
    for kind in ("setup", "hold"):
        lines.append((f"{kind}_slack_ns", min(found[f"{kind}_slack_s"] for found in corners.values())))
    for corner, found in corners.items():
        lines += [(f"setup_slack_{corner}_ns", found["setup_slack_s"]),
                  (f"hold_slack_{corner}_ns", found["hold_slack_s"]),
                  (f"code_settles_after_done_{corner}_ns", found["code_latest_s"] - found["done_rise_earliest_s"]),
                  (f"raw_settles_after_raw_valid_{corner}_ns",
                   found["raw_latest_s"] - found["raw_valid_rise_earliest_s"])]
    capacitance = load_figures(load)
    lines += [("ckg_load_ff", capacitance["total"]), ("ckg_wire_ff", capacitance["wire"]),
              ("ckg_pin_ff", capacitance["pin"])]
    return lines


def run(corner, role):
    """Output of one openroad run of flow.tcl, with only that corner's Liberty loaded."""
    liberty = Path(os.environ.get("PDK_ROOT", "")) / LIBERTY.format(CORNERS[corner])
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", SDC, liberty):
        if not path.is_file():
            raise FlowError(f"no {path}: run make flow")
    environment = dict(os.environ, FLOW_ODB=str(RESULTS / "6_final.odb"), FLOW_SPEF=str(RESULTS / "6_final.spef"),
                       FLOW_SDC=str(SDC), FLOW_LIBERTY=str(liberty), FLOW_ROLE=role)
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                              env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad at {corner}: {error}") from None
    if done.returncode != 0 or re.search(r"^\[ERROR", done.stdout, re.M):
        raise FlowError(f"openroad failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def main():
    for path in (REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"no {path}: run make flow")
    report = (REPORTS / "5_route_drc.rpt").read_text()
    log = (LOGS / "5_2_route.log").read_text()
    timing = {corner: run(corner, "timing") for corner in ("slow", "fast")}
    for name, value in figures(report, log, timing, run("typ", "load")):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
