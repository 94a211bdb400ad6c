import argparse
import dataclasses
import re
import sys
from pathlib import Path

from rows import (SPINE_WIDTH, SUPPLIES, TAP, TRACK_TO_STRIP, WELL_OVER_TAP, STRIP_OVER_WELL, Device,
                  Floorplan, LayoutError, Rings, Row, Script, assign_tracks, collect_terminals, draw_devices,
                  draw_port_labels, draw_rows, draw_spines, draw_supplies, label_spots, pin_rows, place_row,
                  plan_spines, read_netlist, row_half_width, spine_lengths, stack_row, supply_ties, via1, via2,
                  via3)

CELL = "si_core"
NETLIST = Path(__file__).resolve().parent.parent / "cells" / "si_cell.spice"
GDS_FROM_LAYOUT = "../gds/si_core.gds"

# CAPACITOR RULES
CAP_GAP = 2000                  # between the bottom plates of a capacitor pair
CAP_BAND_GAP = 1200
JOIN_HEIGHT = 2000
PROBED = ("gate", "x", "drain")     # internal nets that the benches read

# Capacitor geometry of the kit's generator, measured from the capacitor (capm) edges.
CAP_PLATE_MARGIN = 200          # bottom plate beyond capm, except on the contact side
CAP_PLATE_RIGHT = 1660          # bottom plate beyond capm on the contact side
CAP_TOP_INSET = 195             # top plate metal4 inside capm
CAP_STRIP = (1160, 1640)        # bottom-plate metal4 strip, from the capm edge


# PLACEMENT

def natural(device):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", device.name)]


class Groups:
    def __init__(self, devices):
        self.free = sorted(devices, key=natural)

    def take(self, test):
        chosen = [device for device in self.free if test(device)]
        self.free = [device for device in self.free if not test(device)]
        return chosen

    def prefix(self, *prefixes, kind=None):
        return self.take(lambda device: device.name.startswith(prefixes)
                         and (kind is None or device.kind == kind))


def centroid_slots(count, minors):
    # Minor units take mirrored pairs of slots, spread evenly over each half of the row.
    # An odd minor unit takes the middle slot, which in an even row lies just right of the centre.
    half = count // 2
    slots = []
    if minors % 2:
        slots.append(half)
    pairs = minors // 2
    for index in range(pairs):
        offset = int((index + 0.5) * half / pairs + 0.5)
        offset = min(max(offset, 1), half)
        if count % 2:
            slots += [half - offset, half + offset]
        else:
            slots += [half - offset, half - 1 + offset]
    if len(set(slots)) != len(slots):
        raise LayoutError(f"{minors} units do not fit symmetrically among {count}")
    return sorted(slots)


def interleave(majors, minors):
    count = len(majors) + len(minors)
    slots = set(centroid_slots(count, len(minors)))
    major_units, minor_units = iter(majors), iter(minors)
    return [next(minor_units) if slot in slots else next(major_units) for slot in range(count)]


def plan_rows(devices):
    groups = Groups(devices)

    memory = groups.prefix("xm1_")
    replica = groups.prefix("xmr_")
    cascode = groups.prefix("xm2_")
    source_units = groups.prefix("xj_")
    source_cascodes = groups.prefix("xjc_")
    switches = groups.prefix("xms_")
    switch_dummies = groups.prefix("xmsd_")
    capacitors = groups.prefix("xcm_")
    reference = groups.take(lambda device: device.name == "xmb1")
    if not memory or not source_units or not reference or not capacitors:
        raise LayoutError("the netlist lacks M1 (xm1_), J (xj_), its reference xmb1 or CM (xcm_)")

    # Every NMOS that mirrors the reference sits at the ends of J's row, so they share its gradient.
    mirror_gate = reference[0].nets[1]
    mirror_ends = groups.take(lambda device: device.kind == "n" and device.nets[1] == mirror_gate
                       and device.name.startswith(("xmb", "xa1")))
    amplifier_n = groups.prefix("xa1", kind="n")
    amplifier_p = groups.prefix("xa1", kind="p")
    bias_p = groups.prefix("xmp", kind="p")
    bias_n = groups.prefix("xmn", kind="n") + groups.prefix("xmb", kind="n")
    input_n = groups.prefix("xsin")
    output_n = groups.prefix("xson")
    transmission_p = groups.prefix("xsip", "xsop")
    if groups.free:
        raise LayoutError(f"no placement group for {', '.join(device.name for device in groups.free)}")

    half = len(source_units) // 2
    mirror = source_units[:half] + reference + source_units[half:]
    edge = len(mirror_ends) // 2
    memory_row = interleave(memory, replica)
    rows = [
        Row("mirror", "n", "vss", mirror_ends[:edge] + mirror + mirror_ends[edge:]),
        Row("cascode_n", "n", "vss", bias_n + source_cascodes + amplifier_n),
        Row("cascode_p", "p", "vdd", bias_p + cascode + amplifier_p + transmission_p),
        Row("memory", "p", "vdd", memory_row),
        Row("switch", "n", "vss", input_n + interleave(switches, switch_dummies) + output_n),
    ]
    centres = [mirror, source_cascodes, cascode, memory_row,
               rows[4].devices[len(input_n):len(rows[4].devices) - len(output_n)]]

    # The two matched arrays end in a dummy unit on each side.
    for row, unit in ((rows[0], source_units[0]), (rows[3], memory[0])):
        ends = [Device(f"dummy_{row.name}_{side}", unit.model, (row.strap,) * 4, unit.w, unit.l,
                       unit.parent, dummy=True)
                for side in ("left", "right")]
        row.devices = ends[:1] + row.devices + ends[1:]

    for row, centre in zip(rows, centres):
        if any(device.kind != row.kind for device in row.devices):
            raise LayoutError(f"row {row.name} mixes NMOS and PMOS")
        place_row(row, centre)
    return rows, capacitors


# FLOORPLAN

@dataclasses.dataclass
class CoreFloorplan(Floorplan):
    capacitors: list = dataclasses.field(default_factory=list)
    bands: list = dataclasses.field(default_factory=list)       # (y of capm centres, capacitors)
    supply_spines: list = dataclasses.field(default_factory=list)


def cap_half_width(capacitor):
    return CAP_GAP // 2 + CAP_PLATE_MARGIN + capacitor.w + CAP_PLATE_RIGHT


def build_floorplan(ports, devices):
    rows, capacitors = plan_rows(devices)
    for row in rows:
        collect_terminals(row)

    gate_nets = {capacitor.nets[0] for capacitor in capacitors}
    bottom_nets = {capacitor.nets[1] for capacitor in capacitors}
    if len(gate_nets) != 1 or bottom_nets != {"vdd"}:
        raise LayoutError("every capacitor must run from one top-plate net to vdd")
    if len({(capacitor.w, capacitor.l) for capacitor in capacitors}) != 1:
        raise LayoutError("the capacitors differ in size, and their supply spines would cross the top plates")
    gate_net = gate_nets.pop()
    for port in ("vdd", "vss"):
        if port not in ports:
            raise LayoutError(f".subckt {CELL} has no port {port}")

    # Horizontal extent
    half = max([cap_half_width(capacitor) for capacitor in capacitors] + [row_half_width(rows)])
    rings = Rings.around(half)

    # The bottom-plate spines run down to the n-well ring beside the switch row.
    supply_x = capacitors[0].w + CAP_GAP // 2 + CAP_PLATE_MARGIN + sum(CAP_STRIP) // 2
    blocked = [(side * supply_x, len(rows) - 1, len(rows)) for side in (-1, 1)]
    spines = plan_spines(rows, blocked, gate_net)

    # Every signal port runs on its track out to the left edge, where the top cell joins it.
    pins = pin_rows(rows, spines, [port for port in ports if port not in SUPPLIES])
    for row in rows:
        edges = {net: -rings.outer_p for net, pin_row in pins.items() if pin_row is row}
        assign_tracks(row, spines, supply_ties(row, rings), gate_net, edges)

    plan = CoreFloorplan(rows, spines, capacitors=capacitors)
    mirror_row, cascode_n, cascode_p, memory, switch = rows
    inner_p, inner_n = rings.inner_p, rings.inner_n

    # Vertical stack from the substrate ring up
    bottom_p = 0
    top = stack_row(mirror_row, bottom_p + TAP)
    strip = top + TRACK_TO_STRIP
    plan.strips.append(("p", -inner_p, strip, inner_p))
    top = stack_row(cascode_n, strip + TAP)
    bottom_n = top + TRACK_TO_STRIP + WELL_OVER_TAP
    top = stack_row(cascode_p, bottom_n + TAP)
    strip = top + TRACK_TO_STRIP
    plan.strips.append(("n", -inner_n, strip, inner_n))
    top = stack_row(memory, strip + TAP)
    top_n = top + TRACK_TO_STRIP + TAP
    strip = top_n + WELL_OVER_TAP + STRIP_OVER_WELL
    plan.strips.append(("p", -inner_p, strip, inner_p))
    top = stack_row(switch, strip + TAP)

    # Capacitors in facing pairs, so each pair joins its top plates in the middle.
    band = top + CAP_BAND_GAP
    for first in range(0, len(capacitors), 2):
        pair = capacitors[first:first + 2]
        height = max(capacitor.l for capacitor in pair)
        centre = band + CAP_PLATE_MARGIN + height // 2
        for side, capacitor in zip((1, -1) if len(pair) == 2 else (1,), pair):
            capacitor.x = side * (CAP_GAP // 2 + CAP_PLATE_MARGIN + capacitor.w // 2)
            capacitor.y = centre
            capacitor.turned = side < 0
        plan.bands.append((centre, pair))
        band = centre + height // 2 + CAP_PLATE_MARGIN + CAP_BAND_GAP

    plan.ring_n = (-rings.outer_n, bottom_n, rings.outer_n, top_n)
    plan.well = (-rings.well, bottom_n - WELL_OVER_TAP, rings.well, top_n + WELL_OVER_TAP)
    plan.ring_p = (-rings.outer_p, bottom_p, rings.outer_p, band + TAP)

    # Spine lengths
    spine_lengths(spines)
    for spine in spines:
        if spine.net == gate_net:
            spine.high = plan.bands[-1][0]
    for capacitor in capacitors:
        x = -supply_x if capacitor.turned else supply_x
        plan.supply_spines.append((x, top_n - TAP // 2, capacitor.y))
    return plan


# MAGIC SCRIPT

def draw_capacitors(script, plan):
    for centre, pair in plan.bands:
        edge = CAP_GAP // 2 + CAP_PLATE_MARGIN + CAP_TOP_INSET + 400
        left = -edge if len(pair) == 2 else -SPINE_WIDTH
        script.paint("metal4", left, centre - JOIN_HEIGHT // 2, edge, centre + JOIN_HEIGHT // 2)
    for x, low, high in plan.supply_spines:
        width = CAP_STRIP[1] - CAP_STRIP[0]
        script.paint("metal4", x - width // 2, low - SPINE_WIDTH // 2, x + width // 2, high)
        via3(script, x, low)
        script.square("metal3", x, low, 250)
        via2(script, x, low)
        via1(script, x, low)


def draw_labels(script, plan, ports):
    spots = label_spots(plan)

    # Ports and probed nets
    draw_port_labels(script, spots, ports)
    for net in PROBED:
        if net not in spots:
            raise LayoutError(f"internal net {net} reaches no device")
        if net not in ports:
            script.label(net, *spots[net])


def write_script(plan, ports):
    script = Script()
    devices = [device for row in plan.rows for device in row.devices] + plan.capacitors
    cells = draw_devices(script, CELL, devices)
    draw_supplies(script, plan)
    draw_rows(script, plan.rows)
    draw_spines(script, plan.spines)
    draw_capacitors(script, plan)
    draw_labels(script, plan, ports)
    return script.wrap(CELL, [CELL] + cells, [f"{CELL}.mag", f"{CELL}_*.mag"], GDS_FROM_LAYOUT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the Magic script that draws {CELL}.")
    parser.add_argument("output", type=Path, help="Tcl script to write")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="schematic with .subckt si_core")
    arguments = parser.parse_args(argv)
    try:
        ports, devices = read_netlist(arguments.netlist, CELL)
        plan = build_floorplan(ports, devices)
        text = write_script(plan, ports)
    except LayoutError as error:
        print(f"si_core.py: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    x0, y0, x1, y1 = plan.ring_p
    print(f"{arguments.output}: {CELL} is {(x1 - x0) / 1000:.2f} x {(y1 - y0) / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
