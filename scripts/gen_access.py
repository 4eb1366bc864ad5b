#!/usr/bin/env python3
"""Types out benches/access.sp: write and read timing, split at the strobe, the read cut, read errors."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchgen as bg

HIGH_NS = 5.0
LOW_NS = 3.0
FIRST_RISE_NS = 2.0
STEP_PS = 10
ACCESS_LIMIT_NS = 4.5
ALL = (1 << bg.BITS) - 1


def address(row, column):
    return row * bg.COLUMNS + column


def bench():
    far = bg.FAR_ROW
    b = bg.Bench("Hacsa access: write and read timing at the far bit's far-row cell", HIGH_NS, LOW_NS,
                 first_rise_ns=FIRST_RISE_NS)
    # Column 0 is read as 1 and column 3 as 0, and the other 31 cells of each hold the opposite.
    # Each value is read after a write of the opposite value into another row of its column,
    # right after a read of the other value, and after an idle cycle. The half-selected cells of
    # the far row hold the data whose bitlines fall on the side of the data line that must stay
    # high: 0 in columns 1 and 2 for the reads of column 0 and 1 for those of column 3. The two
    # writes that set them between the first two reads flip the far cell and are timed. Every read
    # has its address, CE and WE settle at the setup limit.
    b.cycles = [
        bg.Cycle(1, 1, address(5, 3), ALL),
        bg.Cycle(1, 0, address(far, 3), 0, checked=ALL, late=True),
        bg.Cycle(1, 1, address(far, 1), 0),
        bg.Cycle(1, 1, address(far, 2), 0),
        bg.Cycle(1, 1, address(6, 0), 0),
        bg.Cycle(1, 0, address(far, 0), 0, checked=ALL, late=True),
        bg.Cycle(1, 0, address(far, 3), 0, checked=ALL, late=True),
        bg.Cycle(1, 0, address(far, 0), 0, checked=ALL, late=True),
        bg.Cycle(0, 1, address(far, 3), ALL),
        bg.Cycle(1, 0, address(far, 3), 0, checked=ALL, late=True),
        bg.Cycle(0, 1, address(far, 0), 0),
        bg.Cycle(1, 0, address(far, 0), 0, checked=ALL, late=True),
    ]
    read_value = {0: 1, 3: 0}
    for column in range(bg.COLUMNS):
        for row in range(bg.ROWS):
            if column in read_value:
                value = 1 - read_value[column]
            else:
                value = (row + column) % 2
            b.cells[(bg.FAR_BIT, column, row)] = value
        b.cells[(bg.FAR_BIT, column, far)] = read_value.get(column, 1)
        for bit in range(bg.FAR_BIT):
            b.cells[(bit, column, far)] = read_value.get(column, 1)
    b.q_start = ALL
    # The last low phase is run only until SAE and DPCHB have fallen (0.9 ns after CLK at ss, cold).
    b.stop_after_fall_ns = 1.5
    return b


def worst(name, value, larger=True):
    return [f"let d = {value}", f"if d {'>' if larger else '<'} {name}", f"let {name} = d", "end"]


def main():
    b = bench()
    far_cell = f"xm.xcolumn{bg.FAR_BIT}_{{column}}.{bg.CELL_IN_COLUMN.format(row=bg.FAR_ROW)}"
    periph = f"xm.xperiph{bg.FAR_BIT}"
    tail = f"{periph}.xsense_tail"
    far_word_line = f"xm.wf{bg.FAR_BIT}"
    bitlines = {c: (f"xm.bl{bg.FAR_BIT}_{c}", f"xm.blb{bg.FAR_BIT}_{c}") for c in range(bg.COLUMNS)}
    data_lines = [f"{periph}.dl", f"{periph}.dlb"]
    sense_nodes = [f"{periph}.xsense_{node}" for node in ("sense_dl", "sense_dlb", "x_dl", "x_dlb", "tail")]
    writes = [(k, bg.column_of(c.address)) for k, c in enumerate(b.cycles)
              if c.ce and c.we and bg.row_of(c.address) == bg.FAR_ROW]
    probes = ["vdd_macro", "xm.sae", "xm.dpchb", far_word_line] + [f"q{i}" for i in range(bg.BITS)]
    probes += data_lines + sense_nodes + [f"xm.cs{c}" for c in range(bg.COLUMNS)]
    probes += [f"xm.cs{c}b" for c in range(bg.COLUMNS)] + [n for pair in bitlines.values() for n in pair]
    for column in sorted({column for _, column in writes}):
        cell = far_cell.format(column=column)
        probes += [f"{cell}.q", f"{cell}.qb"]
    probes += b.pins()
    saved = probes + [node for node, _ in b.ic_nodes() if node not in probes]

    control = [".control"] + b.tran(STEP_PS)
    control += ["let half = v(vdd_macro)[0] / 2", "let tenth = v(vdd_macro)[0] / 10",
                "let near_top = v(vdd_macro)[0] - tenth", "let read_errors = 0", "let init_errors = 0"]
    control += b.init_index() + b.init_count("init_errors")

    # writes: CLK pin 50% to the far-bit cell's nodes crossing
    control += ["let write_ns = 0"]
    for n, (k, column) in enumerate(writes):
        cell = far_cell.format(column=column)
        control += [
            f"meas tran clk_w{n} when v(clk)=$&half rise=1 td={b.rise_ns(k) - 0.3:.2f}n",
            f"meas tran flip_w{n} when v({cell}.q)=v({cell}.qb) td={b.rise_ns(k) - 0.2:.2f}n",
            *worst("write_ns", f"(flip_w{n} - clk_w{n}) * 1e9"),
        ]

    # rule 7: no bitline, data line or sense node more than 100 mV above VDD, anywhere in the run
    control += ["let overshoot_mv = -1e6"]
    for n, node in enumerate([n for pair in bitlines.values() for n in pair] + data_lines + sense_nodes):
        control += [f"meas tran top{n} max v({node}) from=1n to={b.stop_ns:.1f}n",
                    *worst("overshoot_mv", f"(top{n} - 2 * half) * 1e3")]

    # reads: CLK pin 50% to Q 50%, the split at SAE 50%, the cut ahead of the tail
    control += ["let access_ns = 0", "let split_mv = 1e6", "let precharge_mv = 0", "let droop_mv = 0",
                "let wl_cut_lead_ns = 1e3", "let switch_cut_lead_ns = 1e3", "let half_select_swing_mv = 0",
                "let dl_precharge_after_strobe_ns = 1e3", "let resolved_split_100ps_mv = 1e6",
                "let resolved_split_200ps_mv = 1e6"]
    stored = {}
    for (bit, column, row), value in b.cells.items():
        if row == bg.FAR_ROW:
            address_value = address(row, column)
            stored[address_value] = stored.get(address_value, 0) | value << bit
    expected = {}
    for k, c in enumerate(b.cycles):
        if c.ce and c.we:
            stored[c.address] = c.data
        if c.ce and not c.we:
            expected[k] = stored[c.address]
    reads = sorted(expected)
    for n, k in enumerate(reads):
        column = bg.column_of(b.cycles[k].address)
        value = expected[k]
        previous = expected[reads[n - 1]] if n else b.q_start
        sign = 1 if value >> bg.FAR_BIT & 1 else -1
        td = f"td={b.rise_ns(k) - 0.3:.2f}n"
        control += [f"meas tran clk_r{n} when v(clk)=$&half rise=1 {td}"]

        # rule 4: pairs equal and near VDD at the end of the low phase
        for high, low in (tuple(data_lines), bitlines[column]):
            control += [
                f"meas tran pre_h{n} find v({high}) at={b.rise_ns(k) - 0.05:.3f}n",
                f"meas tran pre_l{n} find v({low}) at={b.rise_ns(k) - 0.05:.3f}n",
                *worst("precharge_mv", f"abs(pre_h{n} - pre_l{n}) * 1e3"),
                *worst("droop_mv", f"(2 * half - pre_h{n}) * 1e3"),
                *worst("droop_mv", f"(2 * half - pre_l{n}) * 1e3"),
            ]

        # split at the strobe and as the latch resolves; word line and switch off before the tail falls
        control += [
            f"meas tran sae_r{n} when v(xm.sae)=$&half rise=1 {td}",
            f"meas tran dl_r{n} find v({periph}.dl) at=$&sae_r{n}",
            f"meas tran dlb_r{n} find v({periph}.dlb) at=$&sae_r{n}",
            *worst("split_mv", f"{sign} * (dl_r{n} - dlb_r{n}) * 1e3", larger=False),
        ]
        for delay in (100, 200):
            control += [
                f"let t_r{n}_{delay} = sae_r{n} + {delay}e-12",
                f"meas tran dl_r{n}_{delay} find v({periph}.dl) at=$&t_r{n}_{delay}",
                f"meas tran dlb_r{n}_{delay} find v({periph}.dlb) at=$&t_r{n}_{delay}",
                *worst(f"resolved_split_{delay}ps_mv", f"{sign} * (dl_r{n}_{delay} - dlb_r{n}_{delay}) * 1e3",
                       larger=False),
            ]
        control += [
            f"meas tran tail_r{n} when v({tail})=$&near_top fall=1 {td}",
            f"meas tran wl_low_r{n} when v({far_word_line})=$&tenth fall=1 {td}",
            f"meas tran cs_low_r{n} when v(xm.cs{column})=$&tenth fall=1 {td}",
            f"meas tran csb_high_r{n} when v(xm.cs{column}b)=$&near_top rise=1 {td}",
            *worst("wl_cut_lead_ns", f"(tail_r{n} - wl_low_r{n}) * 1e9", larger=False),
            *worst("switch_cut_lead_ns", f"(tail_r{n} - cs_low_r{n}) * 1e9", larger=False),
            *worst("switch_cut_lead_ns", f"(tail_r{n} - csb_high_r{n}) * 1e9", larger=False),
        ]

        # stages of the access: far word line up, SAE, the regenerating sense node at VDD/2
        falling = "sense_dl" if sign > 0 else "sense_dlb"
        control += [
            f"meas tran wl_up_r{n} when v({far_word_line})=$&half rise=1 {td}",
            f"meas tran decision_r{n} when v({periph}.xsense_{falling})=$&half fall=1 {td}",
        ]

        # rule 7: the amplifier is reset before the data-line precharge turns on
        control += [
            f"meas tran sae_low_r{n} when v(xm.sae)=$&tenth fall=1 td={b.rise_ns(k):.3f}n",
            f"meas tran dpchb_on_r{n} when v(xm.dpchb)=$&near_top fall=1 td={b.rise_ns(k):.3f}n",
            *worst("dl_precharge_after_strobe_ns", f"(dpchb_on_r{n} - sae_low_r{n}) * 1e9", larger=False),
        ]
        for other in range(bg.COLUMNS):
            if other == column:
                continue
            for line in bitlines[other]:
                name = f"low_r{n}_{line.replace('.', '_')}"
                control += [
                    f"meas tran {name} min v({line}) from={b.rise_ns(k):.3f}n to={b.fall_ns(k):.3f}n",
                    *worst("half_select_swing_mv", f"(2 * half - {name}) * 1e3"),
                ]

        for bit in range(bg.BITS):
            bit_value = value >> bit & 1
            if bit_value != (previous >> bit & 1):
                edge = "rise" if bit_value else "fall"
                control += [
                    f"meas tran q_r{n}_{bit} when v(q{bit})=$&half {edge}=1 td={b.rise_ns(k) - 0.2:.2f}n",
                    *worst("access_ns", f"(q_r{n}_{bit} - clk_r{n}) * 1e9"),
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
    control += ["let read_errors = read_errors + init_errors"]
    for figure in ("write_ns", "access_ns", "split_mv", "read_errors", "init_errors", "precharge_mv",
                   "droop_mv", "wl_cut_lead_ns", "switch_cut_lead_ns", "half_select_swing_mv", "overshoot_mv",
                   "dl_precharge_after_strobe_ns", "resolved_split_100ps_mv", "resolved_split_200ps_mv"):
        control.append(f'echo "{figure} = ${"&"}{figure}"')
    control += b.pin_timing()
    control += [".endc", ".end"]
    deck = [f"* {b.title}", "* generated by scripts/gen_access.py, do not edit"] + b.netlist()[1:]
    deck += ["", ".save " + " ".join(f"v({n})" for n in saved), ""] + control
    with open("benches/access.sp", "w") as handle:
        handle.write("\n".join(deck) + "\n")


if __name__ == "__main__":
    main()
