"""Lines that the whole-macro decks share: bus names, input buffers, the macro and its loads."""


def bits(name, suffix=""):
    return " ".join(f"{name}{i}{suffix}" for i in range(15, -1, -1))


def input_buffers(supply):
    """Kit buffers on A and D, fed from the bridge nodes a*_s and d*_s."""
    lines = [f"XBa{i} a{i}_s 0 0 {supply} {supply} a{i} sky130_fd_sc_hd__buf_2" for i in range(4)]
    lines += [f"XBd{i} d{i}_s 0 0 {supply} {supply} d{i} sky130_fd_sc_hd__buf_2" for i in range(16)]
    return lines


def macro(load_comment):
    lines = [
        "XSRAM a0 a1 a2 a3 "
        + " ".join(f"d{i}" for i in range(16))
        + " "
        + " ".join(f"q{i}" for i in range(16))
        + " pch_b sae wle rwle VREF VDD 0 trovane_sram16x16",
        "",
        f"* {load_comment}",
    ]
    lines += [f"CQ{i} q{i} 0 5f" for i in range(16)]
    return lines
