#!/usr/bin/env python3
"""Runs a pattern bench at one corner, as `make pattern` is typed, and prints its failing addresses."""

import argparse
import pathlib
import subprocess
import sys

CORNERS = {
    "tt": "tt",
    "ss": "ss_cold",
    "ff": "ff_hot",
    "sf": "sf_cold",
    "fs": "fs_hot",
}

# supply range of each mode, in volts
RANGES = {
    "fast": (1.62, 1.98),
    "slow": (1.40, 1.98),
}


class UsageError(Exception):
    pass


def corner_name(text):
    if text in CORNERS.values():
        return text
    if text in CORNERS:
        return CORNERS[text]
    known = ", ".join(sorted(set(CORNERS) | set(CORNERS.values())))
    raise UsageError(f"unknown CORNER '{text}'; known corners: {known}")


def plan(spd, corner, vdd, temp):
    """The signoff sim arguments for one pattern run, and any warning to print."""
    mode = spd.strip().lower()
    if mode not in RANGES:
        raise UsageError(f"unknown SPD '{spd}'; use SPD=fast or SPD=slow")
    bench = f"pattern_{mode}"
    args = [bench, "--corner", corner_name(corner.strip())]
    warnings = []
    if vdd.strip():
        try:
            volts = float(vdd)
        except ValueError:
            raise UsageError(f"VDD '{vdd}' is not a number of volts") from None
        low, high = RANGES[mode]
        if not low <= volts <= high:
            warnings.append(
                f"warning: VDD={volts:g} V is outside the {mode.upper()} range of {low:.2f} to {high:.2f} V; running anyway"
            )
        supply = "vdd_slow" if mode == "slow" else "vdd"
        args += ["--at", f"{supply}={volts:g}"]
    if temp.strip():
        try:
            celsius = float(temp)
        except ValueError:
            raise UsageError(f"T '{temp}' is not a temperature in C") from None
        args += ["--at", f"temp={celsius:g}"]
    return args, warnings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/trovane.toml")
    parser.add_argument("--spd", default="fast")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="")
    parser.add_argument("--temp", default="")
    options = parser.parse_args()
    try:
        args, warnings = plan(options.spd, options.corner, options.vdd, options.temp)
    except UsageError as error:
        print(f"make pattern: {error}", file=sys.stderr)
        return 2
    for line in warnings:
        print(line, file=sys.stderr)

    command = ["signoff", "sim", options.config] + args
    print(" ".join(command))
    result = subprocess.run(command)

    bench = args[0]
    logs = sorted(pathlib.Path("build/signoff").glob(f"*.sim.{bench}/spec/{bench}/*/run.log"))
    if not logs:
        print(f"make pattern: no run log of {bench} was written", file=sys.stderr)
        return 1
    newest = max(logs, key=lambda log: log.stat().st_mtime)
    failing = [line.strip() for line in newest.read_text(errors="replace").splitlines() if line.startswith("failing address")]
    for line in failing:
        print(line)
    if not failing and result.returncode == 0:
        print("no failing address")
    return result.returncode or (1 if failing else 0)


if __name__ == "__main__":
    sys.exit(main())
