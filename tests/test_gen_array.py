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
    cells = re.findall(r"^XC(\d+) BL nBL WL(\d+) nWL(\d+) RWL(\d+) ", column, re.M)
    assert len(cells) == 16
    assert all(a == b == c == d for a, b, c, d in cells)


def test_wire_estimate_of_a_column_line():
    column = gen_array.column()
    assert re.search(r"^CNBL nBL VSS 6\.14f$", column, re.M)
    assert re.search(r"^CREF REF VSS 6\.14f$", column, re.M)
    top = gen_array.top()
    assert re.search(r"^CWL7 WL7 VSS 8\.83f$", top, re.M)
