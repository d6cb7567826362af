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



def read_check(reads, counter):
    """Control lines that compare Q with the expected word x at each rise of chk and count misses.
    A read whose chk edge never comes counts all 16 bits as failing."""
    return [
        "let k = 1",
        f"while k <= {reads}",
        "  let tchk = -1",
        "  meas tran tchk when v(chk)=half rise=$&k",
        "  if tchk < 0",
        "    echo no chk edge for read $&k, its 16 bits count as failing",
        f"    let {counter} = {counter} + 16",
        "  else",
        "    let ts = tchk + 1.25n",
        "    let row = 0",
        "    let weight = 1",
        "    let i = 0",
        "    while i < 4",
        "      meas tran va find v(addr$&i) at=$&ts",
        "      if va > half",
        "        let row = row + weight",
        "      end",
        "      let weight = weight * 2",
        "      let i = i + 1",
        "    end",
        "    let i = 0",
        "    while i < 16",
        "      meas tran vq find v(q$&i) at=$&ts",
        "      meas tran vx find v(x$&i) at=$&ts",
        "      if (vq > half) ne (vx > half)",
        f"        let {counter} = {counter} + 1",
        "        echo failing address $&row bit $&i in read $&k",
        "      end",
        "      let i = i + 1",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
    ]
