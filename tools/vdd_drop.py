#!/usr/bin/env python3
"""VDD drop along the drawn core"""
import argparse
import os
import re
import sys

import numpy as np

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")

# GDS layers of the VDD path
MET1, MET4 = (68, 20), (71, 20)
VIAS = {"via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
MET1_LABEL = (68, 5)

# Magic's names for the sheets and cuts in its resistance tables
SHEETS = {"met1": "(allm1)/metal1", "met4": "(allm4)/metal4"}
CUTS = {"via1": "m2c", "via2": "m3c", "via3": "via3"}

KEEP_ALIVE_A = 2e-6
CLAMP_A = 10e-6


class DropError(Exception):
    pass


def kit_resistances(path, variant):
    """Sheet resistance of met1 and met4 (Ohm/sq) and each via's cut (Ohm) from Magic's tech file."""
    if not os.path.isfile(path):
        raise DropError(f"no tech file at {path}")
    with open(path) as handle:
        text = handle.read()
    blocks = re.split(r"^\s*variants\s+(\S+)\s*$", text, flags=re.M)
    for names, body in zip(blocks[1::2], blocks[2::2]):
        if variant not in names.split(","):
            continue
        values = {}
        for key, name in SHEETS.items():
            found = re.search(r"^\s*resist\s+" + re.escape(name) + r"\s+(\d+)", body, re.M)
            if found:
                values[key] = int(found.group(1)) / 1000.0
        for key, name in CUTS.items():
            found = re.search(r"^\s*contact\s+" + re.escape(name) + r"\s+(\d+)", body, re.M)
            if found:
                values[key] = int(found.group(1)) / 1000.0
        if len(values) == len(SHEETS) + len(CUTS):
            return values
    raise DropError(f"{path}: no resistance table for variant {variant}")


def strip_resistance(bands, sheet, y0, y1):
    """Resistance of a vertical conductor between y0 and y1 from its (bottom, top, width) bands."""
    total = 0.0
    for bottom, top, width in bands:
        low, high = max(bottom, y0), min(top, y1)
        if high > low:
            total += sheet * (high - low) / width
    return total


def solve(positions, met1_bands, met4_bands, stacks, loads, sheets):
    """Node voltages of the rail and strap ladder fed at the lowest position.

    positions: sorted heights of the rail's nodes, the first being the feed.
    stacks: height to resistance of each rail-to-strap stack, at a position.
    loads: height to current drawn from the rail there.
    Returns the rail's voltage below the feed at each position.
    """
    count = len(positions)
    strap_heights = sorted(stacks)
    index = {y: i for i, y in enumerate(positions)}
    strap_index = {y: count + i for i, y in enumerate(strap_heights)}
    size = count + len(strap_heights)
    conductance = np.zeros((size, size))
    current = np.zeros(size)

    def join(a, b, resistance):
        if resistance <= 0:
            raise DropError("a segment has no resistance")
        g = 1.0 / resistance
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    for low, high in zip(positions, positions[1:]):
        join(index[low], index[high], strip_resistance(met1_bands, sheets["met1"], low, high))
    for low, high in zip(strap_heights, strap_heights[1:]):
        join(strap_index[low], strap_index[high], strip_resistance(met4_bands, sheets["met4"], low, high))
    for y, resistance in stacks.items():
        join(index[y], strap_index[y], resistance)
    for y, amps in loads.items():
        current[index[y]] -= amps

    # The feed is held at 0 V
    keep = [i for i in range(size) if i != 0]
    voltages = np.zeros(size)
    voltages[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return {y: -voltages[index[y]] for y in positions}


def read_layout(gds):
    """Widths of the VDD rail and strap, the stacks, and each pixel's two stack heights."""
    if not os.path.isfile(gds):
        raise DropError(f"no layout at {gds}")
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    scale = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    # VDD label on met1 marks the rail
    label = None
    for item in top.begin_shapes_rec(layout.layer(*MET1_LABEL)).each():
        shape = item.shape()
        if shape.is_text() and shape.text_string == "VDD":
            label = item.trans() * db.Point(shape.text_pos)
    if label is None:
        raise DropError(f"{gds}: no VDD label on met1")

    def bands(polygon, x):
        """(bottom, top, width) of the piece of a polygon over x, band by band."""
        rows = []
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if box.left <= x <= box.right:
                rows.append((box.bottom * scale, box.top * scale, box.width() * scale))
        return rows

    height = top.bbox().height() * scale
    rail = [p for p in region(MET1).each() if p.inside(label)]
    if not rail:
        raise DropError(f"{gds}: the VDD label is on no met1")
    rail = rail[0]
    met1_bands = bands(rail, label.x)
    straps = [p for p in region(MET4).each() if p.bbox().height() * scale > 0.9 * height]
    if len(straps) != 1:
        raise DropError(f"{gds}: {len(straps)} met4 straps run the core's height, not one")
    strap = straps[0]
    met4_bands = bands(strap, strap.bbox().center().x)

    # Stacks: via3 cuts on the strap, grouped by height, with the via1 and via2 cuts under them
    cuts = {name: [(item.shape().bbox().transformed(item.trans()))
                   for item in top.begin_shapes_rec(layout.layer(*layer)).each()]
            for name, layer in VIAS.items()}
    rows = sorted(box.center().y for box in cuts["via3"] if strap.bbox().contains(box.center()))
    groups = []
    for y in rows:
        if groups and y - groups[-1][-1] < round(1.0 / scale):
            groups[-1].append(y)
        else:
            groups.append([y])
    stacks = {}
    for group in groups:
        window = db.Box(rail.bbox().left, group[0] - round(0.6 / scale), rail.bbox().right,
                        group[-1] + round(0.6 / scale))
        counts = {name: sum(1 for box in boxes if window.contains(box.center()))
                  for name, boxes in cuts.items()}
        if min(counts.values()) == 0:
            raise DropError(f"{gds}: a stack at {group[0] * scale:.3f} um lacks a via")
        stacks[round(sum(group) / len(group) * scale, 3)] = counts

    # Each pixel's lower and upper stack: clamp drain and keep-alive
    pixels = sorted(item.trans.disp.y * scale for item in top.each_inst()
                    if item.cell.name == "pixel")
    tile = layout.cell("pixel").bbox().height() * scale
    taps = []
    for bottom in pixels:
        inside = [y for y in stacks if bottom < y < bottom + tile]
        if len(inside) != 2:
            raise DropError(f"{gds}: the pixel at {bottom:.3f} um has {len(inside)} stacks, not two")
        taps.append(sorted(inside))
    if not taps:
        raise DropError(f"{gds}: no pixel instances in the core")

    return {
        "feed": label.y * scale,
        "met1": met1_bands,
        "met4": met4_bands,
        "stacks": stacks,
        "pixels": taps,
        "tile": tile,
        "rail_width": min(width for _, _, width in met1_bands),
        "strap_width": min(width for _, _, width in met4_bands),
    }


def drops(geometry, values):
    """Pixel 0 against the last pixel on VDD, with and without the met4 strap, in mV."""
    stacks = {y: sum(values[name] / count for name, count in counts.items())
              for y, counts in geometry["stacks"].items()}
    positions = sorted({geometry["feed"], *stacks})
    lower = [pair[0] for pair in geometry["pixels"]]
    upper = [pair[1] for pair in geometry["pixels"]]
    cases = {
        "keep_alive": {y: KEEP_ALIVE_A for y in upper},
        "clamps": {**{y: KEEP_ALIVE_A for y in upper}, **{y: CLAMP_A for y in lower}},
    }
    results = {}
    for case, loads in cases.items():
        for strapped in (True, False):
            voltages = solve(positions, geometry["met1"], geometry["met4"],
                             stacks if strapped else {}, loads, values)
            key = f"{case}_{'strap' if strapped else 'rail'}_mv"
            results[key] = (voltages[upper[-1]] - voltages[upper[0]]) * 1e3
    return results, stacks


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDD drop from pixel 0 to pixel 15 of the drawn core")
    parser.add_argument("gds", nargs="?", default="build/core.gds")
    parser.add_argument("--tech", default=TECH)
    arguments = parser.parse_args(argv)

    try:
        print(f"vdd_drop: reading {arguments.gds}", file=sys.stderr)
        geometry = read_layout(arguments.gds)
        tile = geometry["tile"]
        print(f"tile_um = {tile:.3f}")
        print(f"rail_width_um = {geometry['rail_width']:.3f}")
        print(f"strap_width_um = {geometry['strap_width']:.3f}")
        for variant, corner in (("()", "typical"), ("(hrhc)", "high")):
            print(f"vdd_drop: {corner} sheet resistance from {arguments.tech}", file=sys.stderr)
            values = kit_resistances(arguments.tech, variant)
            results, stacks = drops(geometry, values)
            base = geometry["pixels"][0][1]
            print(f"{corner}_rail_ohm_per_tile = "
                  f"{strip_resistance(geometry['met1'], values['met1'], base, base + tile):.4g}")
            print(f"{corner}_strap_ohm_per_tile = "
                  f"{strip_resistance(geometry['met4'], values['met4'], base, base + tile):.4g}")
            print(f"{corner}_stack_ohm = {max(stacks.values()):.4g}")
            for key, value in results.items():
                print(f"{corner}_{key} = {value:.4g}")
    except DropError as error:
        print(f"vdd_drop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
