import re

import gen_array


def test_each_row_driver_takes_one_line_of_each_predecoder():
    top = gen_array.top()
    pairs = re.findall(r"^XRD(\d+) (PA\d) (PB\d) ", top, re.M)
    assert len(pairs) == 16
    assert len({(pa, pb) for _, pa, pb in pairs}) == 16
    for row, pa, pb in pairs:
        assert pa == f"PA{int(row) % 4}" and pb == f"PB{int(row) // 4}"
    assert "XPDA A1 A0 " in top and "XPDB A3 A2 " in top


def test_column_has_sixteen_cells_on_their_own_rows():
    column = gen_array.column()
    cells = re.findall(r"^XC(\d+) BL nBL REF WL(\d+) nWL(\d+) RWL(\d+) ", column, re.M)
    assert len(cells) == 16
    assert all(a == b == c == d for a, b, c, d in cells)


def test_column_lines_carry_no_estimate_once_drawn():
    column = gen_array.column()
    assert not re.search(r"^C\S+ (nBL|REF|BL) ", column, re.M)
    assert re.search(r"^CQ Q VSS 2\.00f$", column, re.M)
    top = gen_array.top()
    assert not re.search(r"^C\S+ (n?WL|RWL)\d+ ", top, re.M)
    assert re.search(r"^CPCH PCH_B_L VSS 6\.34f$", top, re.M)


def test_replica_row_drives_the_ref_dummies_of_every_column():
    top = gen_array.top()
    replica = re.findall(r"^XRDR (\S+) (\S+) (\S+) (\S+) (\S+) \S+ \S+ (\S+) VDD VSS trovane_row_driver$", top, re.M)
    assert replica == [("VSS", "VSS", "VSS", "RWLE_L", "PCH_B_L", "RWLR")]
    columns = re.findall(r"^XCOL\d+ .* RWL15 (\S+) PCH_B_L SAE_L VREF VDD VSS trovane_column$", top, re.M)
    assert columns == ["RWLR"] * 16
    assert not re.search(r"^C\S+ RWLR ", top, re.M)


def test_column_ref_dummy_follows_the_replica_row():
    column = gen_array.column()
    assert re.search(r"^\.subckt trovane_column .* RWL15 RWLR PCH_B SAE VREF VDD VSS$", column, re.M)
    assert re.search(r"^XDUM REF BL nBL RWLR PCH_B VDD VSS trovane_ref_dummy$", column, re.M)
    assert re.search(r"^XPRE nBL REF BL VREF PCH_B VDD VSS trovane_precharge$", column, re.M)
