#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of process, temperature and supply."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

# crossing, corner, supply moved from the corner's own
CROSSINGS = {
    "ss_cold_fast_1v62": ("ss_cold", ["--at", "vdd=1.62"]),
    "ss_cold_slow_1v40": ("ss_cold", ["--at", "vdd_slow=1.40"]),
    "ff_hot_fast_1v62": ("ff_hot", ["--at", "vdd=1.62"]),
    "ff_hot_slow_1v40": ("ff_hot", ["--at", "vdd_slow=1.40"]),
}

# shortest bench of each block, by mode
BENCHES = {
    "fast": ["read_access", "write_time", "sa_decide", "ctrl_tran"],
    "slow": ["read_slow", "ctrl_tran_slow", "pattern_slow"],
}

# the hold margin is judged at 1.40 V in both modes
HOLD = {
    "ss_cold_hold_1v40": ("ss_cold", ["--at", "vdd=1.40"]),
    "ff_hot_hold_1v40": ("ff_hot", ["--at", "vdd=1.40"]),
}


def runs(config, out):
    plan = []
    for crossing, (corner, supply) in CROSSINGS.items():
        mode = "slow" if "_slow_" in crossing else "fast"
        for bench in BENCHES[mode]:
            plan.append((f"{crossing}.{bench}", bench, corner, supply))
    for crossing, (corner, supply) in HOLD.items():
        plan.append((f"{crossing}.snm", "snm", corner, supply))
    return [
        (name, ["signoff", "sim", config, bench, "--corner", corner, *supply, "--out", str(out / name)])
        for name, bench, corner, supply in plan
    ]


def run(name, command, out):
    log = out / f"{name}.log"
    with log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    return name, status, log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/trovane.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", default=[], help="only these benches (repeatable)")
    options = parser.parse_args()
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        plan = [
            (name, command)
            for name, command in runs(options.config, out)
            if not options.bench or name.split(".")[1] in options.bench
        ]
        jobs = [pool.submit(run, name, command, out) for name, command in plan]
        for job in concurrent.futures.as_completed(jobs):
            name, status, log = job.result()
            print(f"== {name} (exit {status}, log {log})", flush=True)
            lines = log.read_text().splitlines()
            figures = [line for line in lines if line.startswith(("row ", name.split(".")[1] + " "))]
            print("\n".join(figures or lines[-5:]), flush=True)
            failed += status != 0
    print(f"crossings: {len(jobs)} runs, {failed} exited non-zero")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
