import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
PHASES = 16
MAX_SKEW_PS = 20.0
# common delay of the fixture's phase buffers, so that no fall delay is negative
SKEW_BASE_PS = 100


class FlowError(Exception):
    pass


def parse_sta(text):
    """Figures of one corner from the result lines of flow/sta.tcl."""
    figures = {"margin": {}, "delay": {}}
    done = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        try:
            if fields[1] in ("setup_slack_ns", "hold_slack_ns", "antenna_violations"):
                figures[fields[1]] = float(fields[2])
            elif fields[1] == "gate_margin":
                figures["margin"][int(fields[2].removeprefix("ph"))] = float(fields[3])
            elif fields[1] == "fall_delay":
                figures["delay"][int(fields[2].removeprefix("ph"))] = float(fields[3])
            elif fields[1] == "done":
                done = True
        except (IndexError, ValueError) as error:
            raise FlowError(f"garbled line from sta: {line!r}") from error

    if not done:
        raise FlowError("sta did not finish")
    for key in ("setup_slack_ns", "hold_slack_ns", "antenna_violations"):
        if key not in figures:
            raise FlowError(f"sta gave no {key}")
    # an unconstrained design reports a slack of about 1e30
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(figures[key]) or abs(figures[key]) > 1e3:
            raise FlowError(f"sta gave {key} of {figures[key]}, so no path was timed")
    for key in ("margin", "delay"):
        if sorted(figures[key]) != list(range(PHASES)):
            raise FlowError(f"sta gave {len(figures[key])} of {PHASES} phases for {key}")
        if not all(math.isfinite(value) for value in figures[key].values()):
            raise FlowError(f"sta gave a value that is not finite for {key}")
    return figures


def rms_spread(values):
    if len(values) < 2:
        raise FlowError("a spread needs two values at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def drc_count(metrics_text, report_text):
    """Detailed-routing violations, from the router's metrics and its report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
        from_metrics = int(metrics["detailedroute__route__drc_errors"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError("no detailed-routing violation count in the route metrics") from error
    from_report = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if from_metrics != from_report:
        raise FlowError(f"route metrics give {from_metrics} violations, the report {from_report}")
    return from_metrics


def summarize(timing, drc):
    """Printed figures and failures from the corners' sta figures and the router's count."""
    antenna = int(max(figures["antenna_violations"] for figures in timing.values()))
    printed = {
        "setup_slack_ns": f"{min(figures['setup_slack_ns'] for figures in timing.values()):.4f}",
        "hold_slack_ns": f"{min(figures['hold_slack_ns'] for figures in timing.values()):.4f}",
        "drc_violations": f"{drc}",
        "antenna_violations": f"{antenna}",
        "route_violations": f"{drc + antenna}",
    }
    failures = []
    for corner, figures in timing.items():
        margin = min(figures["margin"].values())
        skew = rms_spread(list(figures["delay"].values())) * 1e3
        printed[f"gate_margin_{corner}_ns"] = f"{margin:.4f}"
        printed[f"phase_skew_{corner}_ps"] = f"{skew:.2f}"
        if margin < 0:
            failures.append(f"the clock reaches a phase gate after the ring moves at the {corner} corner")
        if skew > MAX_SKEW_PS:
            failures.append(f"phase skew of {skew:.1f} ps rms at the {corner} corner")
    return printed, failures


def delays_include(delays):
    lines = ["* phase fall delays of the routed generator, clock input to ph[i] falling"]
    for corner, values in delays.items():
        for phase in range(PHASES):
            lines.append(f".param ph{phase}_fall_{corner}={values[phase]:.4f}n")

    # the whole-channel fixture delays each phase's fall by its offset from the corner's mean
    skew = {}
    for corner, values in delays.items():
        mean = sum(values[phase] for phase in range(PHASES)) / PHASES
        skew[corner] = [(values[phase] - mean) * 1e3 for phase in range(PHASES)]
    lines.append("* fall offsets in ps: the supply picks the slow or fast set, tt takes their mean")
    for phase in range(PHASES):
        slow, fast = skew["slow"][phase], skew["fast"][phase]
        lines.append(f".param ph{phase}_skew={{vdd < 1.7 ? {slow:.2f}p : vdd > 1.9 ? {fast:.2f}p : "
                     f"{(slow + fast) / 2:.2f}p}}")
    for phase in range(PHASES):
        lines.append(f"afall{phase} ph{phase}_d ph{phase}_s fall{phase}")
        lines.append(f".model fall{phase} d_buffer rise_delay={SKEW_BASE_PS}p "
                     f"fall_delay={{{SKEW_BASE_PS}p + ph{phase}_skew}}")
    return "\n".join(lines) + "\n"


def run_flow(work):
    result = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")


def run_sta(results, corner, log):
    environment = dict(os.environ,
                       FLOW_RESULTS=str(results),
                       FLOW_LIBERTY=str(LIBERTY / CORNERS[corner]),
                       FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-threads", "2", "-exit", str(ROOT / "flow/sta.tcl")],
                            env=environment, capture_output=True, text=True, cwd=results)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"sta at the {corner} corner exited with {result.returncode}, see {log}")
    return parse_sta(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="flow folder (default: the run folder, else build/flow)")
    parser.add_argument("--delays", type=Path, help="where to write the phase delays (default: in the flow folder)")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    work = (args.work or (Path(folder) / "flow" if folder else ROOT / "build/flow")).resolve()
    results = work / "results/sky130hd/phase_gen/base"
    run_flow(work)

    timing = {corner: run_sta(results, corner, work / f"sta_{corner}.log") for corner in CORNERS}

    drc = drc_count((work / "logs/sky130hd/phase_gen/base/5_2_route.json").read_text(),
                    (work / "reports/sky130hd/phase_gen/base/5_route_drc.rpt").read_text())
    printed, failures = summarize(timing, drc)
    for name, value in printed.items():
        print(f"{name} = {value}")

    delays = args.delays or work / "phase_delays.inc"
    delays.write_text(delays_include({corner: timing[corner]["delay"] for corner in CORNERS}))

    for failure in failures:
        print(f"flow: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
