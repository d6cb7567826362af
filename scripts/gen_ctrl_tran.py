#!/usr/bin/env python3
"""Types out the controller's transistor benches: FAST cycles at {vdd}, SLOW cycles at {vdd_slow}."""

import argparse
import pathlib

TCK = 2.5
# clock edge k (counted from 1) starts to rise at FIRST_EDGE + TCK * (k - 1) while the clock runs
FIRST_EDGE = 1.25
# rst_n is asynchronous and starts the prescaler directly, so it rises well clear of both
# edges around it (0.7 ns after edge 2, 1.7 ns before edge 3) and the prescaler starts at edge 3
RESET_RELEASE = 4.55
# EN, WE and SPD change 1.5 ns after the edge at which `last` rises, inside the last tick, just
# past the user rule's 1.0 ns hold (OpenSTA needs 0.72 ns at ss_n40C_1v40)
CHANGE_AFTER_EDGE = 1.5
# no change comes closer than this to a sampling edge, before or after it
QUIET = 1.5
STOP_PERIODS = 4
LENGTH = {"fast": 8, "slow": 40}
# `last` is high through the last state: FAST tick 7, SLOW ticks 35 to 39
LAST_TICKS = {"fast": 1, "slow": 5}
# Reset leaves the sequencer in state 6 with `last` low and the mode at SLOW. With rst_n rising
# at 4.55 ns (between edges 2 and 3), the prescaler starts at edge 3 and the sequencer takes
# its first step at clock edge 7: the pins are sampled and `last` rises there, and the first
# cycle's tick 0 is edge 12. The reset cycle is that last state alone (the RTL with the kit's
# Verilog models in Icarus, compiled as benches/ctrl_reset.sh does, driven by icarus_bench
# below).
FIRST_TICK0_EDGE = 12
# Every tick 0 of each plan below and the end of its last cycle, as clock edges counted from 1,
# from the same Icarus runs; the stopped periods have no edges
ICARUS_TICK0_EDGES = {
    "fast": [12, 20, 28, 36, 76, 84],
    "slow": [12, 52, 92],
}
# output edges of a cycle as (output, rise tick, fall tick); `last` is added from LAST_TICKS
TABLE = {
    ("fast", "read"): [("pch_b", 0, 3), ("rwle", 0, 2), ("sae", 1, 3)],
    ("fast", "write"): [("wle", 0, 2)],
    ("slow", "read"): [("pch_b", 0, 15), ("rwle", 0, 10), ("sae", 5, 15)],
    ("slow", "write"): [("wle", 0, 10)],
}
OUTPUTS = ["pch_b", "wle", "rwle", "sae", "last"]
PINS = ["spd", "en", "we"]

# Cycle 0 is the reset cycle, the idle last state that the sequencer's first step after reset
# enters; cycles 1 on are the plan's. Each plan lists the cycles the controller must run, the pins
# from the start (held through reset, and sampled at that first step), the changes made inside a cycle's last tick (CHANGE_AFTER_EDGE
# after the edge at which `last` rises), the cycle whose last tick holds a clock stop with the
# changes made during it, and pulses made and undone between sampling edges, (pin, from tick,
# to tick), which must act on nothing. A cycle runs the mode and operation that the pins held at
# the previous cycle's sampling edge, which check_plan holds each plan to.
PLANS = {
    "fast": dict(
        title="Trovane controller on extracted cells, FAST cycles at vdd",
        supply="vdd",
        start={"spd": 1, "en": 1, "we": 0},
        cycles=[("fast", "read"), ("fast", "write"), ("fast", "idle"), ("slow", "read"),
                ("fast", "read")],
        # cycle 2 drops SPD for the SLOW read, cycle 3 raises it again; EN falls in the SLOW
        # cycle's last state after its sample, which would make cycle 5 idle if taken
        last_tick={0: {"we": 1}, 2: {"spd": 0, "en": 1}, 3: {"spd": 1}, 4: {"en": 0}},
        stop=(1, {"en": 0, "we": 0}),
        pulses={2: [("spd", 3, 5)], 4: [("en", 15, 30)]},
    ),
    "slow": dict(
        title="Trovane controller on extracted cells, SLOW cycles at vdd_slow",
        supply="vdd_slow",
        start={"spd": 0, "en": 1, "we": 0},
        cycles=[("slow", "read"), ("slow", "write")],
        # the reset cycle drops EN after its sample and the stop raises EN and WE for the write;
        # cycle 1 drops both after its sample, which would make cycle 2 idle if taken
        last_tick={0: {"en": 0}, 1: {"en": 0, "we": 0}},
        stop=(0, {"en": 1, "we": 1}),
        pulses={1: [("we", 15, 30)]},
    ),
}


def edge_time(k):
    """Start of the rise of clock edge k (from 1) before any stop."""
    return FIRST_EDGE + TCK * (k - 1)


def schedule(plan):
    """Clock edges, tick-0 times, sampling edges, stop gaps and pin changes of a plan (ns).

    tick0 has one time more than the plan has cycles: tick 0 of cycle n is tick0[n - 1], and the
    last entry ends the last cycle. samples[n] and gaps[n] belong to cycle n, the reset cycle
    being cycle 0. changes are (time, pin, value, kind), kind being last, stop or pulse."""
    modes = ["slow"] + [mode for mode, _ in plan["cycles"]]
    stop_cycle, stop_changes = plan["stop"]
    # the reset cycle is its last state alone, from the sequencer's first step
    edges = [edge_time(k) for k in range(1, FIRST_TICK0_EDGE - LAST_TICKS["slow"])]
    t0 = edge_time(FIRST_TICK0_EDGE - LENGTH["slow"])
    tick0, samples, gaps, changes = [], [], [], []
    for number, mode in enumerate(modes):
        if number:
            tick0.append(t0)
        first = LENGTH[mode] - LAST_TICKS[mode] if number == 0 else 0
        edges += [t0 + TCK * k for k in range(first, LENGTH[mode])]
        sample = t0 + TCK * (LENGTH[mode] - LAST_TICKS[mode])
        samples.append(sample)
        for pin, value in plan["last_tick"].get(number, {}).items():
            changes.append((sample + CHANGE_AFTER_EDGE, pin, value, "last"))
        for pin, start, stop in plan["pulses"].get(number, []):
            changes.append((t0 + TCK * start + CHANGE_AFTER_EDGE, pin, None, "pulse"))
            changes.append((t0 + TCK * stop + CHANGE_AFTER_EDGE, pin, None, "pulse"))
        gap = STOP_PERIODS * TCK if number == stop_cycle else 0.0
        gaps.append(gap)
        for pin, value in (stop_changes.items() if gap else []):
            changes.append((edges[-1] + TCK + gap / 2, pin, value, "stop"))
        t0 = edges[-1] + TCK + gap
    # the edge that ends the last cycle, with `last` falling at it
    tick0.append(t0)
    edges.append(t0)

    # a pulse inverts its pin and puts it back
    changes.sort(key=lambda change: change[0])
    state = dict(plan["start"])
    resolved = []
    for time, pin, value, kind in changes:
        if value is None:
            value = 1 - state[pin]
        state[pin] = value
        resolved.append((time, pin, value, kind))
    return dict(edges=edges, tick0=tick0, samples=samples, gaps=gaps, changes=resolved,
                end=t0 + 3.0, modes=modes)


def sampled_pins(plan, times):
    """The pins at each sampling edge."""
    state = dict(plan["start"])
    result = []
    pending = list(times["changes"])
    for sample in times["samples"]:
        while pending and pending[0][0] < sample:
            _, pin, value, _ = pending.pop(0)
            state[pin] = value
        result.append(dict(state))
    return result


def check_plan(plan):
    """Each cycle is the one that the pins sampled at the end of the cycle before select, and
    the cycle after the plan is idle, so that no output rises at the edge that ends the plan."""
    times = schedule(plan)
    pins = sampled_pins(plan, times)
    if pins[-1]["en"]:
        raise ValueError("EN is high at the last sampling edge, so an output rises at the end")
    for number, pins in enumerate(pins[:-1], start=1):
        mode = "fast" if pins["spd"] else "slow"
        op = "idle" if not pins["en"] else ("write" if pins["we"] else "read")
        if (mode, op) != tuple(plan["cycles"][number - 1]):
            raise ValueError(f"cycle {number} would be a {mode} {op}, the plan says "
                             f"{plan['cycles'][number - 1]}")
    return times


def expected_edges(plan):
    """For each output, its edges after the reset cycle as (cycle, rise tick, fall tick)."""
    expected = {out: [] for out in OUTPUTS}
    for number, (mode, op) in enumerate(plan["cycles"], start=1):
        for out, rise, fall in TABLE.get((mode, op), []):
            expected[out].append((number, rise, fall))
        expected["last"].append((number, LENGTH[mode] - LAST_TICKS[mode], None))
    return expected


def pwl(points, supply):
    text = " ".join(f"{t:.3f}n {{{supply}*{v}}}" for t, v in points)
    return f"PWL({text})"


def count_if(condition, message):
    return [f"if {condition}", f"  echo \"{message}\"", "  let tick_errors = tick_errors + 1", "end"]


def deck(name):
    plan = PLANS[name]
    supply = plan["supply"]
    times = check_plan(plan)
    edges, tick0 = times["edges"], times["tick0"]
    cycles = len(plan["cycles"])
    # the reset cycle ends half a tick before the first tick 0; the edges of the plan's cycles
    # are counted from there, and the outputs must not move before it
    after_reset = tick0[0] - TCK / 2

    clock = [(0.0, 0)]
    for t in edges:
        clock += [(t, 0), (t + 0.1, 1), (t + 1.25, 1), (t + 1.35, 0)]
    pins = {}
    for pin, value in plan["start"].items():
        pins[pin] = [(0.0, value)]
    for t, pin, value, _ in times["changes"]:
        previous = pins[pin][-1][1]
        pins[pin] += [(t, previous), (t + 0.1, value)]

    lines = [
        plan["title"],
        "* Generated by scripts/gen_ctrl_tran.py; edit the script, not this file",
        ".include $ROOT/build/ctrl/trovane_ctrl.spice",
        ".include $ROOT/build/extracted/sky130_fd_sc_hd__buf_2.spice",
        "",
        f"Vdd VDD 0 {{{supply}}}",
        "Vss VSS 0 0",
        "",
        "* clock, stopped low for a few periods inside one last tick",
        f"Vclk clk_src 0 {pwl(clock, supply)}",
        "Rclk clk_src clk 100",
        "",
        "* reset released between edges with the pins at their start; pins change inside last",
        "* ticks, during the stop, and in pulses between sampling edges",
        f"Vrst rst_src 0 PWL(0 0 {RESET_RELEASE - 0.05:.2f}n 0 {RESET_RELEASE + 0.05:.2f}n {{{supply}}})",
    ]
    for pin in PINS:
        lines.append(f"V{pin} {pin}_src 0 {pwl(pins[pin], supply)}")
    lines += ["Rrst rst_src rst_n 1k"] + [f"R{pin} {pin}_src {pin} 1k" for pin in PINS]
    lines += [
        "",
        "Xdut clk rst_n spd en we pch_b wle rwle sae last VDD VSS trovane_ctrl",
        "",
        "* each output drives a kit buffer's input and a short wire",
    ]
    for k, out in enumerate(OUTPUTS, start=1):
        lines.append(f"Xl{k} {out} VSS VSS VDD VDD {out}_l sky130_fd_sc_hd__buf_2")
        lines.append(f"C{k} {out} 0 5f")
    lines += [
        "",
        "* A 50 ps step ceiling: the step control resolves each clock edge on its own, and a",
        "* 10 ps ceiling tripled the run time with the same tick_errors at tt.",
        f".tran 10p {times['end']:.1f}n 0 50p",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let vh = v(VDD)[0] / 2",
        f"let tck = {TCK}e-9",
        "let tick_errors = 0",
        "",
        "* tick 0 of each cycle is a fall of last; the last one ends the last cycle",
    ]
    for number in range(1, cycles + 2):
        lines += [
            f"let t0_{number} = -1",
            f"meas tran t0_{number} when v(last)=vh fall={number} td={after_reset:.3f}n",
        ] + count_if(f"t0_{number} < 0", f"cycle {number}: no tick 0")

    # The reset cycle has no tick 0 of its own, so its `last` rise and its end are held to the
    # clock edges themselves: each must come after its edge and within the two ticks after it.
    # At 1.40 V and -40 C `last` changes up to 2.9 ns after its edge (OpenSTA at
    # ss_n40C_1v40), which the SLOW constraints allow, since each state has five ticks.
    reset_rise_edge = FIRST_TICK0_EDGE - LAST_TICKS["slow"]
    lines += [
        "",
        f"* the reset cycle: idle, SLOW, `last` low from the release until it rises at edge "
        f"{reset_rise_edge},",
        f"* and falling at edge {FIRST_TICK0_EDGE}, the first tick 0",
        "let last_reset = -1",
        "meas tran last_reset when v(last)=vh rise=1",
        "if last_reset < 0",
        "  echo \"last_reset: missing (reset cycle)\"",
        "  let tick_errors = tick_errors + 1",
        "else",
        f"  let delay = last_reset - {edge_time(reset_rise_edge) + 0.05:.3f}e-9",
        "  let tick = floor(delay / tck)",
        f"  echo \"last_reset: rises $&delay s after edge {reset_rise_edge}, in tick $&tick after it (table 0 or 1)\"",
        "  if tick < 0 | tick > 1",
        "    let tick_errors = tick_errors + 1",
        "  end",
        "end",
        "if t0_1 > 0",
        f"  let delay = t0_1 - {tick0[0] + 0.05:.3f}e-9",
        "  let tick = floor(delay / tck)",
        f"  echo \"t0_1: falls $&delay s after edge {FIRST_TICK0_EDGE}, in tick $&tick after it (table 0 or 1)\"",
        "  if tick < 0 | tick > 1",
        "    let tick_errors = tick_errors + 1",
        "  end",
        "end",
    ]
    for out in OUTPUTS[:-1]:
        lines += [
            f"meas tran {out}_reset max v({out}) from=0 to={after_reset:.3f}n",
        ] + count_if(f"{out}_reset > vh", f"{out}: high in the reset cycle")

    lines += ["", "* every cycle is exactly 8 or 40 ticks, the clock stop left out"]
    for number, (mode, op) in enumerate(plan["cycles"], start=1):
        gap = times["gaps"][number]
        lines += [
            f"if t0_{number} > 0 & t0_{number + 1} > 0",
            f"  let ticks = floor((t0_{number + 1} - t0_{number}"
            + (f" - {gap:.3f}e-9" if gap else "") + ") / tck + 0.5)",
            f"  echo \"cycle {number} ({mode} {op}): $&ticks ticks (table {LENGTH[mode]})\"",
            f"  if ticks ne {LENGTH[mode]}",
            "    let tick_errors = tick_errors + 1",
            "  end",
            "end",
        ]

    expected = expected_edges(plan)
    for out in OUTPUTS:
        if not expected[out]:
            raise ValueError(f"plan {name} never moves {out}, so no measure can catch a stray edge")

    lines += ["", "* every edge after the reset cycle against its tick, counted from that cycle's tick 0"]
    for out in OUTPUTS:
        count = {"rise": 0, "fall": 0}
        for number, rise, fall in expected[out]:
            for kind, tick in (("rise", rise), ("fall", fall)):
                if tick is None:
                    continue
                count[kind] += 1
                label = f"{out}_{kind}{count[kind]}"
                lines += [
                    f"let {label} = -1",
                    f"meas tran {label} when v({out})=vh {kind}={count[kind]} td={after_reset:.3f}n",
                    f"if {label} < 0",
                    f"  echo \"{label}: missing (cycle {number}, table tick {tick})\"",
                    "  let tick_errors = tick_errors + 1",
                    "else",
                    f"  if t0_{number} < 0",
                    f"    echo \"{label}: cycle {number} has no tick 0 to count from\"",
                    "    let tick_errors = tick_errors + 1",
                    "  else",
                    f"    let tick = floor(({label} - t0_{number}) / tck + 0.5)",
                    f"    echo \"{label}: cycle {number} tick $&tick (table {tick})\"",
                    f"    if tick ne {tick}",
                    "      let tick_errors = tick_errors + 1",
                    "    end",
                    "  end",
                    "end",
                ]
        # the last rising edge must be the last one expected, so a stray pulse after it counts
        final = f"{out}_final"
        lines += [
            f"let {final} = -1",
            f"meas tran {final} when v({out})=vh rise=last",
        ] + count_if(f"abs({final} - {out}_rise{count['rise']}) > 0.2e-9",
                     f"{out}: a rising edge after the expected ones")
    lines += [
        "",
        "echo \"tick_errors = $&tick_errors\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def icarus_bench(name):
    """A SystemVerilog bench that drives the RTL with a plan's clock, reset and pins and prints
    each clock edge at which `last` moves and each move of the other outputs."""
    plan = PLANS[name]
    times = schedule(plan)
    start = ", ".join(f"{pin} = 1'b{plan['start'][pin]}" for pin in PINS)
    lines = [
        "`timescale 1ns/1ps",
        "module ctrl_tran_tb;",
        f"    logic clk = 1'b0, rst_n = 1'b0, {start};",
        "    wire pch_b, wle, rwle, sae, last;",
        "    int clock_edge = 0;",
        "    trovane_ctrl dut (.*);",
        "    initial begin",
    ]
    now = 0.0
    for t in times["edges"]:
        # the deck's clock crosses mid-supply 0.05 ns after the start of its rise
        lines.append(f"        #{t + 0.05 - now:.3f} clk = 1'b1; clock_edge++; #1.25 clk = 1'b0;")
        now = t + 0.05 + 1.25
    lines += ["        #3 $finish;", "    end",
              f"    initial #{RESET_RELEASE:.3f} rst_n = 1'b1;", "    initial begin"]
    now = 0.0
    for t, pin, value, _ in times["changes"]:
        lines.append(f"        #{t + 0.05 - now:.3f} {pin} = 1'b{value};")
        now = t + 0.05
    lines += [
        "    end",
        "    always @(posedge last) if ($realtime > 2.0) $display(\"last rise %0d\", clock_edge);",
        "    always @(negedge last) if ($realtime > 2.0) $display(\"last fall %0d\", clock_edge);",
    ]
    for out in OUTPUTS[:-1]:
        lines.append(f"    always @({out}) if ($realtime > 2.0) "
                     f"$display(\"{out} %b %0d\", {out}, clock_edge);")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    (folder / "ctrl_tran.sp").write_text(deck("fast"))
    (folder / "ctrl_tran_slow.sp").write_text(deck("slow"))


if __name__ == "__main__":
    main()
