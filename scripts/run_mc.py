#!/usr/bin/env python3
"""Runs the fixed-seed mismatch of one bench at every corner, as `make mc BENCH=...` is typed."""

import argparse
import subprocess
import sys

# bench, the supply its row sets, and the sample count of its row
BENCHES = {
    "sa_offset": ([], 30),
    "snm": (["--at", "vdd=1.40"], 30),
}
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def commands(config, bench):
    if bench not in BENCHES:
        known = ", ".join(sorted(BENCHES))
        raise ValueError(f"unknown BENCH '{bench}'; mismatch benches: {known}")
    extra, samples = BENCHES[bench]
    return [
        ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)] + extra
        for corner in CORNERS
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/trovane.toml")
    parser.add_argument("--bench", default="")
    options = parser.parse_args()
    try:
        runs = commands(options.config, options.bench.strip())
    except ValueError as error:
        print(f"make mc: {error}", file=sys.stderr)
        return 2
    status = 0
    for command in runs:
        print(" ".join(command), flush=True)
        status |= subprocess.run(command).returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
