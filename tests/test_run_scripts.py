import pytest

import run_mc
import run_pattern


def test_fast_pattern_at_ss_cold_moves_vdd_and_temp():
    args, warnings = run_pattern.plan("fast", "ss", "1.62", "-40")
    assert args == ["pattern_fast", "--corner", "ss_cold", "--at", "vdd=1.62", "--at", "temp=-40"]
    assert warnings == []


def test_slow_pattern_moves_the_slow_supply():
    args, warnings = run_pattern.plan("slow", "tt", "1.40", "")
    assert args == ["pattern_slow", "--corner", "tt", "--at", "vdd_slow=1.4"]
    assert warnings == []


def test_supply_outside_the_mode_range_warns_and_runs():
    args, warnings = run_pattern.plan("fast", "tt", "1.40", "")
    assert "--at" in args
    assert len(warnings) == 1 and "outside the FAST range" in warnings[0]
    _, warnings = run_pattern.plan("slow", "tt", "2.10", "")
    assert len(warnings) == 1 and "outside the SLOW range" in warnings[0]


@pytest.mark.parametrize(
    "spd, corner, vdd, temp",
    [("medium", "tt", "", ""), ("fast", "nokit_corner", "", ""), ("fast", "tt", "one", ""), ("fast", "tt", "", "hot")],
)
def test_unknown_or_garbled_arguments_stop(spd, corner, vdd, temp):
    with pytest.raises(run_pattern.UsageError):
        run_pattern.plan(spd, corner, vdd, temp)


def test_mc_runs_every_corner_with_the_row_supply():
    runs = run_mc.commands("signoff/trovane.toml", "snm")
    assert [run[5] for run in runs] == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert all(run[-2:] == ["--at", "vdd=1.40"] for run in runs)
    assert all("--samples" in run for run in run_mc.commands("signoff/trovane.toml", "sa_offset"))


def test_mc_unknown_bench_stops():
    with pytest.raises(ValueError):
        run_mc.commands("signoff/trovane.toml", "pattern_fast")
    with pytest.raises(ValueError):
        run_mc.commands("signoff/trovane.toml", "")


def test_crossings_move_the_supply_of_each_mode():
    import pathlib

    import run_crossings

    runs = dict(run_crossings.runs("signoff/trovane.toml", pathlib.Path("build/crossings")))
    assert len(runs) == 16
    assert runs["ff_hot_fast_1v62.read_access"][3:9] == ["read_access", "--corner", "ff_hot", "--at", "vdd=1.62", "--out"]
    assert runs["ff_hot_slow_1v40.read_slow"][3:8] == ["read_slow", "--corner", "ff_hot", "--at", "vdd_slow=1.40"]
    assert runs["ss_cold_hold_1v40.snm"][5:8] == ["ss_cold", "--at", "vdd=1.40"]
    folders = [command[command.index("--out") + 1] for command in runs.values()]
    assert len(set(folders)) == len(folders)
