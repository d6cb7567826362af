#!/usr/bin/env python3
"""Run OpenSTA on the controller netlist at three corners and check the bars."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# FAST is illegal below 1.62 V, so the 1.40 V corner is timed in SLOW alone
CORNERS = [("ss_n40C_1v40", "slow"), ("ss_n40C_1v60", "both"), ("ff_n40C_1v95", "both")]
SDC = Path(__file__).resolve().parents[1] / "rtl" / "trovane_ctrl.sdc"
SETUP_BAR = 0.1
HOLD_BAR = 0.0


def worst_path(report, kind):
    """Start and end point of the path of the given kind with the least slack."""
    paths = []
    for block in report.split("Startpoint: ")[1:]:
        if f"Path Type: {kind}" not in block:
            continue
        end = re.search(r"Endpoint: (\S+)", block)
        slack = re.search(r"(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)", block)
        if end and slack:
            paths.append((float(slack.group(1)), block.split()[0], end.group(1)))
    return min(paths)[1:] if paths else None


def run_corner(netlist, corner, mode, tcl, log_dir):
    env = dict(os.environ, STA_CORNER=corner, STA_NETLIST=str(netlist), STA_SDC=str(SDC),
               CTRL_MODE=mode)
    result = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True,
                            text=True, env=env)
    text = result.stdout + result.stderr
    (log_dir / f"sta_{corner}.log").write_text(text)
    if result.returncode != 0 or "Error" in text:
        raise RuntimeError(f"{corner}: sta failed, see {log_dir}/sta_{corner}.log")
    slacks = re.findall(r"^worst slack (max|min) (-?[0-9.]+)", text, re.M)
    values = dict(slacks)
    if set(values) != {"max", "min"}:
        raise RuntimeError(f"{corner}: worst slack lines missing in the report")
    setup_path = worst_path(text, "max")
    hold_path = worst_path(text, "min")
    if not setup_path or not hold_path:
        raise RuntimeError(f"{corner}: path reports missing")
    # pulse width, clock gating, slew and capacitance checks from report_check_types
    others = [line.split()[0] for line in text.splitlines() if line.rstrip().endswith("(VIOLATED)")]
    return float(values["max"]), float(values["min"]), setup_path, hold_path, others


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--tcl", default=str(Path(__file__).with_name("sta_ctrl.tcl")))
    parser.add_argument("--logs", default="build/ctrl")
    args = parser.parse_args(argv)

    log_dir = Path(args.logs)
    log_dir.mkdir(parents=True, exist_ok=True)
    failed = False
    for corner, mode in CORNERS:
        try:
            setup, hold, setup_path, hold_path, others = run_corner(args.netlist, corner, mode,
                                                                    args.tcl, log_dir)
        except (RuntimeError, OSError) as err:
            print(f"sta_ctrl: {err}", file=sys.stderr)
            return 1
        setup_ok = setup >= SETUP_BAR
        hold_ok = hold >= HOLD_BAR
        failed |= not (setup_ok and hold_ok) or bool(others)
        print(f"{corner}: setup slack {setup:.3f} ns ({setup_path[0]} -> {setup_path[1]})"
              f"{'' if setup_ok else f', below {SETUP_BAR} ns'}")
        print(f"{corner}: hold slack {hold:.3f} ns ({hold_path[0]} -> {hold_path[1]})"
              f"{'' if hold_ok else ', violated'}")
        print(f"{corner}: other violations: {', '.join(others) if others else 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
