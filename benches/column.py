#!/usr/bin/env python3
"""Types out the column benches (column.sp at 40 MS/s, column60.sp at 60 MS/s, power.sp, gates.sp)
and their frame files.

The sequence: write the complement of a pattern with eight zeros, write the pattern over it, read
back the rows written 1 together (8), the rows written 0 together (0) and all rows at once (8), write
all ones, then the 17 counts in an order that holds 0 to 16 (the first 16 follows the write, which
reads 0), 16 to 0, 0 to 15, 16 to 15, and 11 and 8 each after 0 and after 16.
"""
import math
import os

ROWS = 16
CYCLES = 6                      # clock cycles a conversion, both edges used
T0 = 1e-9                       # first rising clock edge
RESET_RISE = 6e-9               # RST_N's release, before the rising edge it is first sampled on
EDGE = 50e-12                   # rise and fall of every stimulus
PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1]
COUNTS = [16, 0, 15, 16, 15, 0, 11, 16, 11, 0, 8, 16, 8, 5, 13, 2, 9, 14, 1, 7, 12, 3, 10, 6, 4]
WRITE_SLOT = 1.5e-9             # time for one row's write
WRITE_START = 0.5e-9            # first write after the slot's edge
GATES_COUNTS = [16, 15, 16, 1]  # after the first frame's 0


def first_edge(period):
    """The k0 edge of the first conversion that reports: the synchroniser passes the release on the
    second edge after RST_N rises, that edge is a k0, and the frame it starts gives no DONE."""
    sampled = math.ceil((RESET_RISE + EDGE - T0) / period)
    return sampled + 1 + CYCLES


def write_slots(period):
    """Conversion slots that one write of every row spans."""
    return math.ceil((WRITE_START + ROWS * WRITE_SLOT) / (CYCLES * period))


def schedule(period):
    """Slots of one conversion each: the rows active and the code expected, and the writes."""
    writes = write_slots(period)
    slots = [("write", None)] * writes                                   # pattern over its complement
    # Read back the rows of each value together: a 1 that failed to write can only lower the count of
    # 8 and a 0 only raise the count of 0, so two conversions show every cell as row-by-row reads do.
    ones = {row for row in range(ROWS) if PATTERN[row]}
    slots += [(ones, len(ones)), (set(range(ROWS)) - ones, 0)]
    slots += [(set(range(ROWS)), sum(PATTERN))]                           # all rows at once
    slots += [("write", None)] * writes                                   # all ones
    for index, count in enumerate(COUNTS):
        start = (5 * index) % ROWS
        slots.append(({(start + k) % ROWS for k in range(count)}, count))
    return slots


def pwl(points):
    """PWL text from (time, level) steps, each level held until the next step's edge."""
    text, level = [], None
    for time, value in points:
        if value == level:
            continue
        if level is None:
            text.append(f"0 {value}")
        else:
            text.append(f"{time * 1e9:.4f}n {level}")
            text.append(f"{(time + EDGE) * 1e9:.4f}n {value}")
        level = value
    return "pwl(" + " ".join(text) + ")"


def deck(rate):
    period = 1 / (rate * CYCLES)
    slots = schedule(period)
    edge = lambda k: T0 + k * period
    start = lambda slot: edge(first_edge(period) + CYCLES * slot)
    t_stop = start(len(slots)) + 1.5 * period

    # writes: the complement before slot 0, the pattern from slot 0, all ones from the later write slots
    writes = [(T0 + WRITE_START + row * WRITE_SLOT, row, 1 - PATTERN[row]) for row in range(ROWS)]
    later = [k for k, (rows, _) in enumerate(slots) if rows == "write" and (k == 0 or slots[k - 1][0] != "write")]
    writes += [(start(later[0]) + WRITE_START + row * WRITE_SLOT, row, PATTERN[row]) for row in range(ROWS)]
    writes += [(start(later[1]) + WRITE_START + row * WRITE_SLOT, row, 1) for row in range(ROWS)]

    lines = [
        f"rigmac column at {rate / 1e6:g} MS/s: pattern written and read back, then the 17 counts",
        "* Typed out by benches/column.py; edit that script, not this file.",
        ".include ../ip/rigmac_column.sp",
        "",
        "* SUPPLY AND REFERENCES",
        "VDD vdd 0 {vdd}",
        *references("vdd"),
        "",
        *column_instance("_a", "vdd"),
        "",
        *clock_and_reset(period, "vdd"),
        "XCMPBUF cmp_l cmp vdd 0 sg13g2_buf_1",
        "",
        "* SAR LOGIC",
        "* din = {CMP, RST_N, CLK}, dout = {DONE, CODE[4:0], LATCH, RSTX, B[4:0]}, MSB first.",
        "AIN [cmp_l rst_n clk] [cmp_d rst_n_d clk_d] to_digital",
        "ASAR [cmp_d rst_n_d clk_d]",
        "+ [done_d code4_d code3_d code2_d code1_d code0_d latch_d rstx_d b4_d b3_d b2_d b1_d b0_d] sar_logic",
        "AOUT [done_d code4_d code3_d code2_d code1_d code0_d latch_d rstx_d b4_d b3_d b2_d b1_d b0_d]",
        "+ [done_a code4_a code3_a code2_a code1_a code0_a latch_a0 rstx_a0 b4_a0 b3_a0 b2_a0 b1_a0 b0_a0] to_analog",
        "XDONE done done_a vdd 0 sg13g2_buf_1",
        *logic_delays(),
    ]
    lines += [f"XCODE{bit} code{bit} code{bit}_a vdd 0 sg13g2_buf_1" for bit in range(5)]
    lines += [
        "* Bridge and d_cosim delays default to 1 ns; the real delay comes from the kit cells above.",
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p",
        '.model sar_logic d_cosim simulation="$ROOT/build/cosim/rigmac_sar_cosim.so" delay=10p',
        "",
        "* ROW DRIVERS",
        "* Activation changes at the clock edge that starts a conversion; kit inverters sized for a row",
        "* of sixteen columns drive the lines.",
    ]
    for row in range(ROWS):
        steps = [(0, "{vdd}")]
        for k, (rows, _) in enumerate(slots):
            active = rows != "write" and row in rows
            steps.append((start(k), "0" if active else "{vdd}"))
        lines.append(f"VA{row} ain{row} 0 {pwl(steps)}")
        lines.append(f"XIA{row} act{row} ain{row} vdd 0 sg13g2_inv_4")
    lines += ["", "* WRITES", "* Word-line pulses of 1 ns, bit lines set 0.2 ns before and held high between writes."]
    for row in range(ROWS):
        steps = [(0, "{vdd}")]
        for time, target, _ in sorted(writes):
            if target == row:
                steps += [(time + 0.2e-9, "0"), (time + 1.2e-9, "{vdd}")]
        lines.append(f"VW{row} win{row} 0 {pwl(steps)}")
        lines.append(f"XIW{row} wl{row} win{row} vdd 0 sg13g2_inv_1")
    bl_steps, blb_steps = [(0, "0")], [(0, "0")]
    for time, _, value in sorted(writes):
        bl_steps += [(time, "0" if value else "{vdd}"), (time + 1.4e-9, "0")]
        blb_steps += [(time, "{vdd}" if value else "0"), (time + 1.4e-9, "0")]
    lines += [
        f"VBL blin 0 {pwl(bl_steps)}",
        f"VBLB blbin 0 {pwl(blb_steps)}",
        "XIBL bl blin vdd 0 sg13g2_inv_2",
        "XIBLB blb blbin vdd 0 sg13g2_inv_2",
        "",
        *start_state(weight=0),
        "",
        "* reltol 1e-4: at 1e-3 the solver crossed each decision in 50 to 100 ps steps, as long as the",
        "* decision itself, and the latch resolved on a step's error (design notes, the solver's step).",
        "* KLU: with the default sparse solver the factorisation took 20 times as long at ss_cold, on the",
        "* same steps (design notes, the column decks' solver).",
        ".option reltol=1e-4 klu",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save done code0 code1 code2 code3 code4 clk cmp xcol.x xcol.xr xcol.sl xcol.vbn xcol.xcore.mi xcol.rstx"
        " xcol.b0 xcol.b1 xcol.b2 xcol.b3 xcol.b4",
        f"tran 0.1n {t_stop * 1e9:.3f}n",
        *probes(mi=True),
        "wrdata column.txt done code0 code1 code2 code3 code4 clk cmp x xr sl vbn mi rstx b0 b1 b2 b3 b4",
        ".endc",
        ".end",
    ]

    frames = [f"# {rate / 1e6:g} MS/s: DONE window (ns) and the code it must carry, typed out by benches/column.py"]
    for k, (rows, code) in enumerate(slots):
        frames.append(frame_line(start(k + 1), period, code if code is not None else 0))
    return "\n".join(lines) + "\n", "\n".join(frames) + "\n"


def frame_line(done_edge, period, code):
    """A frame line: the window that holds DONE's rise, from a quarter period before the k0 edge to
    half a period after it, and the code DONE must carry."""
    return f"{(done_edge - period / 4) * 1e9:.3f} {(done_edge + period / 2) * 1e9:.3f} {code}"


def logic_delays():
    """Kit cells between the bridges and the column, one for each cell that the synthesised netlist
    puts between the clock and the output: RSTX from a clock gate, LATCH from a NOR of the clock (a
    buffer here, as the bridge cannot invert), and B from a register on RSTX, whose clock-to-output a
    delay gate and a buffer stand for. They lead the synthesised netlist in the column (design notes,
    the kit-cell logic's timing in the d_cosim decks)."""
    lines = [
        "* LOGIC DELAYS",
        "* The bridges switch 10 ps after the clock; these cells give each output the kit-cell logic's delay.",
        "XDRSTX rstx_a rstx_a0 vdd vdd 0 sg13g2_lgcp_1",
        "XDLATCH latch_a latch_a0 vdd 0 sg13g2_buf_1",
    ]
    for bit in range(5):
        lines += [
            f"XDB{bit}G b{bit}_g b{bit}_a0 vdd vdd 0 sg13g2_lgcp_1",
            f"XDB{bit}D b{bit}_q b{bit}_g vdd 0 sg13g2_dlygate4sd1_1",
            f"XDB{bit}Q b{bit}_a b{bit}_q vdd 0 sg13g2_buf_1",
        ]
    return lines


def probes(mi):
    """Vectors named for wrdata: the column's X, XR, SL, VBN, MI, RSTX and trial code."""
    lines = ["let x = v(xcol.x)", "let xr = v(xcol.xr)", "let sl = v(xcol.sl)", "let vbn = v(xcol.vbn)"]
    if mi:
        lines.append("let mi = v(xcol.xcore.mi)")
    lines.append("let rstx = v(xcol.rstx)")
    lines += [f"let b{bit} = v(xcol.b{bit})" for bit in range(5)]
    return lines


def start_state(weight):
    """Initial conditions: every cell holding the weight given, the comparator's two SR latches in
    their reset state (EVAL low, CMP low)."""
    high, low = ("0.9", "0") if weight else ("0", "0.9")
    lines = [
        "* START",
        "* Cells and the comparator's latches start from a defined state, not the solver's balance point.",
    ]
    lines += [f".ic v(xcol.xarray.xc{row}.q)={high} v(xcol.xarray.xc{row}.qb)={low}" for row in range(ROWS)]
    lines += [".ic v(xcol.xcmp.eval)=0 v(xcol.xcmp.evalb)=0.9 v(cmp)=0 v(xcol.xcmp.cmpb)=0.9"]
    return lines


def clock(period):
    """The clock's PWL, repeated every period from its first edge."""
    return (f"VCLK clk_pwl 0 pwl(0 0 {(T0 - EDGE / 2) * 1e9:.6f}n 0 {(T0 + EDGE / 2) * 1e9:.6f}n {{vdd}} "
            f"{(T0 + period / 2 - EDGE / 2) * 1e9:.6f}n {{vdd}} {(T0 + period / 2 + EDGE / 2) * 1e9:.6f}n 0 "
            f"{(T0 + period - EDGE / 2) * 1e9:.6f}n 0) r={(T0 - EDGE / 2) * 1e9:.6f}n")


def references(supply):
    """IREF with its shunt from the supply named, VCLAMP and VCMP each through its own 1 kOhm."""
    return [
        f"IREF {supply} iref 5u",
        f"RIREF {supply} iref 10Meg",
        "VCL vcl_src 0 0.25",
        "RCL vcl_src vclamp 1k",
        "VCM vcm_src 0 0.25",
        "RCM vcm_src vcmp 1k",
    ]


def column_instance(suffix, logic_supply):
    """The column, its logic inputs B, RSTX and LATCH on nets ending in the suffix given, its clock
    buffer on the logic supply named."""
    logic = " ".join(f"{net}{suffix}" for net in ("b0", "b1", "b2", "b3", "b4", "rstx", "latch"))
    return [
        "* COLUMN",
        "XCOL " + " ".join(f"act{i}" for i in range(ROWS)),
        "+ " + " ".join(f"wl{i}" for i in range(ROWS)) + " bl blb",
        f"+ iref vclamp vcmp {logic} cmp clk_in clk vdd {logic_supply} 0 rigmac_column",
    ]


def clock_and_reset(period, supply):
    """Clock and RST_N as PWL sources behind 100 Ohm. The clock goes straight to the column's own
    input buffer, RST_N through a kit buffer on the supply named."""
    return [
        "* CLOCK AND RESET",
        clock(period),
        f"VRST rst_pwl 0 pwl(0 0 {RESET_RISE * 1e9:g}n 0 {(RESET_RISE + EDGE) * 1e9:g}n {{vdd}})",
        "RCLK clk_pwl clk_in 100",
        "RRST rst_pwl rst_in 100",
        f"XRSTBUF rst_n rst_in {supply} 0 sg13g2_buf_1",
    ]


def power_deck(rate=40e6, conversions=3):
    """N = 16 at full rate with the SAR as kit-cell transistors; power over whole conversions."""
    period = 1 / (rate * CYCLES)
    edge = lambda k: T0 + k * period
    t_start = edge(first_edge(period) + CYCLES)
    t_stop = edge(first_edge(period) + CYCLES * (conversions + 1))
    lines = [
        f"rigmac power at {rate / 1e6:g} MS/s and N = 16, SAR logic as kit-cell transistors",
        "* Typed out by benches/column.py; edit that script, not this file.",
        ".include ../ip/rigmac_column.sp",
        ".include ../build/synth/rigmac_sar.sp",
        "",
        "* SUPPLIES",
        "* The column and the logic with its clock buffer have supplies of their own; the bench's drivers",
        "* sit on a third.",
        "VDD vdd 0 {vdd}",
        "VDDL vddl 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        *references("vddb"),
        "",
        *column_instance("", "vddl"),
        "",
        "* SAR LOGIC",
        "XSAR clk rst_n cmp b0 b1 b2 b3 b4 rstx latch code0 code1 code2 code3 code4 done vddl 0 rigmac_sar_gates",
        "",
        *clock_and_reset(period, "vddb"),
        "XDONE done_l done vddb 0 sg13g2_buf_1",
    ]
    lines += [f"XCODE{bit} code{bit}_l code{bit} vddb 0 sg13g2_buf_1" for bit in range(5)]
    lines += ["", "* ALL ROWS ACTIVE, ONES HELD IN EVERY CELL"]
    lines += [f"XIA{row} act{row} 0 vddb 0 sg13g2_inv_4" for row in range(ROWS)]
    lines += ["XIWL wl_off vddb vddb 0 sg13g2_inv_1"]
    lines += [f"XIW{row} wl{row} wl_off vddb 0 sg13g2_inv_1" for row in range(ROWS)]
    lines += [
        "XIBL bl 0 vddb 0 sg13g2_inv_16",
        "XIBLB blb bl vddb 0 sg13g2_inv_16",
        "",
        "* The comparator's two SR latches start in their reset state, as in the column benches.",
        ".ic v(xcol.xcmp.eval)=0 v(xcol.xcmp.evalb)=0.9 v(cmp)=0 v(xcol.xcmp.cmpb)=0.9",
        "",
        "* KLU, as in the column decks",
        ".option klu",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vdd vddl vdd#branch vddl#branch done code0 code1 code2 code3 code4",
        f"tran 0.1n {(t_stop + 2 * period) * 1e9:.3f}n",
        "let idd = i(vdd)",
        "let idd_logic = i(vddl)",
        "let vdd_logic = v(vddl)",
        "wrdata power.txt idd vdd idd_logic vdd_logic",
        "wrdata column.txt done code0 code1 code2 code3 code4",
        ".endc",
        ".end",
    ]
    frames = [f"# power bench: DONE window (ns) and the code it must carry, typed out by benches/column.py"]
    for k in range(1, conversions + 2):
        frames.append(frame_line(edge(first_edge(period) + CYCLES * k), period, 16))
    window = f"--t-start {t_start:.6e} --t-stop {t_stop:.6e}"
    return "\n".join(lines) + "\n", "\n".join(frames) + "\n", window


def gates_deck(rate=40e6):
    """The column with the SAR as kit-cell transistors in the loop, through the hardest order:
    16 after 0, 15 after 16, 16 after 15 and 1 after 16. Every weight is 1 from the start."""
    period = 1 / (rate * CYCLES)
    edge = lambda k: T0 + k * period
    start = lambda slot: edge(first_edge(period) + CYCLES * slot)
    t_stop = start(len(GATES_COUNTS)) + 1.5 * period
    lines = [
        f"rigmac column at {rate / 1e6:g} MS/s with the SAR logic as kit-cell transistors",
        "* Typed out by benches/column.py; edit that script, not this file.",
        ".include ../ip/rigmac_column.sp",
        ".include ../build/synth/rigmac_sar.sp",
        "",
        "* SUPPLY AND REFERENCES",
        "VDD vdd 0 {vdd}",
        *references("vdd"),
        "",
        *column_instance("", "vdd"),
        "",
        "* SAR LOGIC",
        "XSAR clk rst_n cmp b0 b1 b2 b3 b4 rstx latch code0_l code1_l code2_l code3_l code4_l done_l vdd 0",
        "+ rigmac_sar_gates",
        "",
        *clock_and_reset(period, "vdd"),
        "XDONE done done_l vdd 0 sg13g2_buf_1",
    ]
    lines += [f"XCODE{bit} code{bit} code{bit}_l vdd 0 sg13g2_buf_1" for bit in range(5)]
    lines += ["", "* ROW DRIVERS", "* Rows 0 to N - 1 active, changing at the clock edge that starts a conversion."]
    for row in range(ROWS):
        steps = [(0, "{vdd}")] + [(start(k), "0" if row < count else "{vdd}")
                                  for k, count in enumerate(GATES_COUNTS)]
        lines.append(f"VA{row} ain{row} 0 {pwl(steps)}")
        lines.append(f"XIA{row} act{row} ain{row} vdd 0 sg13g2_inv_4")
    lines += ["", "* WORD LINES OFF, BIT LINES HIGH"]
    lines += [f"XIW{row} wl{row} vdd vdd 0 sg13g2_inv_1" for row in range(ROWS)]
    lines += [
        "XIBL bl 0 vdd 0 sg13g2_inv_2",
        "XIBLB blb 0 vdd 0 sg13g2_inv_2",
        "",
        *start_state(weight=1),
        "",
        "* reltol 1e-4: at 1e-3 the solver crossed each decision in 50 to 100 ps steps, as long as the",
        "* decision itself, and the latch resolved on a step's error (design notes, the solver's step).",
        "* KLU: with the default sparse solver the factorisation took 20 times as long at ss_cold, on the",
        "* same steps (design notes, the column decks' solver).",
        ".option reltol=1e-4 klu",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save done code0 code1 code2 code3 code4 clk cmp xcol.x xcol.xr xcol.sl xcol.vbn xcol.rstx"
        " xcol.b0 xcol.b1 xcol.b2 xcol.b3 xcol.b4",
        f"tran 0.1n {t_stop * 1e9:.3f}n",
        *probes(mi=False),
        "wrdata gates.txt done code0 code1 code2 code3 code4 clk cmp x xr sl vbn rstx b0 b1 b2 b3 b4",
        ".endc",
        ".end",
    ]
    frames = [f"# gates bench: DONE window (ns) and the code it must carry, typed out by benches/column.py"]
    for k, count in enumerate(GATES_COUNTS):
        frames.append(frame_line(start(k + 1), period, count))
    return "\n".join(lines) + "\n", "\n".join(frames) + "\n"


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    for name, rate in (("column", 40e6), ("column60", 60e6)):
        netlist, frames = deck(rate)
        with open(os.path.join(here, f"{name}.sp"), "w") as handle:
            handle.write(netlist)
        with open(os.path.join(here, f"{name}_frames.txt"), "w") as handle:
            handle.write(frames)
    netlist, frames, window = power_deck()
    with open(os.path.join(here, "power.sp"), "w") as handle:
        handle.write(netlist)
    with open(os.path.join(here, "power_frames.txt"), "w") as handle:
        handle.write(frames)
    print(f"power window: {window}")
    netlist, frames = gates_deck()
    with open(os.path.join(here, "gates.sp"), "w") as handle:
        handle.write(netlist)
    with open(os.path.join(here, "gates_frames.txt"), "w") as handle:
        handle.write(frames)
