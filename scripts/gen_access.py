#!/usr/bin/env python3
"""Types out benches/access.sp: write and read timing, split at the strobe, read errors."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchgen as bg

HIGH_NS = 5.0
LOW_NS = 3.0
STEP_PS = 10
ACCESS_LIMIT_NS = 4.5
ALL = (1 << bg.BITS) - 1


def address(row, column):
    return row * bg.COLUMNS + column


def bench():
    far = bg.FAR_ROW
    b = bg.Bench("Hacsa access: write and read timing at the far bit's far-row cell", HIGH_NS, LOW_NS)
    # column 0 is read as 1 and column 1 as 0; the other 31 cells of each hold the opposite
    b.cycles = [
        bg.Cycle(1, 1, address(far, 0), ALL),
        bg.Cycle(1, 1, address(5, 0), 0),
        bg.Cycle(1, 0, address(far, 0), 0, checked=ALL),
        bg.Cycle(1, 1, address(far, 1), 0),
        bg.Cycle(1, 1, address(6, 1), ALL),
        bg.Cycle(1, 0, address(far, 1), 0, checked=ALL),
        bg.Cycle(0, 1, address(far, 0), 0),
        bg.Cycle(1, 0, address(far, 0), 0, checked=ALL),
    ]
    for column in range(bg.COLUMNS):
        for row in range(bg.ROWS):
            value = {0: 0, 1: 1}.get(column, (row + column) % 2)
            b.cells[(bg.FAR_BIT, column, row)] = value
        for bit in range(bg.FAR_BIT):
            b.cells[(bit, column, far)] = {0: 0, 1: 1}.get(column, (far + column) % 2)
    b.q_start = 0
    return b


def main():
    b = bench()
    far_cell = f"xm.xcolumn{bg.FAR_BIT}_{{column}}.{bg.CELL_IN_COLUMN.format(row=bg.FAR_ROW)}"
    periph = f"xm.xperiph{bg.FAR_BIT}"
    probes = ["clk", "vdd_macro", "xm.sae"] + [f"q{i}" for i in range(bg.BITS)]
    probes += [f"{periph}.dl", f"{periph}.dlb"]
    for column in (0, 1):
        cell = far_cell.format(column=column)
        probes += [f"{cell}.q", f"{cell}.qb",
                   f"xm.bl{bg.FAR_BIT}_{column}", f"xm.blb{bg.FAR_BIT}_{column}"]
    saved = probes + [node for node, _ in b.ic_nodes()]

    control = [".control", f"tran {STEP_PS}p {b.stop_ns:.1f}n 0 {bg.MAX_STEP_PS}p",
               "let half = v(vdd_macro)[0] / 2", "let read_errors = 0", "let init_errors = 0"]
    control += b.init_index() + b.init_count("init_errors")

    # writes: CLK pin 50% to the far-bit cell's nodes crossing
    control += ["let write_ns = 0"]
    for n, (k, column) in enumerate(((0, 0), (3, 1))):
        cell = far_cell.format(column=column)
        control += [
            f"meas tran clk_w{n} when v(clk)=$&half rise={k + 1}",
            f"meas tran flip_w{n} when v({cell}.q)=v({cell}.qb) td={b.rise_ns(k) - 0.2:.2f}n",
            f"let t = (flip_w{n} - clk_w{n}) * 1e9",
            "if t > write_ns", "let write_ns = t", "end",
        ]

    # reads: CLK pin 50% to Q 50%, and the split at SAE 50%
    control += ["let access_ns = 0", "let split_mv = 1e6", "let precharge_mv = 0", "let droop_mv = 0"]
    expected = {}
    reads = [k for k, c in enumerate(b.cycles) if c.ce and not c.we]
    stored = {}
    for k, c in enumerate(b.cycles):
        if c.ce and c.we:
            stored[c.address] = c.data
        if c.ce and not c.we:
            expected[k] = stored[c.address]
    for n, k in enumerate(reads):
        column = bg.column_of(b.cycles[k].address)
        value = expected[k]
        previous = expected[reads[n - 1]] if n else b.q_start
        sign = 1 if value >> bg.FAR_BIT & 1 else -1
        control += [f"meas tran clk_r{n} when v(clk)=$&half rise={k + 1}"]
        # rule 4: pairs equal and near VDD at the end of the low phase
        for high, low in ((f"{periph}.dl", f"{periph}.dlb"),
                          (f"xm.bl{bg.FAR_BIT}_{column}", f"xm.blb{bg.FAR_BIT}_{column}")):
            control += [
                f"meas tran pre_h{n} find v({high}) at={b.rise_ns(k) - 0.05:.3f}n",
                f"meas tran pre_l{n} find v({low}) at={b.rise_ns(k) - 0.05:.3f}n",
                f"let d = abs(pre_h{n} - pre_l{n}) * 1e3",
                "if d > precharge_mv", "let precharge_mv = d", "end",
                f"let d = (2 * half - pre_h{n}) * 1e3",
                "if d > droop_mv", "let droop_mv = d", "end",
                f"let d = (2 * half - pre_l{n}) * 1e3",
                "if d > droop_mv", "let droop_mv = d", "end",
            ]
        if n < 2:
            control += [
                f"meas tran sae_r{n} when v(xm.sae)=$&half rise={n + 1}",
                f"meas tran dl_r{n} find v({periph}.dl) at=$&sae_r{n}",
                f"meas tran dlb_r{n} find v({periph}.dlb) at=$&sae_r{n}",
                f"let d = {sign} * (dl_r{n} - dlb_r{n}) * 1e3",
                "if d < split_mv", "let split_mv = d", "end",
            ]
        for bit in range(bg.BITS):
            bit_value = value >> bit & 1
            if bit_value != (previous >> bit & 1):
                edge = "rise" if bit_value else "fall"
                control += [
                    f"meas tran q_r{n}_{bit} when v(q{bit})=$&half {edge}=1 td={b.rise_ns(k) - 0.2:.2f}n",
                    f"let t = (q_r{n}_{bit} - clk_r{n}) * 1e9",
                    "if t > access_ns", "let access_ns = t", "end",
                ]
    # Q at the access limit of every cycle after the first read: read data, held through writes and idle
    held = None
    for k, c in enumerate(b.cycles):
        if c.ce and not c.we:
            held = expected[k]
        if held is None:
            continue
        for bit in range(bg.BITS):
            test = "<" if held >> bit & 1 else ">"
            control += [f"meas tran qv_{k}_{bit} find v(q{bit}) at={b.rise_ns(k) + ACCESS_LIMIT_NS:.3f}n",
                        f"if qv_{k}_{bit} {test} half", "let read_errors = read_errors + 1", "end"]
    control += [
        "let read_errors = read_errors + init_errors",
        'echo "write_ns = $&write_ns"',
        'echo "access_ns = $&access_ns"',
        'echo "split_mv = $&split_mv"',
        'echo "read_errors = $&read_errors"',
        'echo "init_errors = $&init_errors"',
        'echo "precharge_mv = $&precharge_mv"',
        'echo "droop_mv = $&droop_mv"',
        ".endc", ".end",
    ]
    deck = [f"* {b.title}", "* generated by scripts/gen_access.py, do not edit"] + b.netlist()[1:]
    deck += ["", ".save " + " ".join(f"v({n})" for n in saved), ""] + control
    with open("benches/access.sp", "w") as handle:
        handle.write("\n".join(deck) + "\n")


if __name__ == "__main__":
    main()
