#!/usr/bin/env python3
"""Plots the write and read waveforms that show the cell's cut loop and its quiet read port."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def columns(path, names):
    """wrdata writes a time and a value column for each vector."""
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns for {', '.join(names)}")
    time_ns = [float(row[0]) * 1e9 for row in rows]
    return time_ns, {name: [float(row[2 * k + 1]) for row in rows] for k, name in enumerate(names)}


def write_plot(run, out):
    names = ["WL", "nWL", "BL", "Q", "QB", "NB", "PB"]
    t, v = columns(run / "write_time_waves.txt", names)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for name in ("WL", "nWL", "BL"):
        top.plot(t, v[name], label=name)
    top.set_ylabel("V")
    top.legend(loc="right")
    top.set_title("Write 0 to 1 and 1 to 0, far column of a written row")
    for name in ("NB", "PB"):
        bottom.plot(t, v[name], "--", label=name)
    for name in ("Q", "QB"):
        bottom.plot(t, v[name], linewidth=2, label=name)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="right")
    bottom.text(0.01, 0.04, "NB and PB float while WL is high: inverter B's loop is cut",
                transform=bottom.transAxes, fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "write_time.png", dpi=80)


def read_plot(run, out):
    names = ["clk", "SAE", "RWL", "nBL", "REF", "Q cell", "QB cell", "Q out"]
    t, v = columns(run / "read_access_waves.txt", names)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for name in ("SAE", "RWL", "Q out"):
        top.plot(t, v[name], label=name)
    top.set_ylabel("V")
    top.legend(loc="right")
    top.set_title("Reads of '1' then '0', one column with the controller as transistors")
    for name in ("nBL", "REF"):
        bottom.plot(t, v[name], label=name)
    for name in ("Q cell", "QB cell"):
        bottom.plot(t, v[name], linewidth=2, label=name)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="right")
    bottom.text(0.01, 0.04, "the cell's Q and QB stay put while nBL is read",
                transform=bottom.transAxes, fontsize=8)
    bottom.set_xlim(45, 140)
    figure.tight_layout()
    figure.savefig(out / "read_access.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-run", required=True, type=pathlib.Path)
    parser.add_argument("--read-run", required=True, type=pathlib.Path)
    parser.add_argument("--out", default="doc/plots", type=pathlib.Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    write_plot(args.write_run, args.out)
    read_plot(args.read_run, args.out)


if __name__ == "__main__":
    main()
