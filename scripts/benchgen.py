"""Shared pieces of the macro testbenches: stimulus, buffers, loads and initial state."""

from dataclasses import dataclass, field

BITS = 8
ROWS = 32
COLUMNS = 4
FAR_ROW = ROWS - 1
FAR_BIT = BITS - 1
ADDRESS_BITS = 7

EDGE_NS = 0.1

# ngspice caps its time step at the print step unless a larger maximum is given. The edges
# set their own steps, so 400 ps only bounds the quiet parts of a cycle.
MAX_STEP_PS = 400
# Input timing at the sources, taken at the 50% points of their 100 ps edges. The kit buffers
# in front of the pins delay CLK and the other inputs by different amounts, so these were set from
# the pin timing that the benches measure (setup_ns and hold_ns, CLK pin 50% to input pin 50%):
# each input moves at most 0.5 ns after the CLK pin's edge and settles at most 0.5 ns before it
# (latest setup 0.5073 ns at ss, -40 C with 0.40 ns here, .ci/run of 152cf20).
HOLD_SOURCE_NS = 0.51
SETUP_SOURCE_NS = 0.39

# instance and node names inside the blocks, for .ic and probes. The periphery of a bit is
# simulated from its extracted netlist, which is flat: the sense amplifier's node x/n is x_n there.
CELL_IN_COLUMN = "xcell{row}"
CELL_IN_LITE = "xcell"
LATCH_STATE = ("stored", "stored_b")
SENSE_STATE = ("xsense_stored", "xsense_stored_b")
# The data lines, the sense amplifier's precharged nodes and the SR latch inputs are set as well,
# so the transient starts from their low-phase levels.
SENSE_HIGH = ("dl", "dlb", "xsense_sense_dl", "xsense_sense_dlb", "xsense_x_dl", "xsense_x_dlb", "xsense_tail",
              "xsense_set_b", "xsense_reset_b")
SENSE_LOW = ("xsense_set", "xsense_reset")
CONTROL_LATCHES = ("xlatch_ce", "xlatch_we")
# control lines and clock nodes in the low phase
LOW_PHASE = [("lclk", 0), ("lclkb", 1), ("wlen", 0), ("wlon", 1), ("wen", 0), ("sae", 0), ("csen", 0),
             ("pchb", 0), ("dpchb", 0)]
LOW_PHASE_CONTROL = [("clki", 0), ("clkib", 1), ("clk1b_latch", 1), ("clk1b_precharge", 1), ("row_quiet", 1),
                     ("bit_quiet", 1), ("read", 0), ("read_b", 1), ("cut", 0), ("cut_b", 1), ("strobe_b", 1),
                     ("fixed_wlon", 1), ("tracking_clock_b", 1), ("tracking_wl", 0), ("tracking_bl", 1),
                     ("xtracking_column.bl_far", 1), ("tracking_sense", 0), ("tracking_trip_b", 1), ("tracking_trip", 0)]

INCLUDES = [
    "../circuits/hacsa_periph.sp",
    "../circuits/hacsa_column.sp",
    "../circuits/hacsa_row_decoder.sp",
    "../circuits/hacsa_macro.sp",
]
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def transient(step_ps, stop_ns, max_step_ps, start=""):
    """Control lines that run a transient, stop the deck if it ends early and print its time points."""
    return [f"tran {step_ps}p {stop_ns:.1f}n 0 {max_step_ps}p {start}".rstrip(),
            "let last = length(time) - 1",
            f"if time[last] < {stop_ns * 0.999:.4f}n",
            'echo "error: the transient stopped at $&time[$&last] s"',
            "quit 1",
            "end",
            "let points = length(time)",
            'echo "transient time points: $&points"']


@dataclass
class Cycle:
    ce: int
    we: int
    address: int
    data: int
    checked: int = 0  # bits of Q that this read must return
    late: bool = False  # inputs settle at the setup limit instead of moving at the hold limit


def row_of(address):
    return address >> 2


def column_of(address):
    return address & 3


def checkerboard(address, inverse=False):
    """Physical checkerboard: each bit is the parity of its row and physical column."""
    word = 0
    for bit in range(BITS):
        value = (row_of(address) + COLUMNS * bit + column_of(address)) % 2
        word |= (value ^ int(inverse)) << bit
    return word


@dataclass
class Bench:
    title: str
    high_ns: float
    low_ns: float
    first_rise_ns: float = 3.0
    cycles: list = field(default_factory=list)
    cells: dict = field(default_factory=dict)  # (bit, column, row) -> stored value at t = 0
    q_start: int = 0
    stop_after_fall_ns: float = None  # end the run this long after the last falling edge

    @property
    def period_ns(self):
        return self.high_ns + self.low_ns

    def rise_ns(self, k):
        return self.first_rise_ns + k * self.period_ns

    def fall_ns(self, k):
        return self.rise_ns(k) + self.high_ns

    @property
    def stop_ns(self):
        if self.stop_after_fall_ns is not None:
            return self.fall_ns(len(self.cycles) - 1) + self.stop_after_fall_ns
        return self.rise_ns(len(self.cycles))

    def _pwl(self, values):
        points = [(0.0, values[0])]
        for k in range(1, len(values)):
            if values[k] != values[k - 1]:
                if self.cycles[k].late:
                    start = self.rise_ns(k) - SETUP_SOURCE_NS - EDGE_NS / 2
                else:
                    start = self.rise_ns(k - 1) + HOLD_SOURCE_NS - EDGE_NS / 2
                points.append((start, values[k - 1]))
                points.append((start + EDGE_NS, values[k]))
        text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
        return f"pwl({text})"

    def _clock(self):
        points = [(0.0, 0)]
        for k in range(len(self.cycles)):
            rise = self.rise_ns(k) - EDGE_NS / 2
            fall = self.fall_ns(k) - EDGE_NS / 2
            points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
        text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
        return f"pwl({text})"

    def sources(self):
        """Level of every input pin in each cycle."""
        sources = {"ce": [c.ce for c in self.cycles], "we": [c.we for c in self.cycles]}
        for i in range(ADDRESS_BITS):
            sources[f"a{i}"] = [(c.address >> i) & 1 for c in self.cycles]
        for i in range(BITS):
            sources[f"d{i}"] = [(c.data >> i) & 1 for c in self.cycles]
        return sources

    def pin_timing(self):
        """Control lines that measure, at the macro's pins, how long before the CLK pin's 50% edge
        each late input settles (setup_ns) and how long after it every other input moves (hold_ns),
        50% to 50%, and print the largest of each. Needs half, and the pins saved."""
        # A measure that finds nothing keeps the -1 it starts from, and the run stops with an error.
        out = []
        labels = []
        for k in range(len(self.cycles)):
            labels.append(f"clk_pin{k}")
            out.append(f"meas tran clk_pin{k} when v(clk)=$&half rise=1 td={self.rise_ns(k) - 0.3:.3f}n")
        late, moving = [], []
        for name, values in self.sources().items():
            for k in range(1, len(values)):
                if values[k] == values[k - 1]:
                    continue
                edge = "rise" if values[k] else "fall"
                label = f"pin_{name}_{k}"
                labels.append(label)
                out.append(f"meas tran {label} when v({name})=$&half {edge}=1 td={self.rise_ns(k - 1) + 0.1:.3f}n")
                if self.cycles[k].late:
                    late.append(f"(clk_pin{k} - {label}) * 1e9")
                else:
                    moving.append(f"({label} - clk_pin{k - 1}) * 1e9")
        out = [f"let {label} = -1" for label in labels] + out
        out.append("let pin_missing = 0")
        for label in labels:
            out += [f"if {label} < 0", "let pin_missing = pin_missing + 1", "end"]
        out += ["if pin_missing > 0", 'echo "error: $&pin_missing pin crossings not found"', "quit 1", "end"]
        for figure, terms in (("setup_ns", late), ("hold_ns", moving)):
            if not terms:
                continue
            out.append(f"let {figure} = {terms[0]}")
            for term in terms[1:]:
                out += [f"let d = {term}", f"if d > {figure}", f"let {figure} = d", "end"]
            out.append(f'echo "{figure} = ${"&"}{figure}"')
        return out

    def pins(self):
        return ["clk"] + list(self.sources())

    def ic_nodes(self):
        """Every node that is set with .ic, with its level (1 = VDD)."""
        nodes = []
        for (bit, column, row), value in sorted(self.cells.items()):
            if bit == FAR_BIT:
                cell = f"xm.xcolumn{bit}_{column}.{CELL_IN_COLUMN.format(row=row)}"
            else:
                cell = f"xm.xcolumn{bit}_{column}.{CELL_IN_LITE}"
            nodes += [(f"{cell}.q", value), (f"{cell}.qb", 1 - value)]
        first = self.cycles[0]
        # each input latch, its outputs and its pin, at the first cycle's value
        for pin, output, count, word in (("a", "al", ADDRESS_BITS, first.address), ("d", "di", BITS, first.data)):
            for i in range(count):
                value = (word >> i) & 1
                nodes += [(f"xm.xlatch_{pin}{i}.{LATCH_STATE[0]}", value),
                          (f"xm.xlatch_{pin}{i}.{LATCH_STATE[1]}", 1 - value),
                          (f"xm.{output}{i}", value), (f"xm.{output}b{i}", 1 - value), (f"{pin}{i}", value)]
        for latch, value in zip(CONTROL_LATCHES, (first.ce, first.we)):
            nodes += [(f"xm.xcontrol.{latch}.{LATCH_STATE[0]}", value),
                      (f"xm.xcontrol.{latch}.{LATCH_STATE[1]}", 1 - value)]
        # The transient starts from these values alone, so the macro's input pins start at
        # their first levels too, and the latches do not see a false edge while the bench's
        # buffers come up.
        nodes += [("clk", 0), ("ce", first.ce), ("we", first.we)]
        # Nodes that start at 0 V come up through the latch clock's pfets, and at fs, 125 C the
        # half-open latches then dragged every high stored_b to VDD/2. The control lines and the
        # latch outputs therefore start at their low-phase levels.
        nodes += [(f"xm.{net}", level) for net, level in LOW_PHASE]
        nodes += [(f"xm.xcontrol.{net}", level) for net, level in LOW_PHASE_CONTROL]
        for i in range(BITS):
            value = (self.q_start >> i) & 1
            nodes += [(f"xm.xperiph{i}.{SENSE_STATE[0]}", value),
                      (f"xm.xperiph{i}.{SENSE_STATE[1]}", 1 - value)]
            nodes += [(f"xm.xperiph{i}.{node}", 1) for node in SENSE_HIGH]
            nodes += [(f"xm.xperiph{i}.{node}", 0) for node in SENSE_LOW]
        return nodes

    def netlist(self):
        out = [f"* {self.title}"]
        for path in INCLUDES:
            out.append(f".include {path}")
        out.append(f".include {STANDARD_CELLS}")
        out.append("")
        out.append("* A device whose terminal voltages moved less than the tolerances keeps its last evaluation.")
        out.append("* The access run at tt took 27% less CPU, its figures within 0.15% (design notes, run time).")
        out.append(".option bypass=1")
        out.append("")
        out.append("* supplies: the macro's own, and the bench's buffers and loads")
        out.append("vmacro vdd_macro 0 {vdd}")
        out.append("vbench vdd_bench 0 {vdd}")
        out.append("")
        out.append("* Under uic every node without an .ic value starts at 0 V, the internal body nodes of the kit's")
        out.append("* pfets too (its models have rbodymod=1), which charge to VDD through the body resistors in")
        out.append("* well under a picosecond. Two breakpoints 1 fs apart hold ngspice's first steps to 0.1 fs, so")
        out.append("* that charge is followed rather than jumped (design notes, failure 57).")
        out.append("vstart start_breaks 0 pwl(0 0 1f 0 2f 0)")
        out.append("")
        out.append("* inputs through kit buffers, 100 ps source edges")
        out.append(f"vclk clk_source 0 {self._clock()}")
        out.append("xbuffer_clk clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4")
        for name, values in self.sources().items():
            out.append(f"v{name} {name}_source 0 {self._pwl(values)}")
            out.append(f"xbuffer_{name} {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")
        out.append("")
        out.append("* outputs: a flip-flop D pin and 10 fF of wire each")
        for i in range(BITS):
            out.append(f"xload_q{i} 0 q{i} 0 0 vdd_bench vdd_bench open_q{i} sky130_fd_sc_hd__dfxtp_1")
            out.append(f"cwire_q{i} q{i} 0 10f")
        out.append("")
        pins = (["clk", "ce", "we"] + [f"a{i}" for i in range(ADDRESS_BITS)]
                + [f"d{i}" for i in range(BITS)] + [f"q{i}" for i in range(BITS)])
        out.append("xm " + " ".join(pins) + " vdd_macro 0 hacsa_macro")
        out.append("")
        out.append("* cells and latches start in a known state")
        for node, value in self.ic_nodes():
            out.append(f".ic v({node})={'{vdd}' if value else '0'}")
        return out

    def tran(self, step_ps):
        """Control lines that run the transient from the .ic values and stop the deck if it ends early."""
        return transient(step_ps, self.stop_ns, MAX_STEP_PS, "uic")

    @staticmethod
    def init_index(after_ps=100):
        """Control lines that set k to the first time point at least `after_ps` into the run.
        The time steps are not uniform, because ngspice's interpolated output misbehaves once the
        step may exceed the print step. The loop is bounded by the vector's length."""
        return ["let k = 0", "let last = length(time) - 1",
                "while k < last", f"if time[k] ge {after_ps}p", "break", "end", "let k = k + 1", "end"]

    def init_check(self, filename):
        """Control lines that print every .ic node at the time point k."""
        out = []
        names = [node for node, _ in self.ic_nodes()]
        chunk = 8
        for start in range(0, len(names), chunk):
            vectors = " ".join(f"v({n})[k]" for n in names[start:start + chunk])
            redirect = ">" if start == 0 else ">>"
            out.append(f"print time[k] {vectors} {redirect} {filename}")
        return out

    def init_count(self, counter):
        """Control lines that add every .ic node not holding its level at the time point k."""
        out = []
        for node, value in self.ic_nodes():
            test = "<" if value else ">"
            out += [f"if v({node})[k] {test} half", f"let {counter} = {counter} + 1", "end"]
        return out

    def ic_table(self):
        return [{"node": node, "level": value} for node, value in self.ic_nodes()]
