#!/usr/bin/env python3
"""Estimate the area of the macro's undrawn blocks from their schematic netlists."""

import argparse
import re
import sys
from pathlib import Path

# Footprint rules, in um. A MOS finger is its active width plus the gate and a
# contacted diffusion on each side; heads of rppd and the cmim's plate margin
# come from the kit's generators at their minimum.
DIFFUSION_UM = 0.48
MOS_MARGIN_UM = 0.6
RPPD_HEAD_UM = 1.0
RPPD_MARGIN_UM = 0.8
CMIM_MARGIN_UM = 1.2

# Spacing, wells and wiring around the devices of an analog block, and the
# placement utilisation of the logic
ANALOG_FACTOR = 2.0
LOGIC_UTILISATION = 0.6

KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class AreaError(ValueError):
    """A netlist line that the estimate cannot size."""


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise AreaError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def device_um2(model, values):
    """Footprint of one kit device in um2, or None for what takes no area of its own."""
    try:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
            fingers = int(values.get("ng", "1"))
            height = width / fingers + 2 * MOS_MARGIN_UM
            span = fingers * length + (fingers + 1) * DIFFUSION_UM + 2 * MOS_MARGIN_UM
            return height * span
        if model == "rppd":
            width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
            return (width + RPPD_MARGIN_UM) * (length + 2 * RPPD_HEAD_UM)
        if model == "cap_cmim":
            width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
            return (width + CMIM_MARGIN_UM) * (length + CMIM_MARGIN_UM)
    except KeyError as missing:
        raise AreaError(f"{model} without {missing.args[0]}") from None
    if model == "cparasitic":
        return None
    raise AreaError(f"no footprint rule for {model}")


def subcircuits(text):
    """Body lines of each .subckt in a netlist, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    return cells


def cell_um2(name, cells, done=None):
    """Device footprint of a cell with its subcells, in um2."""
    done = {} if done is None else done
    if name in done:
        return done[name]
    if name not in cells:
        raise AreaError(f"no netlist for cell {name}")
    total = 0.0
    for words in cells[name]:
        if not words[0].lower().startswith("x"):
            raise AreaError(f"{name}: only kit devices and subcells are sized, not {words[0]}")
        values = parameters(words)
        if values.get("m", "1") != "1":
            raise AreaError(f"{name}: {words[0]} has m={values['m']}")
        model = next(word for word in reversed(words) if "=" not in word)
        if model in cells:
            total += cell_um2(model, cells, done)
        else:
            area = device_um2(model, values)
            total += area or 0.0
    done[name] = total
    return total


def estimate(top, netlists, drawn, logic):
    """(block, instances, device um2, estimated um2) for each undrawn block of the top cell."""
    cells = {}
    for text in netlists:
        cells.update(subcircuits(text))
    if top not in cells:
        raise AreaError(f"no netlist for the top cell {top}")
    counts = {}
    for words in cells[top]:
        model = next(word for word in reversed(words) if "=" not in word)
        if model in cells or model in logic or model in drawn:
            counts[model] = counts.get(model, 0) + 1
        elif model not in KIT_MODELS:
            raise AreaError(f"no netlist for cell {model}")
        elif device_um2(model, parameters(words)) is not None:
            raise AreaError(f"{top}: device {words[0]} sits in the top cell")
    rows = []
    for block, count in counts.items():
        if block in drawn:
            continue
        if block in logic:
            rows.append((block, count, logic[block], count * logic[block] / LOGIC_UTILISATION))
        else:
            area = cell_um2(block, cells)
            rows.append((block, count, count * area, count * area * ANALOG_FACTOR))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="netlist of the top cell")
    parser.add_argument("netlists", nargs="+", help="netlists of the blocks")
    parser.add_argument("--drawn", nargs="*", default=[], help="blocks whose area comes from their layout")
    parser.add_argument("--logic", nargs="*", default=[], metavar="CELL=UM2", help="synthesised cells and their cell area")
    arguments = parser.parse_args(argv)
    try:
        logic = {}
        for item in arguments.logic:
            name, _, area = item.partition("=")
            logic[name] = number(area)
        texts = [Path(path).read_text() for path in [arguments.top, *arguments.netlists]]
        top = next(iter(subcircuits(texts[0])), None)
        rows = estimate(top, texts, set(arguments.drawn), logic)
    except (OSError, AreaError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    print("| Block | Instances | Device or cell area (um2) | Estimate (um2) |")
    print("|---|---|---|---|")
    for block, count, devices, area in rows:
        print(f"| {block} | {count} | {devices:.0f} | {area:.0f} |")
    print(f"| undrawn blocks | | | {sum(row[3] for row in rows):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
