import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_ctrl_tran  # noqa: E402


def test_changes_fall_inside_last_ticks():
    for name, plan in gen_ctrl_tran.PLANS.items():
        edges, tick0, changes, _ = gen_ctrl_tran.schedule(plan)
        last_edges = [t - gen_ctrl_tran.TCK for t in tick0]
        for time, pin, _ in changes:
            # never within 0.5 ns of a sampling edge
            assert all(abs(time - edge) > 0.5 for edge in last_edges), (name, time, pin)


def test_clock_stop_leaves_a_gap():
    for plan in gen_ctrl_tran.PLANS.values():
        edges, _, _, _ = gen_ctrl_tran.schedule(plan)
        gaps = [b - a for a, b in zip(edges, edges[1:])]
        assert max(gaps) == (gen_ctrl_tran.STOP_PERIODS + 1) * gen_ctrl_tran.TCK
        assert sorted(set(gaps))[0] == gen_ctrl_tran.TCK


def test_sta_fails_without_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sta_ctrl.py"),
                             str(tmp_path / "missing.v"), "--logs", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
