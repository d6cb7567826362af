import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_ctrl_tran as gen  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def plans():
    return [(name, plan, gen.schedule(plan)) for name, plan in gen.PLANS.items()]


def cycle_of(times, time):
    """The cycle (0 being the reset cycle) whose sampling edge is the last one before time."""
    return max(n for n, sample in enumerate(times["samples"]) if sample < time)


def test_changes_avoid_the_sampling_edges():
    # the hold is 1.4 ns at most and the changes ramp for 0.1 ns
    assert gen.CHANGE_AFTER_EDGE >= 1.5
    for name, _, times in plans():
        for time, pin, _, _ in times["changes"]:
            for sample in times["samples"]:
                assert not sample - gen.QUIET < time < sample + gen.QUIET, (name, time, pin)


def test_last_tick_and_stop_changes_fall_inside_the_last_state():
    for name, _, times in plans():
        kinds = set()
        for time, pin, _, kind in times["changes"]:
            kinds.add(kind)
            number = cycle_of(times, time)
            if kind in ("last", "stop"):
                # after the edge at which `last` rises, and before the next tick 0
                assert time >= times["samples"][number] + gen.CHANGE_AFTER_EDGE, (name, time, pin)
                assert time < times["tick0"][number], (name, time, pin)
            if kind == "stop":
                # in the stop: no clock edge within a period either side
                assert all(abs(time - edge) > gen.TCK for edge in times["edges"]), (name, time, pin)
        assert {"last", "stop"} <= kinds, name


def test_clock_stop_leaves_a_gap():
    for name, plan, times in plans():
        gaps = [b - a for a, b in zip(times["edges"], times["edges"][1:])]
        assert max(gaps) == pytest.approx((gen.STOP_PERIODS + 1) * gen.TCK), name
        assert min(gaps) == pytest.approx(gen.TCK), name
        assert sum(1 for gap in gaps if gap > gen.TCK + 0.01) == 1, name
        stop_cycle, changes = plan["stop"]
        assert changes and times["gaps"][stop_cycle] == pytest.approx(gen.STOP_PERIODS * gen.TCK)


def test_plans_select_their_own_cycles():
    for _, plan, _ in plans():
        gen.check_plan(plan)
    # a plan whose pins say otherwise is refused
    broken = dict(gen.PLANS["fast"], last_tick={0: {"we": 1}})
    with pytest.raises(ValueError):
        gen.check_plan(broken)


def pin_changes(times, pin, kind):
    return [(time, value) for time, name, value, k in times["changes"] if name == pin and k == kind]


def test_fast_plan_covers_the_brief():
    plan = gen.PLANS["fast"]
    times = gen.schedule(plan)
    ops = {op for mode, op in plan["cycles"] if mode == "fast"}
    assert ops == {"read", "write", "idle"}
    # EN and WE each change inside a last tick and during the stop
    for pin in ("en", "we"):
        assert pin_changes(times, pin, "last"), pin
        assert pin_changes(times, pin, "stop"), pin
    # SPD falls and rises inside last ticks, with a SLOW read or write between, and each mode
    # change has a cycle of the old mode before it and one of the new mode after it
    spd = pin_changes(times, "spd", "last")
    assert [value for _, value in spd] == [0, 1]
    modes = [mode for mode, _ in plan["cycles"]]
    assert "fast" in modes[:modes.index("slow")]
    assert "fast" in modes[modes.index("slow") + 1:]
    assert any(mode == "slow" and op in ("read", "write") for mode, op in plan["cycles"])


def test_slow_plan_never_selects_fast():
    plan = gen.PLANS["slow"]
    times = gen.schedule(plan)
    assert plan["start"]["spd"] == 0
    assert all(pin != "spd" for _, pin, _, _ in times["changes"])
    assert all(mode == "slow" for mode, _ in plan["cycles"])
    assert {op for _, op in plan["cycles"]} >= {"read", "write"}
    for pin in ("en", "we"):
        assert pin_changes(times, pin, "last"), pin
        assert pin_changes(times, pin, "stop"), pin


def test_schedule_matches_the_icarus_edges():
    for name, _, times in plans():
        edges = [times["edges"].index(t) + 1 for t in times["tick0"]]
        assert edges == gen.ICARUS_TICK0_EDGES[name], name
        assert edges[0] == gen.FIRST_TICK0_EDGE


def test_decks_are_generated(tmp_path):
    for name, deck in (("fast", "ctrl_tran.sp"), ("slow", "ctrl_tran_slow.sp")):
        text = gen.deck(name)
        assert (ROOT / "benches" / deck).read_text() == text, f"run scripts/gen_ctrl_tran.py ({deck})"
        # one tick 0 for each cycle and one that ends the last
        assert len(re.findall(r"meas tran t0_\d+ ", text)) == len(gen.PLANS[name]["cycles"]) + 1
        assert "0 50p" in text


def run_rtl(name, tmp_path):
    # a missing tool fails the test rather than skipping it
    assert shutil.which("iverilog") and KIT_VERILOG.is_dir(), "needs Icarus and the kit's Verilog models"
    bench = tmp_path / f"{name}.sv"
    bench.write_text(gen.icarus_bench(name))
    image = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image), str(bench),
                    str(ROOT / "rtl/trovane_ctrl.sv"), str(KIT_VERILOG / "primitives.v"),
                    str(KIT_VERILOG / "sky130_fd_sc_hd.v")], check=True, capture_output=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    moves = []
    for line in log.splitlines():
        match = re.match(r"(\w+) (\w+) (\d+)$", line)
        if match:
            value = {"rise": "1", "fall": "0"}.get(match.group(2), match.group(2))
            moves.append((match.group(1), value, int(match.group(3))))
    return moves


def expected_moves(name):
    """Each output's moves after the reset cycle as (output, 1 or 0, clock edge)."""
    plan = gen.PLANS[name]
    times = gen.schedule(plan)
    tick0 = [times["edges"].index(t) + 1 for t in times["tick0"]]
    moves = []
    for out, edges in gen.expected_edges(plan).items():
        for number, rise, fall in edges:
            moves.append((out, "1", tick0[number - 1] + rise))
            if fall is not None:
                moves.append((out, "0", tick0[number - 1] + fall))
    moves += [("last", "0", edge) for edge in tick0]
    return sorted(moves, key=lambda move: (move[2], move))


@pytest.mark.parametrize("name", list(gen.PLANS))
def test_rtl_runs_the_plan(name, tmp_path):
    # every output edge after the reset cycle on the edge that the table and the schedule give
    moves = run_rtl(name, tmp_path)
    after = sorted((move for move in moves if move[2] >= gen.FIRST_TICK0_EDGE),
                   key=lambda move: (move[2], move))
    assert after == expected_moves(name)


@pytest.mark.parametrize("name", list(gen.PLANS))
def test_rtl_reset_cycle_is_idle(name, tmp_path):
    # from the release to the first tick 0 only `last` moves, rising 5 ticks before it
    moves = run_rtl(name, tmp_path)
    assert [move for move in moves if move[2] < gen.FIRST_TICK0_EDGE] == \
        [("last", "1", gen.FIRST_TICK0_EDGE - gen.LAST_TICKS["slow"])]


def test_sta_fails_without_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sta_ctrl.py"),
                             str(tmp_path / "missing.v"), "--logs", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
