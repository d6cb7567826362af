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


def two_panels(t, v, top, dashed, thick, title, note, path, xlim=None):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for name in top:
        upper.plot(t, v[name], label=name)
    upper.set_ylabel("V")
    upper.legend(loc="right")
    upper.set_title(title)
    for name in dashed:
        lower.plot(t, v[name], dashed[name], label=name)
    for name in thick:
        lower.plot(t, v[name], linewidth=2, label=name)
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="right")
    lower.text(0.01, 0.04, note, transform=lower.transAxes, fontsize=8)
    if xlim:
        lower.set_xlim(*xlim)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def write_plot(run, out):
    names = ["WL", "nWL", "BL", "Q", "QB", "NB", "PB"]
    t, v = columns(run / "write_time_waves.txt", names)
    two_panels(t, v, ("WL", "nWL", "BL"), {"NB": "--", "PB": "--"}, ("Q", "QB"),
               "Write 0 to 1 and 1 to 0, far column of a written row",
               "NB and PB float while WL is high: inverter B's loop is cut", out / "write_time.png")


def read_plot(run, out):
    names = ["clk", "SAE", "RWL", "nBL", "REF", "Q cell", "QB cell", "Q out", "VREF", "RWLR", "PCH_B",
             "RD cell", "RD dummy"]
    t, v = columns(run / "read_access_waves.txt", names)
    two_panels(t, v, ("SAE", "RWL", "RWLR", "Q out"), {"nBL": "-", "REF": "-"}, ("Q cell", "QB cell"),
               "Reads of '1' then '0', one column with the controller as transistors",
               "the cell's Q and QB stay put while nBL is read; REF takes nBL's RWL edge from RWLR",
               out / "read_access.png", (55, 135))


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
