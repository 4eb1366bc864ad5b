"""Block simulations behind the read-path model, at the corner that the header sets."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gen_macro as macro  # noqa: E402
from offset import ERRORS  # noqa: E402

STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the HSPICE-compatible mode of the configuration's runs; ngspice's own mode took about four
# minutes to read the macro (design notes, failure 57)
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hs"]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# the read that the model follows: far row, column 0, of the far bit
READ_ROW = macro.FAR_ROW
READ_COLUMN = 0
RISE_NS = 1.0
EDGE_NS = 0.1
TIMING_STOP_NS = 3.2

# bitline levels around the read, for the read current and the capacitances
BITLINE_DROP_V = 0.05
SWITCH_DROP_V = 0.01
SWITCH_LEVELS_V = 0.8
SWITCH_LEVEL_STEP_V = 0.1
GATE_STEPS = 36
AC_HZ = 1e7


class SimulationError(Exception):
    pass


def standard_cells():
    return STANDARD_CELLS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def run(folder, name, text):
    """Runs one deck in batch mode in folder and returns its log, failing on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(bad[:3]))
    return log


def figures(log):
    """The 'name = number' lines of a log, as floats."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unreadable figure line '{line.strip()}'") from error
    return found


def table(path, columns):
    """A wrdata file as {name: array}; wrdata repeats the scale before every vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"the simulation wrote no {path.name}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is not a table of numbers: {error}") from error
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 3 or not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path.name} holds {data.shape} values for {len(columns)} vectors")
    out = {"scale": data[:, 0]}
    for k, name in enumerate(columns):
        out[name] = data[:, 2 * k + 1]
    return out


# Subcircuit text

def subcircuit(netlist_text, name):
    """Ports and device lines of one subcircuit, continuation lines joined."""
    lines, inside, ports = [], False, None
    for raw in netlist_text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, lines
        if inside:
            lines.append(line.strip())
    raise SimulationError(f"the netlist defines no subcircuit {name}")


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: str


def devices(lines):
    out = []
    for line in lines:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or len(nodes) != 5:
            raise SimulationError(f"unexpected line in the cell: '{line}'")
        parameters = " ".join(word for word in words[1:] if "=" in word)
        out.append(Device(words[0].lower(), *[node.lower() for node in nodes], parameters))
    return out


def shifted_cell(cell, name, open_loop=False):
    """The cell with a source in series with every gate, so a parameter per device shifts its
    threshold: the gate sees its node less shift_<device>, as a threshold higher by that much.
    With open_loop the gates on the storage nodes come out as ports q_in and qb_in."""
    ports, lines = cell
    parts = devices(lines)
    storage = sorted({part.gate for part in parts} - set(ports))
    if len(storage) != 2:
        raise SimulationError(f"the cell has storage nodes {storage}, not two")
    extra = [f"{node}_in" for node in storage] + storage if open_loop else []
    params = " ".join(f"shift_{part.name}=0" for part in parts)
    out = [f".subckt {name} {' '.join(ports + extra)} params: {params}"]
    for part in parts:
        gate = f"{part.gate}_in" if open_loop and part.gate in storage else part.gate
        out.append(f"v{part.name} g_{part.name} {gate} dc {{-shift_{part.name}}}")
        out.append(f"{part.name} {part.drain} g_{part.name} {part.source} {part.body} {part.model} {part.parameters}")
    out.append(f".ends {name}")
    return out, parts, storage


# Cell: read current against word line and bitline, leakage, and the butterfly at read bias

SHIFT_V = 0.01


def cell_deck(header, netlist, vdd, cell):
    read, parts, storage = shifted_cell(cell, "model_cell")
    opened, _, _ = shifted_cell(cell, "model_cell_open", open_loop=True)
    low, high = storage
    cases = ["nominal"] + [part.name for part in parts]
    out = ["* Hacsa read-path model: cell read current, leakage and butterfly",
           f'.include "{header}"', f'.include "{netlist}"', *read, *opened, "",
           "vsupply vdd 0 {vdd}", "vword wl 0 {vdd}", "vbitline_high blb 0 {vdd}",
           f"vsweep sweep 0 0", ""]
    for k, case in enumerate(cases):
        shift = "" if case == "nominal" else f"shift_{case}={SHIFT_V}"
        # read instance: storage node 'low' holds 0, its bitline is read
        out.append(f"vbitline{k} bl{k} 0 {{vdd}}")
        out.append(f"xread{k} bl{k} blb wl vdd 0 model_cell {shift}")
        out.append(f".nodeset v(xread{k}.{low})=0 v(xread{k}.{high})={{vdd}}")
        # butterfly instance: both inverters driven from the sweep
        out.append(f"xbutterfly{k} bl_open blb wl vdd 0 sweep sweep {low}_out{k} {high}_out{k} model_cell_open {shift}")
    out += ["vbitline_open bl_open 0 {vdd}", ""]
    currents = " ".join(f"i(vbitline{k})" for k in range(len(cases)))
    butterfly = " ".join(f"v({low}_out{k}) v({high}_out{k})" for k in range(len(cases)))
    out += [".control",
            f"dc vword 0 {vdd:.4f} {vdd / 90:.6f}",
            f"wrdata word_sweep.txt {currents}",
            f"dc vbitline0 {vdd - 0.6:.4f} {vdd:.4f} 0.01",
            "wrdata bitline_sweep.txt i(vbitline0)",
            f"dc vsweep 0 {vdd:.4f} {vdd / 360:.6f}",
            f"wrdata butterfly.txt {butterfly}",
            ".endc", ".end"]
    return "\n".join(out) + "\n", cases, storage


@dataclass
class CellResult:
    word_volts: numpy.ndarray
    read_current: numpy.ndarray          # A, nominal cell, against the word line at VDD bitlines
    bitline_volts: numpy.ndarray
    bitline_current: numpy.ndarray       # A, nominal cell, word line at VDD, against the bitline
    leakage: float                       # A, one unselected cell into its low node
    sensitivity: dict                    # dI_read / dVth, A/V, by device
    lobes: tuple                         # V, the two lobes of the butterfly
    lobe_sensitivity: tuple              # dSNM_lobe / dVth, by device, for each lobe
    devices: list


def largest_square(x_in, curve_one, curve_two):
    """The two lobes of a butterfly: curve_one is inverter one's output against its input x_in, and
    curve_two inverter two's output against the same input, drawn mirrored. Both are rotated by
    45 degrees and the side of the largest square in each lobe is returned; the read SNM is the
    smaller. A mismatch sample moves the lobes apart, so each keeps its own sensitivities."""
    root = numpy.sqrt(2.0)
    # curve one as points (x, y) = (in, out); curve two mirrored: (x, y) = (out, in)
    u1, v1 = (x_in - curve_one) / root, (x_in + curve_one) / root
    u2, v2 = (curve_two - x_in) / root, (curve_two + x_in) / root
    order1, order2 = numpy.argsort(u1), numpy.argsort(u2)
    u1, v1, u2, v2 = u1[order1], v1[order1], u2[order2], v2[order2]
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not high > low:
        raise SimulationError("the two transfer curves share no range")
    grid = numpy.linspace(low, high, 4001)
    gap = numpy.interp(grid, u1, v1) - numpy.interp(grid, u2, v2)
    lobes = [gap[grid > 0], gap[grid < 0]]
    if any(lobe.size == 0 for lobe in lobes):
        raise SimulationError("the butterfly has only one lobe")
    # the diagonal of a square between the curves is its side times sqrt 2
    return tuple(float(numpy.max(numpy.abs(lobe)) / root) for lobe in lobes)


def cell_block(folder, header, netlist, vdd):
    cell = subcircuit(Path(netlist).read_text(), "hacsa_cell")
    text, cases, storage = cell_deck(header, netlist, vdd, cell)
    run(folder, "cell", text)
    folder = Path(folder)
    word = table(folder / "word_sweep.txt", cases)
    bitline = table(folder / "bitline_sweep.txt", ["nominal"])
    butterfly = table(folder / "butterfly.txt", [f"{case}_{side}" for case in cases for side in ("low", "high")])
    # ngspice counts a source's current into its positive node
    read = {case: -word[case] for case in cases}
    if read["nominal"][-1] <= 0 or read["nominal"][0] <= 0:
        raise SimulationError("the cell draws no read current from its bitline")
    snm = {case: largest_square(butterfly["scale"], butterfly[f"{case}_low"], butterfly[f"{case}_high"])
           for case in cases}
    parts = cases[1:]
    return CellResult(
        word_volts=word["scale"], read_current=read["nominal"],
        bitline_volts=bitline["scale"], bitline_current=-bitline["nominal"],
        leakage=float(read["nominal"][0]),
        sensitivity={p: float((read[p][-1] - read["nominal"][-1]) / SHIFT_V) for p in parts},
        lobes=snm["nominal"],
        lobe_sensitivity=tuple({p: (snm[p][lobe] - snm["nominal"][lobe]) / SHIFT_V for p in parts}
                               for lobe in range(2)),
        devices=devices(cell[1]))


# Column: bitline and data-line capacitance, switch resistance

def column_deck(header, netlist, vdd):
    far_lines = " ".join(["0"] * macro.ROWS)
    out = ["* Hacsa read-path model: bitline and data-line capacitance, column switch",
           f'.include "{header}"', f'.include "{netlist}"',
           f'.include "{ROOT / "circuits" / "hacsa_column.sp"}"', "",
           "vsupply vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0"]
    level = f"{{vdd-{BITLINE_DROP_V}}}"
    # two copies of the far bit: switch closed (bitline with data line) and open (bitline alone)
    for copy, closed in (("closed", True), ("open", False)):
        selects = []
        for c in range(macro.COLUMNS):
            on = closed and c == READ_COLUMN
            selects.append(("high" if on else "low", "low" if on else "high"))
        cs = " ".join(s[0] for s in selects)
        csb = " ".join(s[1] for s in selects)
        out.append(f"vbl_{copy} bl_{copy} 0 dc {level} ac 1")
        out.append(f"vblb_{copy} blb_{copy} 0 dc {level}")
        bitlines = []
        for c in range(macro.COLUMNS):
            if c == READ_COLUMN:
                bl, blb = f"bl_{copy}", f"blb_{copy}"
            else:
                bl, blb = f"bl_{copy}{c}", f"blb_{copy}{c}"
                out.append(f"vbl_{copy}{c} {bl} 0 {{vdd}}")
                out.append(f"vblb_{copy}{c} {blb} 0 {{vdd}}")
            bitlines.append(f"{bl} {blb}")
            out.append(f"xcolumn_{copy}{c} {bl} {blb} {far_lines} vdd 0 hacsa_column")
            for r in range(macro.ROWS):
                q = 0 if r == READ_ROW else 1
                out.append(f".nodeset v(xcolumn_{copy}{c}.xcell{r}.q)={'{vdd}' if q else 0} "
                           f"v(xcolumn_{copy}{c}.xcell{r}.qb)={0 if q else '{vdd}'}")
        # precharges off, write driver off, sense amplifier in its precharge state
        out.append(f"xperiph_{copy} {' '.join(bitlines)} {cs} {csb} high high low low high low q_{copy} vdd 0 hacsa_periph")
    out += [".control",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            "let closed = imag(i(vbl_closed))", "let opened = imag(i(vbl_open))",
            'echo "closed_imag = $&closed"', 'echo "open_imag = $&opened"',
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def switch_deck(header, netlist, vdd):
    """The column switch alone: the data line held just below the bitline, each gate swept in turn."""
    bitlines = ["level"] + ["high"] * (2 * macro.COLUMNS - 1)
    cs = ["gate_n" if c == READ_COLUMN else "low" for c in range(macro.COLUMNS)]
    csb = ["gate_p" if c == READ_COLUMN else "high" for c in range(macro.COLUMNS)]
    low = vdd - SWITCH_LEVELS_V
    out = ["* Hacsa read-path model: column switch conductance",
           f'.include "{header}"', f'.include "{netlist}"', "",
           "vsupply vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0",
           "vlevel level 0 {vdd}", "vgate_n gate_n 0 0", "vgate_p gate_p 0 {vdd}",
           f"vforce xperiph.dl level dc -{SWITCH_DROP_V}",
           f"xperiph {' '.join(bitlines + cs + csb)} high high low low high low q vdd 0 hacsa_periph",
           ".control",
           f"dc vgate_n 0 {vdd:.4f} {vdd / GATE_STEPS:.6f} vlevel {low:.4f} {vdd:.4f} {SWITCH_LEVEL_STEP_V}",
           "wrdata switch_n.txt i(vforce) v(level)",
           f"dc vgate_p 0 {vdd:.4f} {vdd / GATE_STEPS:.6f} vlevel {low:.4f} {vdd:.4f} {SWITCH_LEVEL_STEP_V}",
           "wrdata switch_p.txt i(vforce) v(level)",
           ".endc", ".end"]
    return "\n".join(out) + "\n"


@dataclass
class ColumnResult:
    bitline_farads: float
    dataline_farads: float
    gate_volts: numpy.ndarray          # switch gate sweep, for both tables
    levels: numpy.ndarray              # bitline levels of the tables
    conductance_n: numpy.ndarray       # S, [level, gate], nfet gate swept, pfet off
    conductance_p: numpy.ndarray       # S, [level, gate], pfet gate swept, nfet off

    def conductance(self, gate_n, gate_p, low, high):
        """Switch conductance for its gate voltages, with the two sides at low and high volts.
        The nfet's source is the lower side and the pfet's the higher, so each half is looked up
        at its own source's level, bilinear in the tables."""
        def lookup(table, gate, level):
            rows = numpy.array([numpy.interp(gate, self.gate_volts, row) for row in table])
            return float(numpy.interp(level, self.levels, rows))
        return lookup(self.conductance_n, gate_n, low) + lookup(self.conductance_p, gate_p, high)


def switch_table(path, gates):
    waves = table(path, ["current", "level"])
    count = waves["scale"].size
    if count % gates:
        raise SimulationError(f"{Path(path).name} holds {count} points, not a whole number of gate sweeps")
    shape = (count // gates, gates)
    levels = waves["level"].reshape(shape)[:, 0]
    return waves["scale"][:gates], levels, numpy.abs(waves["current"]).reshape(shape) / SWITCH_DROP_V


def column_block(folder, header, netlist, vdd):
    log = run(folder, "column", column_deck(header, netlist, vdd))
    found = figures(log)
    for name in ("closed_imag", "open_imag"):
        if name not in found:
            raise SimulationError(f"the column deck printed no {name}")
    omega = 2 * numpy.pi * AC_HZ
    total = abs(found["closed_imag"]) / omega
    bitline = abs(found["open_imag"]) / omega
    if not 0 < bitline < total:
        raise SimulationError(f"bitline {bitline:.3g} F and bitline with data line {total:.3g} F make no sense")
    run(folder, "switch", switch_deck(header, netlist, vdd))
    gates = GATE_STEPS + 1
    gate_n, levels_n, table_n = switch_table(Path(folder) / "switch_n.txt", gates)
    gate_p, levels_p, table_p = switch_table(Path(folder) / "switch_p.txt", gates)
    if not (numpy.allclose(gate_n, gate_p) and numpy.allclose(levels_n, levels_p)):
        raise SimulationError("the two switch tables are on different grids")
    if table_n[-1, -1] <= 0 or table_p[-1, 0] <= 0:
        raise SimulationError("the closed column switch conducts nothing")
    return ColumnResult(bitline, total - bitline, gate_n, levels_n, table_n, table_p)


# Word line, column switch and strobe: control, latches and decoders on the far row's real cells

def timing_deck(header, netlist, vdd):
    address = READ_ROW * macro.COLUMNS + READ_COLUMN
    fall = RISE_NS + 5.0
    clock = (f"pwl(0 0 {RISE_NS - EDGE_NS / 2:.3f}n 0 {RISE_NS + EDGE_NS / 2:.3f}n {{vdd}} "
             f"{fall - EDGE_NS / 2:.3f}n {{vdd}} {fall + EDGE_NS / 2:.3f}n 0)")
    levels = {"ce": 1, "we": 0, "data": 0}
    levels.update({f"a{i}": address >> i & 1 for i in range(7)})
    out = ["* Hacsa read-path model: word line, column switch and strobe of one far-row read",
           f'.include "{header}"', f'.include "{netlist}"', f'.include "{standard_cells()}"',
           f'.include "{ROOT / "circuits" / "hacsa_row_decoder.sp"}"', "",
           "vmacro vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", "vlow_bitline low_bitline 0 {vdd-0.1}", "",
           f"vclk clk_source 0 {clock}",
           "xbuffer_clk clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4"]
    for name, level in levels.items():
        out += [f"v{name} {name}_source 0 {'{vdd}' if level else 0}",
                f"xbuffer_{name} {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2"]
    out += ["", "xcontrol clk ce we lclk lclkb wlen wlon wen sae csen pchb dpchb vdd 0 hacsa_control"]
    for i in range(7):
        out.append(f"xlatch_a{i} a{i} lclk lclkb al{i} alb{i} vdd 0 hacsa_latch")
    for i in range(macro.BITS):
        out.append(f"xlatch_d{i} data lclk lclkb di{i} dib{i} vdd 0 hacsa_latch")
    lines = " ".join(f"wl{r}" for r in range(macro.ROWS))
    out.append(f"xrow {' '.join(f'al{i} alb{i}' for i in range(2, 7))} wlen wlon {lines} vdd 0 hacsa_row_decoder")
    out.append("xcolumn_decoder al0 alb0 al1 alb1 csen cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b vdd 0 hacsa_col_decoder")

    wires = [("lclk", macro.LATCH_CLOCK_FF), ("lclkb", macro.LATCH_CLOCK_FF), ("wlen", macro.ENABLE_FF),
             ("wlon", macro.ENABLE_FF)]
    wires += [(f"{n}{i}", macro.ADDRESS_FF) for i in range(7) for n in ("al", "alb")]
    wires += [(f"{n}{i}", macro.DATA_FF) for i in range(macro.BITS) for n in ("di", "dib")]
    wires += [(n, macro.ACROSS_FF) for n in ["pchb", "dpchb", "wen", "sae", "csen"]
              + [f"cs{c}" for c in range(4)] + [f"cs{c}b" for c in range(4)]]
    out += [""] + [f"cwire_{net} {net} 0 {ff:.1f}f" for net, ff in wires]

    # other rows as in the macro, the far bit's four cells on each as their access gates
    out.append("")
    for r in range(macro.FAR_ROW):
        half_ohm = macro.SEGMENT_OHM * macro.BITS / 2
        out += [f"rwl{r}a wl{r} wlm{r} {half_ohm:.1f}", f"cwl{r}a wlm{r} 0 {macro.ACROSS_FF / 2:.1f}f",
                f"xwl_load{r} wlm{r} vdd 0 hacsa_wordline_load",
                f"rwl{r}b wlm{r} wlf{r} {half_ohm:.1f}", f"cwl{r}b wlf{r} 0 {macro.ACROSS_FF / 2:.1f}f",
                f"xfar_low{r} 0 wlf{r} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32",
                f"xfar_high{r} vdd wlf{r} vdd 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32"]

    # far row: one segment for each bit with its four cells, bitlines held precharged
    out.append("")
    previous = f"wl{READ_ROW}"
    ics = []
    for b in range(macro.BITS):
        node = f"wf{b}"
        out += [f"rwf{b} {previous} {node} {macro.SEGMENT_OHM:.2f}", f"cwf{b} {node} 0 {macro.SEGMENT_FF:.2f}f"]
        for c in range(macro.COLUMNS):
            value = macro.far_row_value(macro.COLUMNS * b + c)
            out.append(f"xcell{b}_{c} vdd vdd {node} vdd 0 hacsa_cell")
            ics += [(f"xcell{b}_{c}.q", value), (f"xcell{b}_{c}.qb", 1 - value)]
        previous = node

    # the eight bits' periphery on the select, precharge and strobe lines, a small split on each
    out.append("")
    selects = "cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b"
    for b in range(macro.BITS):
        bitlines = " ".join(["vdd low_bitline"] + ["vdd vdd"] * (macro.COLUMNS - 1))
        out.append(f"xdata_gate{b} di{b} dib{b} wen dw{b} dwb{b} vdd 0 hacsa_data_gate")
        out.append(f"xperiph{b} {bitlines} {selects} pchb dpchb wen dw{b} dwb{b} sae q{b} vdd 0 hacsa_periph")
        out.append(f"cwire_q{b} q{b} 0 10f")
        ics += [(f"xperiph{b}.xsense_stored", 0), (f"xperiph{b}.xsense_stored_b", 1)]

    latches = [("xcontrol.xlatch_ce", 1), ("xcontrol.xlatch_we", 0)]
    latches += [(f"xlatch_a{i}", address >> i & 1) for i in range(7)]
    latches += [(f"xlatch_d{i}", 0) for i in range(macro.BITS)]
    for latch, value in latches:
        ics += [(f"{latch}.stored", value), (f"{latch}.stored_b", 1 - value)]
    out += [""] + [f".ic v({node})={'{vdd}' if value else 0}" for node, value in ics]

    checks = []
    for node, value in ics:
        checks += [f"if v({node})[k] {'lt' if value else 'gt'} half", "let init_errors = init_errors + 1", "end"]
    far = f"wf{macro.FAR_BIT}"
    out += [".control",
            f"tran 5p {TIMING_STOP_NS + RISE_NS:.2f}n 0 10p",
            "let half = v(vdd)[0] / 2", "let init_errors = 0", "let k = 0",
            "while time[k] lt 100p", "let k = k + 1", "end", *checks,
            'echo "init_errors = $&init_errors"',
            f"wrdata timing.txt v(clk) v({far}) v(cs{READ_COLUMN}) v(cs{READ_COLUMN}b) v(sae)",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


@dataclass
class TimingResult:
    time: numpy.ndarray
    word_line: numpy.ndarray     # far bit's far-row word line
    select: numpy.ndarray
    select_b: numpy.ndarray
    strobe: numpy.ndarray
    clock: numpy.ndarray


def timing_block(folder, header, netlist, vdd):
    log = run(folder, "timing", timing_deck(header, netlist, vdd))
    found = figures(log)
    if found.get("init_errors") != 0:
        raise SimulationError(f"the timing deck lost {found.get('init_errors', 'an unknown number of')} initial states")
    waves = table(Path(folder) / "timing.txt", ["clock", "word_line", "select", "select_b", "strobe"])
    time = waves["scale"]
    if numpy.any(numpy.diff(time) <= 0):
        raise SimulationError("the timing deck's time scale is not increasing")
    return TimingResult(time, waves["word_line"], waves["select"], waves["select_b"], waves["strobe"], waves["clock"])
