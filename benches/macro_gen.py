#!/usr/bin/env python3
"""Write benches/macro.sp, the whole-macro testbench, from the pattern below."""
from pathlib import Path

# PATTERN
# Each cycle: (write row or None, write data, read row or None, read address when REN is low)
# Rows 0, 1 and 15 hold real cells in every column, rows 2 and 3 in columns 12 to 15 (the core)
# and rows 4 to 14 in column 15 only. The data written by an idle write port (WEN low) goes
# to a row that holds data, so a stray write is caught by the final read-back.
# Rows 0, 1 and 15 start with 0xAAAA, 0x5555 and 0xAAAA.
INITIAL = {0: 0xAAAA, 1: 0x5555, 15: 0xAAAA}
CORE_ROWS = {2: 0x2000, 3: 0x6000}
# The power row's pattern, a checkerboard written over with its inverse while it is read back:
# every write flips all sixteen cells of its row, and every read returns the other checkerboard
# word than the read before, so each DOUT bit toggles in every cycle. The ports take turns over
# rows 1, 15 and 0, so both addresses change in three or four bits of four on two cycles of three.
# The first cycle sets up DOUT, and the ten after it, one whole trim period, are the power window.
# The comparator samples the rail while the trim clock is high and holds while it is low, so the
# window's writes fall in both halves.
CHECKERBOARD_LEAD = [(0, 0x5555, 1, None)]
CHECKERBOARD_CYCLES = [
    (1, 0xAAAA, 15, None),
    (15, 0x5555, 0, None),
    (0, 0xAAAA, 1, None),
    (1, 0x5555, 15, None),
    (15, 0xAAAA, 0, None),
    (0, 0x5555, 1, None),
    (1, 0xAAAA, 15, None),
    (15, 0x5555, 0, None),
    (0, 0xAAAA, 1, None),
    (1, 0x5555, 15, None),
]
WALKING_CYCLES = [(15 if bit % 2 == 0 else 0, 1 << bit, 0 if bit % 2 == 0 else 15, None) for bit in range(16)]
# Rows 1 to 3 through the ports: each core row takes a word with column 15 set and then one
# with it clear, so column 15 idles at 0 again before the end.
CORE_CYCLES = [
    (1, 0xA000, 0, None),
    (2, 0x9000, 1, None),
    (3, 0xC000, 2, None),
    (1, 0x5000, 3, None),
    (2, 0x6000, 1, None),
    (3, 0x3000, 2, None),
    (0, 0x0F0F, 3, None),
]
IDLE_PORT_CYCLES = [
    (None, 0x6FFF, 0, 1),
    (15, 0x0010, None, 2),
    (None, 0xFFFF, 15, 15),
    (None, 0x0000, 0, 3),
]
CYCLES = CHECKERBOARD_LEAD + CHECKERBOARD_CYCLES + WALKING_CYCLES + CORE_CYCLES + IDLE_PORT_CYCLES
CHECKERBOARD = range(len(CHECKERBOARD_LEAD), len(CHECKERBOARD_LEAD) + len(CHECKERBOARD_CYCLES))
# Both enables stay low while the trim logic hands the array back and its clock gates close,
# three trim clocks after CLK starts.
IDLE_CYCLES = 34
SOURCE_OHMS = 100
PIN_LOAD_FF = 10

# Supply branches of the macro in the order of its supply ports, each fed through its own meter
BRANCHES = ("regulator", "ctrl", "wordline", "write", "read", "array", "trim")

# POWER DECK
# The power row's figure comes from a second deck: the same circuit and stimulus, run to half a
# cycle past the power window. Up to half a cycle before the lead cycle the step is capped at
# 5 ns, as in the macro deck; from there on at POWER_STEP_PS. ngspice caps the step at the .tran
# print step, or at a fiftieth of the saved span while nostepsizelimit is set, so the deck saves
# the last 50 x 5 ns and clears the variable as the lead cycle nears.
POWER_STEP_PS = 62.5
COARSE_STEP_NS = 5
POWER_SAVED_NS = 50 * COARSE_STEP_NS
POWER_CYCLES = len(CHECKERBOARD_LEAD) + len(CHECKERBOARD_CYCLES)


def real_columns(row):
    """Bit mask of the columns that hold real cells in a row."""
    if row in INITIAL:
        return 0xFFFF
    if row in CORE_ROWS:
        return 0xF000
    return 0x8000


def expected():
    """Per read cycle the expected DOUT word, and the final contents of every real row."""
    rows = dict(INITIAL)
    rows.update(CORE_ROWS)
    dout = None
    reads = []
    for write_row, data, read_row, _ in CYCLES:
        if read_row is not None:
            # folded columns have no read stack, so their bitline stays high and reads 1
            mask = real_columns(read_row)
            dout = rows[read_row] & mask | 0xFFFF & ~mask
        reads.append(dout)
        if write_row is not None:
            rows[write_row] = data
    return reads, rows


def pwl(levels, hold_ns, edge_ns):
    """PWL points for a pin that takes levels[k] from just after clock edge k-1 on."""
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        start = f"tclk+{k - 1}*per+{hold_ns}n"
        points.append(f"{{{start}}} {levels[k - 1]}")
        points.append(f"{{{start}+{edge_ns}n}} {levels[k]}")
    return " ".join(points)


def level(bit):
    return "{vdd}" if bit else "0"


def write_deck(path, power=False, step_ps=POWER_STEP_PS):
    """The macro deck, or with power set the power deck, whose step past the trim is step_ps."""
    cycles = [(None, 0, None, 0)] * IDLE_CYCLES + CYCLES
    count = len(cycles)
    if power:
        lines = ["* Scrivet macro: power-up trim, then the power row's pattern at a fine step"]
    else:
        lines = ["* Scrivet macro: power-up trim, then simultaneous write and read"]
    add = lines.append
    add("* Generated by benches/macro_gen.py; edit the generator, not this file.")
    add(".include $ROOT/blocks/input_latch.spice")
    add(".include $ROOT/blocks/ctrl.spice")
    add(".include $ROOT/top/array.spice")
    add(".include $ROOT/top/trim_routed.spice")
    add(".include $ROOT/top/scrivet.spice")
    add("")
    add("* TIMING")
    add(".param per={1/fclk} tck={1/ftrim}")
    add(".param trelease=200n tclk={trelease+58*tck}")
    add(f".param tstart={{tclk+{IDLE_CYCLES}*per}} tstop={{tstart+{count - IDLE_CYCLES}*per}}")
    if power:
        add(f".param tpower={{tstart+{POWER_CYCLES + 0.5}*per}} tfine={{tstart-per/2}}")
        add("* the time at which the fine step begins, as a node the .control block can read")
        add("vtfine tfine 0 {tfine}")
    add("")
    add("* SUPPLIES AND REFERENCES")
    add("vvdd vdd 0 {vdd}")
    for name in BRANCHES:
        add(f"vm{name} vdd vdd_{name} 0")
    add("vladder ladder_src 0 {vref_ladder}")
    add("rladder ladder_src vref_ladder 50")
    add("vvssm vssm_src 0 {vref_vssm}")
    add("rvssm vssm_src vref_vssm 50")
    add("")
    add("* CLOCKS AND RESET")
    add("vclk clk_src 0 pulse(0 {vdd} {tclk} 100p 100p {per/2-100p} {per})")
    add(f"rclk clk_src clk {SOURCE_OHMS}")
    add("vtck tck_src 0 pulse(0 {vdd} {tck/4} 100p 100p {tck/2-100p} {tck})")
    add(f"rtck tck_src trim_clk {SOURCE_OHMS}")
    add("vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})")
    add(f"rrst rst_src rst_n {SOURCE_OHMS}")
    add("vreq trim_req 0 0")
    add("vassist assist 0 {vdd}")
    add("")
    add("* PINS")
    # pins take the level of cycle k from just after edge k-1
    wen = [level(c[0] is not None and c[2] != c[0]) for c in cycles]
    ren = [level(c[2] is not None) for c in cycles]
    waddr = []
    for write_row, data, read_row, idle_read in cycles:
        waddr.append(write_row if write_row is not None else (idle_read if idle_read is not None else 1))
    raddr = [c[2] if c[2] is not None else (c[3] or 0) for c in cycles]
    din = [c[1] for c in cycles]
    add(f"vwen wen_src 0 pwl({pwl(wen, 0.3, 0.1)})")
    add(f"rwen wen_src wen {SOURCE_OHMS}")
    add(f"vren ren_src 0 pwl({pwl(ren, 0.3, 0.1)})")
    add(f"rren ren_src ren {SOURCE_OHMS}")
    for bit in range(4):
        add(f"vwa{bit} wa{bit}_src 0 pwl({pwl([level(a >> bit & 1) for a in waddr], 0.3, 0.1)})")
        add(f"rwa{bit} wa{bit}_src waddr{bit} {SOURCE_OHMS}")
        add(f"vra{bit} ra{bit}_src 0 pwl({pwl([level(a >> bit & 1) for a in raddr], 0.3, 0.1)})")
        add(f"rra{bit} ra{bit}_src raddr{bit} {SOURCE_OHMS}")
    for bit in range(16):
        add(f"vdin{bit} din{bit}_src 0 pwl({pwl([level(d >> bit & 1) for d in din], 0.3, 0.1)})")
        add(f"rdin{bit} din{bit}_src din{bit} {SOURCE_OHMS}")
    for bit in range(16):
        add(f"cdout{bit} dout{bit} 0 {PIN_LOAD_FF}f")
    for bit in range(6):
        add(f"ccode{bit} trim_code{bit} 0 {PIN_LOAD_FF}f")
    add(f"cbusy trim_busy 0 {PIN_LOAD_FF}f")
    add(f"cfail trim_fail 0 {PIN_LOAD_FF}f")
    add("")
    add("* MACRO")
    bus = lambda name, hi: " ".join(f"{name}{i}" for i in range(hi, -1, -1))
    add("xdut clk wen ren " + bus("waddr", 3) + " " + bus("raddr", 3))
    add("+ " + bus("din", 15))
    add("+ " + bus("dout", 15))
    add("+ assist trim_clk rst_n trim_req " + bus("trim_code", 5) + " trim_busy trim_fail")
    add("+ vref_ladder vref_vssm " + " ".join(f"vdd_{name}" for name in BRANCHES) + " 0 scrivet")
    add("")
    if power:
        write_power_tail(add, step_ps)
        path.write_text("\n".join(lines) + "\n")
        return
    add("* SENSE TRIP")
    add("* A spare sense stage on its own supply, its bitline ramped up over the first half of the run")
    add("* and down over the second, gives the trip of the skewed inverter as the mean of the two")
    add("* crossings, which cancels the output's lag. A DC sweep of the same stage after the run")
    add("* solved the whole macro at each of its 801 points and took 27 minutes at ss_cold.")
    add("vtrip trip_rbl 0 pwl(0 0 {tstop/2} {vdd} {tstop} 0)")
    add("vtrip_pch trip_pch 0 {vdd}")
    add("vtrip_vdd trip_vdd 0 {vdd}")
    add("xtrip trip_rbl trip_pch 0 trip_dout trip_vdd 0 read_sense")
    add("")
    add("* CELL CONTENTS AT START")
    add(ic_lines())
    add("")
    add("* SAVED NODES")
    saves = ["clk", "trim_clk", "vdd", "ladder_src", "vssm_src", "trim_busy", "trim_fail", "xdut.vssm", "xdut.strobe",
             RAIL_FAR, "xdut.vreg", SWITCH_GATE]
    saves += [f"xdut.rwl{row}" for row in range(4)] + ["xdut.rwl15"]
    saves += [f"xdut.wwl{row}" for row in range(4)] + ["xdut.wwl15"]
    saves += [f"dout{bit}" for bit in range(16)] + [f"trim_code{bit}" for bit in range(6)]
    saves += [f"xdut.rbl{bit}" for bit in range(16)]
    saves += ["trip_rbl", "xtrip.so"]
    currents = ["i(vvdd)", "i(vladder)", "i(vvssm)"] + [f"i(vm{name})" for name in BRANCHES]
    add(".save " + " ".join(f"v({node})" for node in saves) + " " + " ".join(currents))
    add(".save " + " ".join(f"v({node})" for node in final_nodes()))
    add("")
    add("* The trim phase has events only at trim clock edges, so the step is capped at 5 ns")
    add("* and the pattern's edges are resolved by the truncation error control.")
    # Device bypass halved the time a point in a 400 ns trial of this deck. KLU refactors each
    # point on its last pivots, which the extracted kit cells of the trim logic made too poor
    # once the step grew, so every pivot is checked (pivrel=1). With the trapezoidal rule the
    # routed trim logic's registers changed state inside a 1.6 ns step with no clock edge, and
    # the search stopped early, so the stiffly stable gear rule integrates instead. At the default
    # truncation tolerance the comparator's SR latch can take the other state for a time point on
    # the StrongARM's edge (as on the comparator bench), and at ff_hot a search stopped at a code
    # whose rail lay 11 mV below the reference, so the tolerance is 1, as on that bench.
    add(".option klu bypass=1 pivrel=1 method=gear trtol=1")
    add(".tran 20p {tstop} 0 5n")
    add(".control")
    add("set num_threads=1")
    add("set wr_singlescale")
    add("set wr_vecnames")
    add("option numdgt=7")
    add("run")
    add("wrdata macro_wave.dat " + " ".join(f"v({node})" for node in saves) + " " + " ".join(currents))
    add("let final_index = length(time) - 1")
    add("wrdata macro_final.dat " + " ".join(f"v({node})" for node in final_nodes()))
    add(".endc")
    add(".end")
    path.write_text("\n".join(lines) + "\n")


def real_cells():
    """Row and column of every real cell."""
    cells = []
    for row in INITIAL:
        for column in range(16):
            cells.append((row, column))
    for row in range(2, 15):
        cells.append((row, 15))
    for row in CORE_ROWS:
        for column in range(12, 15):
            cells.append((row, column))
    return cells


# STORAGE NODES
# Every .ic and final read of a cell goes through storage_node(). The core is simulated from
# its extracted layout, a flat netlist in which the label xrRcC/q of its top cell becomes xrRcC_q.
CORE_NODE = "xdut.xarray.xcore.xr{row}c{column}_{node}"
ARRAY_NODE = "xdut.xarray.xr{row}c{column}.{node}"
RAIL_FAR = "xdut.xarray.vssm15_7"    # middle of row 15's strap, the far end of the rail
SWITCH_GATE = "xdut.xvssm.swg"       # gate of the array switch between VREG and the rail


def storage_node(row, column, node):
    if row <= 3 and column >= 12:
        return CORE_NODE.format(row=row, column=column - 12, node=node)
    return ARRAY_NODE.format(row=row, column=column, node=node)


def initial_bit(row, column):
    if row in INITIAL:
        return INITIAL[row] >> column & 1
    if row in CORE_ROWS:
        return CORE_ROWS[row] >> column & 1
    return 0  # column 15 idle cells store 0, whose read driver is on and leaks most


def ic_lines():
    entries = []
    for row, column in real_cells():
        bit = initial_bit(row, column)
        q, qb = storage_node(row, column, "q"), storage_node(row, column, "qb")
        entries.append(f"v({q})={'{vdd}' if bit else 0} v({qb})={0 if bit else '{vdd}'}")
    return "\n".join(".ic " + entry for entry in entries)


def final_nodes():
    return [storage_node(row, column, "q") for row, column in real_cells()]


def write_power_tail(add, step_ps):
    """Cell contents, saved nodes and the two-step transient of the power deck."""
    add("* CELL CONTENTS AT START")
    add(ic_lines())
    add("")
    add("* SAVED NODES")
    # the stop condition reads tfine, which must be saved to be read
    saves = ["clk", "trim_clk", "vdd", "ladder_src", "vssm_src", "trim_busy", "trim_fail", "tfine"]
    saves += [f"dout{bit}" for bit in range(16)] + [f"trim_code{bit}" for bit in range(6)]
    currents = ["i(vvdd)", "i(vladder)", "i(vvssm)"] + [f"i(vm{name})" for name in BRANCHES]
    add(".save " + " ".join(f"v({node})" for node in saves) + " " + " ".join(currents))
    add("")
    add(f"* The step is capped at {COARSE_STEP_NS} ns (a fiftieth of the saved span) through the trim, and")
    add(f"* at the print step of {step_ps:g} ps from half a cycle before the lead cycle to the end.")
    add(".option klu bypass=1 pivrel=1 method=gear trtol=1")
    add(f".tran {step_ps:g}p {{tpower}} {{tpower-{POWER_SAVED_NS}n}}")
    add(".control")
    add("set num_threads=1")
    add("set wr_singlescale")
    add("set wr_vecnames")
    add("option numdgt=7")
    add("set nostepsizelimit")
    add("stop when time > v(tfine)")
    add("run")
    add("delete all")
    add("unset nostepsizelimit")
    add("resume")
    add("wrdata macro_power_wave.dat " + " ".join(f"v({node})" for node in saves) + " " + " ".join(currents))
    add(".endc")
    add(".end")


if __name__ == "__main__":
    write_deck(Path(__file__).with_name("macro.sp"))
    write_deck(Path(__file__).with_name("macro_power.sp"), power=True)
