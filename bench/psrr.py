#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spicedeck  # noqa: E402
from spicedeck import SpiceError  # noqa: E402

DECK = ROOT / "bench" / "psrr.sp"
MARKER = "* DEVICE LINES FROM THE NETLIST"
TIMEOUT = 1800  # s, one sample at slow_cold on a loaded machine
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.I | re.M)

# Each group is found by the nets on its channel, since the extracted input stage renumbers
# its devices and splits every finger into a device of its own.
GROUPS = {
    "tail_n": ("inamp", "xdut.xcore.xamp", "sg13_lv_nmos", {"tn", "vss"}),
    "tail_p": ("inamp", "xdut.xcore.xamp", "sg13_lv_pmos", {"tp", "vdd"}),
    "load_x": ("cmfb", "xdut.xcore.xcmfb", "sg13_lv_pmos", {"x", "vdd"}),
    "load_y": ("cmfb", "xdut.xcore.xcmfb", "sg13_lv_pmos", {"y", "vdd"}),
}
QUANTITIES = ("ids", "vds", "vdss")


def subcircuit_cards(text, cell):
    """Device cards of one subcircuit, continuation lines joined."""
    cards, inside, found = [], False, False
    for line in spicedeck.logical_lines(text):
        match = spicedeck.SUBCKT.match(line)
        if match:
            inside = match.group(1).lower() == cell
            found = found or inside
            continue
        if spicedeck.ENDS.match(line):
            inside = False
            continue
        if inside and line.strip() and line.lstrip()[0] not in "*.":
            cards.append(line.split())
    if not found:
        raise SpiceError(f"the netlist has no subcircuit {cell}")
    return cards


def find_devices(text):
    """Instance names of each group: MOS subcircuit calls of the group's model whose drain and
    source, in either order, are the group's two nets."""
    devices = {}
    cards = {}
    for group, (cell, _, model, nets) in GROUPS.items():
        if cell not in cards:
            cards[cell] = subcircuit_cards(text, cell)
        names = [card[0].lower() for card in cards[cell]
                 if len(card) >= 6 and card[0][0] in "xX" and card[5].lower() == model
                 and {card[1].lower(), card[3].lower()} == nets]
        if not names:
            raise SpiceError(f"no {model} between {' and '.join(sorted(nets))} in {cell}")
        devices[group] = names
    return devices


def vector(group, index, quantity):
    return f"device_{group}_{index}_{quantity}"


def device_lines(devices):
    """ngspice lines that copy each device's operating point into a named vector and print it."""
    lines = []
    for group, names in devices.items():
        _, path, model, _ = GROUPS[group]
        for index, name in enumerate(names):
            for quantity in QUANTITIES:
                lines.append(f"let {vector(group, index, quantity)} = "
                             f"@n.{path}.{name}.n{model}[{quantity}]")
                lines.append(f"print {vector(group, index, quantity)}")
    return lines


def read_figures(log):
    """The last value printed under each name."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(log)}


def device_figures(values, devices):
    """Tail margins, tail currents and the CMFB amplifier's balance from the devices' values.
    PSP gives vds and vdss as magnitudes along the channel, for either orientation."""
    def quantity(group, index, name):
        key = vector(group, index, name)
        if key not in values:
            raise SpiceError(f"{key} is missing from the log")
        return values[key]

    def total(group):
        return sum(abs(quantity(group, index, "ids")) for index in range(len(devices[group])))

    def margin(group):
        return min(quantity(group, index, "vds") - quantity(group, index, "vdss")
                   for index in range(len(devices[group])))

    load_x, load_y = total("load_x"), total("load_y")
    if not load_x + load_y > 0:
        raise SpiceError("the CMFB amplifier's loads carry no current")
    margin_n, margin_p = 1000 * margin("tail_n"), 1000 * margin("tail_p")
    return [
        ("tail_n_ua", 1e6 * total("tail_n")),
        ("tail_p_ua", 1e6 * total("tail_p")),
        ("margin_n_mv", margin_n),
        ("margin_p_mv", margin_p),
        ("tail_margin_mv", min(margin_n, margin_p)),
        ("cmfb_share", load_x / (load_x + load_y)),
    ]


def insert_lines(text, lines):
    if text.count(MARKER) != 1:
        raise SpiceError(f"{DECK.name}: expected the line '{MARKER}' once")
    return text.replace(MARKER, "\n".join(lines))


def main():
    try:
        work, header, netlist = spicedeck.signoff_paths()
        devices = find_devices(netlist.read_text())
        spicedeck.write_spiceinit(work)
        deck = insert_lines(spicedeck.compose(DECK, header, netlist), device_lines(devices))
        log = spicedeck.run_text(deck, work, "psrr", TIMEOUT)
        values = read_figures(log)
        figures = device_figures(values, devices)
    except (SpiceError, OSError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if not name.startswith("device_"):
            print(f"{name} = {value:.10g}")
    for name, value in figures:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
