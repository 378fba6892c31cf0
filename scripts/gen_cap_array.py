#!/usr/bin/env python3
"""Write the cap_array schematic, symbol and layout plan, and print the unit counts."""

import math
import random
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/gen_cap_array.py"

STATES = 20
RATIO = 1.13
SPAN_TARGET = 10.2

# f0 over the coarse states sees the arrays with the fixed capacitance of
# their nodes: on bp the next stage's 1 pF, the OTA ports, the follower input
# and the wiring, on lp the OTA ports and the wiring (estimates at ff_hot from
# the ota bench's port capacitances and the top level's wire loads)
NODE_FIXED_PF = {"bp": 1.75, "lp": 0.5}
F0_SPAN_TARGET = 10.2

# unit cmim, 18 um x 18 um, in a grid of whole units with a ring of dummies
UNIT_SIDE_UM = 18.0
UNIT_PF = UNIT_SIDE_UM**2 * 1.5e-3 + 4 * UNIT_SIDE_UM * 40e-6
ROWS = 18
COLUMNS = 26
TOTAL_UNITS = ROWS * COLUMNS

# switches: width per unit cap of each NMOS in the series pair
SWITCH_W_PER_UNIT_UM = 1.0
SWITCH_L_UM = 0.13
FINGER_MAX_UM = 4.0
LIFT_W_UM = 1.0
LIFT_L_UM = 0.13
PRECHARGE_W_UM = 1.0
PRECHARGE_L_UM = 0.13

# precharge driver: an inverter on vdd, then one whose pull-up runs from vref
# so that the line on the precharge gates swings 0 to vref (name, W in um)
DRIVER = {
    "first_n": ("MNDRV1", 1.0),
    "first_p": ("MPDRV1", 1.0),
    "second_n": ("MNDRV2", 1.0),
    "second_p": ("MPDRV2", 2.0),
}
DRIVER_L_UM = 0.13

# Extracted array at ff_hot (array bench on the layout drawn from these
# counts). An off increment hangs its plate, switch junctions and drop wiring
# on top through its own capacitor; the bench prints that share for each
# increment. The wiring does not follow the bcs cap corner, so the counts are
# solved here, where the span is smallest.
EXTRACTED = {
    "counts": [42, 6, 7, 8, 9, 10, 11, 13, 14, 16, 18, 20, 23, 26, 29, 32, 36, 43, 49, 56],
    "c_s0_pf": 21.0527,
    "c_s19_pf": 207.61,
    "off_share": [
        0.0187965, 0.0122231, 0.020758, 0.0112116, 0.0109972, 0.0126815, 0.0110606, 0.0109702, 0.00993687, 0.00999677,
        0.0112472, 0.0106065, 0.013848, 0.0106205, 0.0101461, 0.0097973, 0.0100155, 0.00959255, 0.0101042,
    ],
}

SEARCH_SEED = 7
SEARCH_TRIES = 20000


def corner_model():
    """Unit value, fixed top capacitance and off share for a given count, at ff_hot.

    The off capacitance of an increment is fitted as a + b * units over the
    extracted increments, since the placement moves each one's neighbours.
    """
    counts = EXTRACTED["counts"]
    shares = EXTRACTED["off_share"]
    # c_s19 = fixed + unit * total, c_s0 = fixed + unit * (c0 + sum(share * n))
    off_units = counts[0] + sum(s * n for s, n in zip(shares, counts[1:]))
    unit = (EXTRACTED["c_s19_pf"] - EXTRACTED["c_s0_pf"]) / (sum(counts) - off_units)
    fixed = EXTRACTED["c_s19_pf"] - unit * sum(counts)
    units = counts[1:]
    off_pf = [s * n * unit for s, n in zip(shares, units)]
    mean_n = sum(units) / len(units)
    mean_c = sum(off_pf) / len(off_pf)
    slope = sum((n - mean_n) * (c - mean_c) for n, c in zip(units, off_pf)) / sum((n - mean_n) ** 2 for n in units)
    offset = mean_c - slope * mean_n
    return unit, fixed, lambda n: (offset + slope * n) / (unit * n), (offset, slope)


def state_capacitance(c0, increments, unit, fixed, shares):
    values = []
    for state in range(STATES):
        on = c0 + sum(increments[:state])
        off = sum(s * n for s, n in zip(shares[state:], increments[state:]))
        values.append(fixed + unit * (on + off))
    return values


def f0_span(values):
    """f0 of state 0 over f0 of state 19, with both nodes' fixed capacitance."""
    first, last = values[0], values[-1]
    product = 1.0
    for fixed in NODE_FIXED_PF.values():
        product *= (last + fixed) / (first + fixed)
    return math.sqrt(product)


def solve_counts():
    """C0 and the increments for an array span of at least SPAN_TARGET and an
    f0 span of at least F0_SPAN_TARGET, steps closest to equal.

    For each C0 the span is set by the total, so the cumulative totals are
    searched within two units of the geometric curve between the two ends for
    the smallest worst step error. Whole units cannot follow the curve in the
    low states (6 to 8 units over about 45), which is why rounding each state
    on its own is not enough.
    """
    unit, fixed, share_of, _ = corner_model()
    best = None
    for c0 in range(36, 48):
        share_mean = share_of((TOTAL_UNITS - c0) / (STATES - 1))
        low = fixed + unit * (c0 + share_mean * (TOTAL_UNITS - c0))
        high = fixed + unit * TOTAL_UNITS
        step = (high / low) ** (1 / (STATES - 1))
        ideal = [((low * step**m - fixed) / unit - share_mean * TOTAL_UNITS) / (1 - share_mean) for m in range(STATES)]
        candidates = [range(math.floor(x) - 2, math.ceil(x) + 3) for x in ideal]
        candidates[0] = [c0]
        candidates[-1] = [TOTAL_UNITS]

        def capacitance(state, total):
            return fixed + unit * (total + share_mean * (TOTAL_UNITS - total))

        layers = [{c0: (0.0, None)}]
        for state in range(1, STATES):
            layer = {}
            for units in candidates[state]:
                for previous, (error, _) in layers[-1].items():
                    if units <= previous:
                        continue
                    ratio = capacitance(state, units) / capacitance(state - 1, previous)
                    worst = max(error, abs(math.log(ratio / step)))
                    if units not in layer or worst < layer[units][0]:
                        layer[units] = (worst, previous)
            layers.append(layer)
        if TOTAL_UNITS not in layers[-1]:
            continue
        totals = [TOTAL_UNITS]
        for state in range(STATES - 1, 0, -1):
            totals.append(layers[state][totals[-1]][1])
        totals.reverse()
        increments = [totals[k] - totals[k - 1] for k in range(1, STATES)]
        values = state_capacitance(c0, increments, unit, fixed, [share_of(n) for n in increments])
        span = values[-1] / values[0]
        error = layers[-1][TOTAL_UNITS][0]
        if span < SPAN_TARGET or f0_span(values) < F0_SPAN_TARGET:
            continue
        # the largest C0 that meets the span keeps the total capacitance
        if best is None or c0 > best[0]:
            best = (c0, increments, values, error)
    if best is None:
        raise SystemExit("no C0 meets the span targets")
    return best


# Layout plan
# The grid is point-symmetric about its centre: cell (r, c) mirrors to
# (ROWS-1-r, COLUMNS-1-c), and each increment takes a run of cells along a
# path through the left half and the mirrored run on the right. A linear
# gradient then moves every increment alike; an odd count leaves one cell
# unpaired. C0 takes the outer columns, next to the grounded dummies, so that
# no increment plate faces them there.

def mirror(cell):
    row, column = cell
    return ROWS - 1 - row, COLUMNS - 1 - column


def c0_cells(c0):
    extra = c0 - 2 * ROWS
    left_extra = extra // 2
    right_extra = extra - left_extra
    cells = {(row, 0) for row in range(ROWS)} | {(row, COLUMNS - 1) for row in range(ROWS)}
    cells |= {(row, 1) for row in range(left_extra)}
    cells |= {(ROWS - 1 - row, COLUMNS - 2) for row in range(right_extra)}
    return cells


def left_path(reverse_columns):
    columns = list(range(1, COLUMNS // 2))
    if reverse_columns:
        columns.reverse()
    path = []
    for index, column in enumerate(columns):
        rows = range(ROWS) if index % 2 == 0 else range(ROWS - 1, -1, -1)
        path += [(row, column) for row in rows]
    return path


def fill(order, increments, c0, reverse_columns):
    grid = {cell: 0 for cell in c0_cells(c0)}
    path = left_path(reverse_columns)
    left = [cell for cell in path if cell not in grid]
    right = [mirror(cell) for cell in path if mirror(cell) not in grid]
    odd_ahead = 0
    position_left = position_right = 0
    for k in order:
        units = increments[k - 1]
        if units % 2:
            share_left = units // 2 + (1 - odd_ahead)
            odd_ahead = 1 - odd_ahead
        else:
            share_left = units // 2
        share_right = units - share_left
        for cell in left[position_left:position_left + share_left]:
            grid[cell] = k
        for cell in right[position_right:position_right + share_right]:
            grid[cell] = k
        position_left += share_left
        position_right += share_right
    if position_left != len(left) or position_right != len(right):
        raise ValueError("counts do not fill the grid")
    return grid


def pieces_of(grid):
    """Vertical runs of one increment in each column, as (k, column, first row, last row)."""
    pieces = []
    for column in range(COLUMNS):
        row = 0
        while row < ROWS:
            k = grid[(row, column)]
            end = row
            while end + 1 < ROWS and grid[(end + 1, column)] == k:
                end += 1
            if k:
                pieces.append((k, column, row, end))
            row = end + 1
    return pieces


def centroid_offsets(grid, c0, increments):
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    offsets = {}
    for k, units in enumerate([c0] + increments):
        cells = [cell for cell, owner in grid.items() if owner == k]
        row = sum(r for r, _ in cells) / units - centre[0]
        column = sum(c for _, c in cells) / units - centre[1]
        offsets[k] = (row, column)
    return offsets


def plan_cost(grid, c0, increments):
    pieces = pieces_of(grid)
    per_column = {}
    violations = 0
    for k, column, first, last in pieces:
        per_column[column] = per_column.get(column, 0) + 1
        if last == first:
            violations += 1
    violations += sum(max(0, n - 3) for n in per_column.values())
    violations += STATES - 1 - len(drop_columns(pieces, strict=False))
    offsets = centroid_offsets(grid, c0, increments)
    residual = max(math.hypot(*offset) for offset in offsets.values())
    return violations, round(residual, 2), len(pieces)


def place(c0, increments):
    rng = random.Random(SEARCH_SEED)
    best = None
    for attempt in range(SEARCH_TRIES):
        order = list(range(1, STATES))
        rng.shuffle(order)
        reverse_columns = attempt % 2 == 1
        grid = fill(order, increments, c0, reverse_columns)
        cost = plan_cost(grid, c0, increments)
        if best is None or cost < best[0]:
            best = (cost, grid, order)
    cost, grid, order = best
    if cost[0]:
        raise SystemExit(f"no placement without single-cell pieces or crowded columns ({cost[0]} faults)")
    return grid


def drop_columns(pieces, strict=True):
    """One column per increment for its switch, each column used once."""
    options = {}
    for k, column, _, _ in pieces:
        options.setdefault(k, set()).add(column)
    owner = {}

    def claim(k, seen):
        for column in sorted(options[k], key=lambda c: abs(c - (COLUMNS - 1) / 2)):
            if column in seen:
                continue
            seen.add(column)
            if column not in owner or claim(owner[column], seen):
                owner[column] = k
                return True
        return False

    for k in sorted(options):
        if not claim(k, set()) and strict:
            raise SystemExit(f"increment {k} has no free column for its switch")
    return {k: column for column, k in owner.items()}


def switch_size(units):
    width = units * SWITCH_W_PER_UNIT_UM
    fingers = max(1, math.ceil(width / FINGER_MAX_UM))
    finger = round(width / fingers / 0.005) * 0.005
    return width, fingers, finger


def layout_plan(c0, increments, grid):
    pieces = pieces_of(grid)
    drops = drop_columns(pieces)
    lines = [f"# Generated by {SCRIPT}; edit the script and rerun it", ""]
    lines.append(f"set rows {ROWS}")
    lines.append(f"set columns {COLUMNS}")
    lines.append("")

    lines.append("# owner of each cell, bottom row first (0 is C0)")
    lines.append("set owner {")
    for row in range(ROWS):
        lines.append("    {" + " ".join(str(grid[(row, column)]) for column in range(COLUMNS)) + "}")
    lines.append("}")
    lines.append("")

    # tracks: each piece gets its own position in its column
    lines.append("# pieces: increment, column, first row, last row, track position, drop")
    lines.append("set pieces {")
    by_column = {}
    for piece in pieces:
        by_column.setdefault(piece[1], []).append(piece)
    dropped = set()
    for column in sorted(by_column):
        for position, (k, _, first, last) in enumerate(sorted(by_column[column], key=lambda p: p[2])):
            drop = int(drops.get(k) == column and k not in dropped)
            if drop:
                dropped.add(k)
            lines.append(f"    {{{k} {column} {first} {last} {position} {drop}}}")
    lines.append("}")
    lines.append("")

    lines.append("# switches: increment, width, fingers, finger width (um)")
    lines.append("set switches {")
    for k, units in enumerate(increments, start=1):
        width, fingers, finger = switch_size(units)
        lines.append(f"    {{{k} {width:g} {fingers} {finger:.3f}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# Schematic

def diffusion(width_um, fingers):
    """Junction area and perimeter of drain and source for a multi-finger device."""
    finger = width_um / fingers
    outer, inner = 0.34, 0.48
    if fingers == 1:
        drain = [outer]
        source = [outer]
    elif fingers % 2 == 0:
        drain = [inner] * (fingers // 2)
        source = [outer, outer] + [inner] * (fingers // 2 - 1)
    else:
        drain = [outer] + [inner] * (fingers // 2)
        source = [outer] + [inner] * (fingers // 2)

    def area_perimeter(strips):
        area = sum(finger * length for length in strips)
        perimeter = sum(2 * (finger + length) for length in strips)
        return area, perimeter

    ad, pd = area_perimeter(drain)
    as_, ps = area_perimeter(source)
    return ad, pd, as_, ps


def mos(symbol, name, x, y, width_um, length_um, fingers, model):
    ad, pd, as_, ps = diffusion(width_um, fingers)
    return (
        f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} l={length_um:g}u w={width_um:g}u "
        f"ng={fingers} m=1 model={model} spiceprefix=X\n"
        'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
        f"as={as_:.4g}p ad={ad:.4g}p ps={ps:.4g}u pd={pd:.4g}u}}"
    )


class Labels:
    def __init__(self):
        self.count = 0

    def __call__(self, x, y, net, right=False):
        self.count += 1
        flip = 1 if right else 0
        return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}"


def schematic(c0, increments):
    label = Labels()
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    text = lambda x, y, body: lines.append(f"T {{{body}}} {x} {y} 0 0 0.3 0.3 {{}}")

    text(-40, -520, f"Generated by {SCRIPT}, edit the script and rerun it")
    text(-40, -480, f"unit cmim {UNIT_SIDE_UM:g} x {UNIT_SIDE_UM:g} um, whole units so state ratios hold over process, C0 = {c0} units")
    text(-40, -440, f"switch pair W = {SWITCH_W_PER_UNIT_UM:g} um per unit at L = 0.13u, so Ron*C is equal on every increment and the on-switch loss at top stays low at 300 kHz")
    text(-40, -400, "PMOS lifts the pair midpoint to vdd when off, so the device next to the cap sees negative Vgs. At 1u it only has to beat the lower NMOS leakage.")
    text(-40, -360, "no wire loads here: the array is drawn (layout/cap_array.tcl) and simulated as extracted")
    text(-40, -320, "MNxP precharges an off plate through the lifted midpoint to about vref - Vt while pre is high, so the plate does not float up from 0 V for a millisecond. Off, it sits at negative Vgs like MNxA.")
    text(-40, -280, "The precharge gates see vref, not vdd: a plate left at vdd - Vt steps the node by that much times its share when it turns on.")

    # ports
    ports = [("iopin", "top")] + [("ipin", f"sw{k}") for k in range(1, STATES)] + [("ipin", "pre"), ("iopin", "vref"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} {-200} {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # fixed C0
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} 0 -200 0 0 {{name=C0 model=cap_cmim w={UNIT_SIDE_UM:g}e-6 l={UNIT_SIDE_UM:g}e-6 m={c0} spiceprefix=X}}")
    lines.append(label(0, -230, "top"))
    lines.append(label(0, -170, "vss"))

    # increments, ten to a row
    for k, units in enumerate(increments, start=1):
        x = 320 * ((k - 1) % 10 + 1)
        y = 500 * ((k - 1) // 10)
        plate, middle, gate = f"plate{k}", f"middle{k}", f"sw{k}"
        width, fingers, _ = switch_size(units)

        lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y - 200} 0 0 {{name=C{k} model=cap_cmim w={UNIT_SIDE_UM:g}e-6 l={UNIT_SIDE_UM:g}e-6 m={units} spiceprefix=X}}")
        lines.append(label(x, y - 230, "top"))
        lines.append(label(x, y - 170, plate))

        lines.append(mos("sg13_lv_nmos", f"MN{k}A", x, y - 60, width, SWITCH_L_UM, fingers, "sg13_lv_nmos"))
        lines.append(label(x + 20, y - 90, plate, right=True))
        lines.append(label(x - 20, y - 60, gate))
        lines.append(label(x + 20, y - 30, middle, right=True))
        lines.append(label(x + 20, y - 60, "vss", right=True))

        lines.append(mos("sg13_lv_nmos", f"MN{k}B", x, y + 60, width, SWITCH_L_UM, fingers, "sg13_lv_nmos"))
        lines.append(label(x + 20, y + 30, middle, right=True))
        lines.append(label(x - 20, y + 60, gate))
        lines.append(label(x + 20, y + 90, "vss", right=True))
        lines.append(label(x + 20, y + 60, "vss", right=True))

        lines.append(mos("sg13_lv_pmos", f"MP{k}", x + 150, y - 60, LIFT_W_UM, LIFT_L_UM, 1, "sg13_lv_pmos"))
        lines.append(label(x + 170, y - 90, "vdd", right=True))
        lines.append(label(x + 130, y - 60, gate))
        lines.append(label(x + 170, y - 30, middle, right=True))
        lines.append(label(x + 170, y - 60, "vdd", right=True))

        lines.append(mos("sg13_lv_nmos", f"MN{k}P", x + 150, y + 60, PRECHARGE_W_UM, PRECHARGE_L_UM, 1, "sg13_lv_nmos"))
        lines.append(label(x + 170, y + 30, plate, right=True))
        lines.append(label(x + 130, y + 60, "pre_gate"))
        lines.append(label(x + 170, y + 90, middle, right=True))
        lines.append(label(x + 170, y + 60, "vss", right=True))

        text(x - 20, y + 130, f"{units} units, W = {width:g}u")

    # precharge driver
    x, y = 320, 1100

    def driver(key, dx, drain, gate, source, body):
        name, width = DRIVER[key]
        symbol_name = "sg13_lv_pmos" if key.endswith("_p") else "sg13_lv_nmos"
        top, bottom = (source, drain) if key.endswith("_p") else (drain, source)
        lines.append(mos(symbol_name, name, x + dx, y + (-60 if key.endswith("_p") else 60), width, DRIVER_L_UM, 1, symbol_name))
        row = -60 if key.endswith("_p") else 60
        lines.append(label(x + dx + 20, y + row - 30, top, right=True))
        lines.append(label(x + dx - 20, y + row, gate))
        lines.append(label(x + dx + 20, y + row + 30, bottom, right=True))
        lines.append(label(x + dx + 20, y + row, body, right=True))

    driver("first_p", 0, "pre_b", "pre", "vdd", "vdd")
    driver("first_n", 0, "pre_b", "pre", "vss", "vss")
    driver("second_p", 300, "pre_gate", "pre_b", "vref", "vref")
    driver("second_n", 300, "pre_gate", "pre_b", "vss", "vss")
    text(x - 20, y + 150, "first inverter: pre from the macro pin, 0 or vdd; 1u devices, it only drives the second stage")
    text(x - 20, y + 190, "second inverter: pre_gate swings 0 to vref into 19 precharge gates and the Metal3 line (about 0.15 pF)")
    text(x - 20, y + 230, "MPDRV2 has its own nwell on vref. On a vdd well its Vt would rise by the 0.6 V of back bias and leave Vgs = -0.6 V barely above it at ss_cold.")
    text(x - 20, y + 270, "MPDRV2 at 2u so the line still rises in a few ns at ss_cold with only 0.6 V of gate drive")
    return "\n".join(lines) + "\n"


def symbol():
    height = 20 * (STATES + 2)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        "L 4 -60 -20 60 -20 {}",
        f"L 4 -60 {height} 60 {height} {{}}",
        f"L 4 -60 -20 -60 {height} {{}}",
        f"L 4 60 -20 60 {height} {{}}",
    ]
    # top on the right, switch lines down the left, supplies at the ends
    lines.append("B 5 77.5 -2.5 82.5 2.5 {name=top dir=inout}")
    lines.append("L 4 60 0 80 0 {}")
    lines.append("T {top} 55 -5 0 1 0.2 0.2 {}")
    for k in range(1, STATES):
        y = 20 * (k - 1)
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name=sw{k} dir=in}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{sw{k}}} -55 {y - 5} 0 0 0.2 0.2 {{}}")
    y = 20 * (STATES - 1)
    lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name=pre dir=in}}")
    lines.append(f"L 4 -80 {y} -60 {y} {{}}")
    lines.append(f"T {{pre}} -55 {y - 5} 0 0 0.2 0.2 {{}}")
    y += 20
    lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name=vref dir=inout}}")
    lines.append(f"L 4 -80 {y} -60 {y} {{}}")
    lines.append(f"T {{vref}} -55 {y - 5} 0 0 0.2 0.2 {{}}")
    lines.append("B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}")
    lines.append("L 4 0 -40 0 -20 {}")
    lines.append("T {vdd} 5 -38 0 0 0.2 0.2 {}")
    lines.append(f"B 5 -2.5 {height + 17.5} 2.5 {height + 22.5} {{name=vss dir=inout}}")
    lines.append(f"L 4 0 {height} 0 {height + 20} {{}}")
    lines.append(f"T {{vss}} 5 {height + 2} 0 0 0.2 0.2 {{}}")
    lines.append("T {@symname} 0 140 0 0 0.25 0.25 {}")
    lines.append("T {@name} 65 -35 0 0 0.25 0.25 {}")
    lines.append(f"T {{generated by {SCRIPT}}} -60 {height + 40} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    c0, increments, values, error = solve_counts()
    grid = place(c0, increments)
    (ROOT / "cells" / "cap_array.sch").write_text(schematic(c0, increments))
    (ROOT / "cells" / "cap_array.sym").write_text(symbol())
    (ROOT / "layout" / "cap_array_plan.tcl").write_text(layout_plan(c0, increments, grid))

    unit, fixed, _, (offset, slope) = corner_model()
    print(f"unit at ff_hot = {unit:.4f} pF, fixed top = {fixed:.3f} pF, off = {1e3 * offset:.1f} fF + {1e3 * slope:.2f} fF a unit")
    print(f"C0 = {c0} units")
    print("state  inc  units  C_pF    step")
    for state in range(STATES):
        units = increments[state - 1] if state else c0
        step = values[state] / values[state - 1] if state else float("nan")
        print(f"{state:5d}  {state:3d}  {units:5d}  {values[state]:7.2f}  {step:.4f}")
    print(f"span at ff_hot = {values[-1] / values[0]:.3f}, worst step error {100 * (math.exp(error) - 1):.2f}%")
    fixed_nodes = ", ".join(f"{node} {value:g} pF" for node, value in NODE_FIXED_PF.items())
    print(f"f0 span at ff_hot with the nodes' fixed capacitance ({fixed_nodes}) = {f0_span(values):.3f}")

    # centroid residual, in unit pitches from the array centre
    offsets = centroid_offsets(grid, c0, increments)
    worst = max(offsets, key=lambda k: math.hypot(*offsets[k]))
    pieces = pieces_of(grid)
    print(f"pieces = {len(pieces)}, worst centroid offset = {math.hypot(*offsets[worst]):.3f} pitch (increment {worst})")

    # what a linear gradient does to each state's ratio to state 0, first order
    pitch_um = UNIT_SIDE_UM + 1.8
    worst_state = 0.0
    for state in range(1, STATES):
        members = [0] + list(range(1, state + 1))
        units = sum(([c0] + increments)[k] for k in members)
        moment = [sum(([c0] + increments)[k] * offsets[k][axis] for k in members) / units for axis in (0, 1)]
        worst_state = max(worst_state, math.hypot(*moment) * pitch_um)
    print(f"worst state centroid offset = {worst_state:.2f} um, {worst_state * 1e-3:.4f}% of ratio per 1%/mm of gradient")
    area = TOTAL_UNITS * UNIT_SIDE_UM**2 * 1e-6
    print(f"cmim area = {area:.4f} mm2 per array, {2 * area:.4f} mm2 for two")


if __name__ == "__main__":
    main()
