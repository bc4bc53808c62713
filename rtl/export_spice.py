#!/usr/bin/env python3

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# FLIP-FLOP AND CLOCK-GATE NODES
# Level of each storage node with the clock held low and held high, as a
# function of the data input and the stored value (the gate input and the
# latched enable for the clock gate), read from the kit's transistor netlists.
# The high tables hold only where the rising edge changed nothing.
FLOP_NODES = {
    "clkneg": lambda d, q: 1,
    "clkpos": lambda d, q: 0,
    "Db": lambda d, q: 1 - d,
    "net6": lambda d, q: 1 - d,
    "net4": lambda d, q: d,
    "net5": lambda d, q: q,
    "net2": lambda d, q: 1 - q,
    "net1": lambda d, q: 1 - q,
}
FLOP_NODES_HIGH = dict(FLOP_NODES, clkneg=lambda d, q: 0, clkpos=lambda d, q: 1)
CLOCK_GATE_NODES = {
    "CLKB": lambda gate: 1,
    "CLKBB": lambda gate: 0,
    "net1": lambda gate: 1 - gate,
    "int_GATE": lambda gate: gate,
    "net3": lambda gate: 1,
}
CLOCK_GATE_NODES_HIGH = dict(
    CLOCK_GATE_NODES, CLKB=lambda gate: 0, CLKBB=lambda gate: 1, net3=lambda gate: 1 - gate
)
OUTPUT_PORT = "port:"
FLOPS = {"sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2"}
CLOCK_GATES = {"sg13g2_lgcp_1"}


def fail(message):
    sys.exit(f"export_spice: {message}")


def spice_name(name):
    """Map a Yosys name to a plain SPICE name: settle_count_reg[0] becomes
    settle_count_reg_0_."""
    return re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", name))


# KIT VIEWS
def read_pin_orders(path):
    orders = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            orders[fields[1]] = fields[2:]
    return orders


def read_cell_nodes(path, cell):
    nodes, inside = set(), False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xXmM":
            nodes.update(fields[1:5])
    return nodes


def read_functions(path):
    """Output pin functions of every cell, as Python expressions."""
    text = Path(path).read_text()
    functions = {}
    for match in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        cell, body = match.groups()
        pins = {}
        for pin, function in re.findall(
            r'pin \((\w+)\) \{[^{}]*?function : "([^"]*)"', body
        ):
            expression = function.replace("!", " not ").replace("*", " and ")
            expression = expression.replace("+", " or ").replace("^", " != ")
            pins[pin] = expression
        functions[cell] = pins
    return functions


# NETLIST
class Netlist:
    def __init__(self, module, pin_orders, functions):
        self.module = module
        self.pin_orders = pin_orders
        self.functions = functions
        self.ports = list(module["ports"])
        self.net_names = self.name_nets()
        self.instances = self.name_instances()

    def name_nets(self):
        """SPICE name of every net bit. Ports keep their names, other nets take
        the shortest name from the top of the RTL, and the rest are numbered."""
        candidates = {}
        for name, net in self.module["netnames"].items():
            if net.get("hide_name"):
                continue
            offset = net.get("offset", 0)
            for index, bit in enumerate(net["bits"]):
                if isinstance(bit, str):
                    continue
                if len(net["bits"]) == 1:
                    full = name
                elif net.get("upto"):
                    full = f"{name}[{offset + len(net['bits']) - 1 - index}]"
                else:
                    full = f"{name}[{offset + index}]"
                candidates.setdefault(bit, []).append(full)

        self.hdl_names = {}
        names = {}
        for port in self.ports:
            bits = self.module["ports"][port]["bits"]
            if len(bits) != 1:
                fail(f"port {port} is a vector")
            if bits[0] in names:
                fail(f"port {port} shares a net with {names[bits[0]]}")
            names[bits[0]] = port
            self.hdl_names[bits[0]] = port

        for bit, options in candidates.items():
            if bit not in names:
                best = min(options, key=lambda n: (n.count("."), len(n), n))
                names[bit] = spice_name(best)
                self.hdl_names[bit] = best

        taken = set(names.values()) | set(SUPPLIES.values())
        if len(taken) != len(names) + len(SUPPLIES):
            fail("two nets map to the same SPICE name")
        serial = 0
        for cell in self.module["cells"].values():
            for bits in cell["connections"].values():
                for bit in bits:
                    if isinstance(bit, int) and bit not in names:
                        serial += 1
                        while f"n{serial}" in taken:
                            serial += 1
                        names[bit] = f"n{serial}"
                        taken.add(names[bit])
        return names

    def name_instances(self):
        """Flip-flops are named after the register they hold (settle_count[0]
        gives xsettle_count_reg_0_), other named cells keep their RTL names."""
        instances, serial = {}, 0
        for name, cell in self.module["cells"].items():
            kind = cell["type"]
            if kind not in self.pin_orders:
                fail(f"{name} is a {kind}, which is no kit standard cell")
            if kind in FLOPS:
                register = self.hdl_names.get(cell["connections"]["Q"][0])
                if register is None or register in self.ports:
                    fail(f"flip-flop {name} drives no register net")
                instance = "x" + spice_name(re.sub(r"^([^\[]*)", r"\1_reg", register))
            elif name.startswith("$"):
                serial += 1
                instance = f"xu{serial}"
            else:
                instance = "x" + spice_name(name)
            instances[name] = instance
        if len(set(instances.values())) != len(instances):
            fail("two instances map to the same SPICE name")
        return instances

    def net(self, bit):
        if bit == "0":
            return SUPPLIES["VSS"]
        if bit == "1":
            return SUPPLIES["VDD"]
        if isinstance(bit, str):
            fail(f"undefined constant {bit!r} in the netlist")
        return self.net_names[bit]

    def check_drivers(self):
        driven = {}
        for port in self.ports:
            if self.module["ports"][port]["direction"] == "input":
                for bit in self.module["ports"][port]["bits"]:
                    driven[bit] = port
        for name, cell in self.module["cells"].items():
            for pin, bits in cell["connections"].items():
                if cell["port_directions"][pin] != "output":
                    continue
                for bit in bits:
                    if bit in driven:
                        fail(f"{self.net(bit)} is driven by {driven[bit]} and {name}")
                    driven[bit] = name
        for name, cell in self.module["cells"].items():
            for pin, bits in cell["connections"].items():
                if cell["port_directions"][pin] == "input":
                    for bit in bits:
                        if isinstance(bit, int) and bit not in driven:
                            fail(f"input {pin} of {name} is undriven")
        for port in self.ports:
            for bit in self.module["ports"][port]["bits"]:
                if bit not in driven:
                    fail(f"port {port} is undriven")

    def subcircuit(self, source):
        lines = [
            f"* Generated by rtl/export_spice.py from the Yosys netlist of {source}.",
            "* Kit standard cells only, the deck includes sg13g2_stdcell.spice.",
            "",
            ".subckt phasegen " + " ".join(self.ports + ["vdd", "vss"]),
        ]
        for name, cell in sorted(
            self.module["cells"].items(), key=lambda item: self.instances[item[0]]
        ):
            nodes = []
            for pin in self.pin_orders[cell["type"]]:
                if pin in SUPPLIES:
                    nodes.append(SUPPLIES[pin])
                elif pin in cell["connections"]:
                    nodes.append(self.net(cell["connections"][pin][0]))
                elif pin in self.functions.get(cell["type"], {}):
                    nodes.append(f"{self.instances[name][1:]}_{pin.lower()}_open")
                else:
                    fail(f"input {pin} of {name} is unconnected")
            lines.append(" ".join([self.instances[name]] + nodes + [cell["type"]]))
        lines.append(".ends phasegen")
        return "\n".join(lines) + "\n"


# LOGIC MODEL
class LogicModel:
    """Two-valued model of the mapped netlist, clocked cycle by cycle."""

    def __init__(self, netlist, functions):
        self.netlist = netlist
        self.cells = netlist.module["cells"]
        self.functions = functions
        self.flops = {n: 0 for n, c in self.cells.items() if c["type"] in FLOPS}
        self.latches = {n: 0 for n, c in self.cells.items() if c["type"] in CLOCK_GATES}
        for name, cell in self.cells.items():
            kind = cell["type"]
            if kind not in FLOPS and kind not in CLOCK_GATES and kind not in functions:
                fail(f"no logic function for {kind}")
        self.values = {}

    def value(self, bit):
        if bit in ("0", "1"):
            return int(bit)
        return self.values[bit]

    def pin(self, cell, pin):
        return self.value(self.cells[cell]["connections"][pin][0])

    def evaluate(self, inputs):
        module = self.netlist.module
        self.values = {}
        for port, level in inputs.items():
            self.values[module["ports"][port]["bits"][0]] = level
        for name, state in self.flops.items():
            cell = self.cells[name]
            self.values[cell["connections"]["Q"][0]] = state
            if "Q_N" in cell["connections"]:
                self.values[cell["connections"]["Q_N"][0]] = 1 - state

        pending = [n for n in self.cells if n not in self.flops]
        while pending:
            waiting = []
            for name in pending:
                cell = self.cells[name]
                inputs_known = all(
                    isinstance(bit, str) or bit in self.values
                    for pin, bits in cell["connections"].items()
                    if cell["port_directions"][pin] == "input"
                    for bit in bits
                )
                if not inputs_known:
                    waiting.append(name)
                    continue
                if name in self.latches:
                    if self.pin(name, "CLK") == 0:
                        self.latches[name] = self.pin(name, "GATE")
                    output = self.pin(name, "CLK") & self.latches[name]
                    self.values[cell["connections"]["GCLK"][0]] = output
                    continue
                scope = {
                    pin: bool(self.value(bits[0]))
                    for pin, bits in cell["connections"].items()
                    if cell["port_directions"][pin] == "input"
                }
                for pin, expression in self.functions[cell["type"]].items():
                    if pin in cell["connections"]:
                        level = int(bool(eval(expression, {}, scope)))
                        self.values[cell["connections"][pin][0]] = level
            if len(waiting) == len(pending):
                fail("combinational loop in the netlist")
            pending = waiting

        changed = False
        for name in self.flops:
            if self.pin(name, "RESET_B") == 0 and self.flops[name]:
                self.flops[name] = 0
                changed = True
        if changed:
            self.evaluate(inputs)

    def cycle(self, rst_n, range_level):
        low = {"clk": 0, "rst_n": rst_n, "range": range_level}
        self.evaluate(low)
        clocks = {n: self.pin(n, "CLK") for n in self.flops}
        data = {n: self.pin(n, "D") for n in self.flops}
        self.evaluate(dict(low, clk=1))
        for name in self.flops:
            if clocks[name] == 0 and self.pin(name, "CLK") == 1:
                if self.pin(name, "RESET_B"):
                    self.flops[name] = data[name]
        self.evaluate(low)


def finished_levels(netlist, functions, periods, level, clock):
    """Levels of every inner net once reset and the settle count are done at
    the given range level, with the clock held at the given level."""
    model = LogicModel(netlist, functions)
    for _ in range(3):
        model.cycle(0, level)
    for _ in range(periods):
        model.cycle(1, level)
    port = netlist.module["ports"]
    settle = model.value(port["settle"]["bits"][0])
    range_hi = model.value(port["range_hi"]["bits"][0])
    if settle != 0 or range_hi != level:
        fail(f"logic model not finished after {periods} periods at range={level}")

    latched = dict(model.latches)
    if clock:
        data = {name: model.pin(name, "D") for name in model.flops}
        model.evaluate({"clk": 1, "rst_n": 1, "range": level})
        for name in model.flops:
            if model.pin(name, "CLK") and data[name] != model.flops[name]:
                fail(f"{name} would change on a held-high clock at range={level}")

    # Every inner net is set as well. With the storage nodes alone, Newton
    # failed from the all-zero start and source stepping then reset the
    # flip-flops.
    levels = {}
    for bit, value in model.values.items():
        if isinstance(bit, int) and netlist.net(bit) not in netlist.ports:
            levels[netlist.net(bit)] = value
    for name, port in netlist.module["ports"].items():
        if port["direction"] == "output":
            levels[OUTPUT_PORT + name] = model.value(port["bits"][0])
    for name in model.flops:
        cell = model.cells[name]
        instance = netlist.instances[name]
        d, q = model.pin(name, "D"), model.flops[name]
        table = FLOP_NODES_HIGH if model.pin(name, "CLK") else FLOP_NODES
        for node, function in table.items():
            levels[f"{instance}.{node}"] = function(d, q)
        levels[netlist.net(cell["connections"]["Q"][0])] = q
        if "Q_N" in cell["connections"]:
            levels[netlist.net(cell["connections"]["Q_N"][0])] = 1 - q
    for name in model.latches:
        cell = model.cells[name]
        instance = netlist.instances[name]
        if model.pin(name, "CLK"):
            table, gate = CLOCK_GATE_NODES_HIGH, latched[name]
        else:
            table, gate = CLOCK_GATE_NODES, model.pin(name, "GATE")
        for node, function in table.items():
            levels[f"{instance}.{node}"] = function(gate)
        levels[netlist.net(cell["connections"]["GCLK"][0])] = model.pin(name, "CLK") & gate
    return levels


def level_expression(values):
    """Deck expression of a node's level from its four logic values, keyed by
    (range, clock)."""
    if len(set(values.values())) == 1:
        return "{vdd}" if values[0, 0] else "0"
    by_range = all(values[level, 0] == values[level, 1] for level in (0, 1))
    by_clock = all(values[0, clock] == values[1, clock] for clock in (0, 1))
    if by_range:
        return "{range*vdd}" if values[1, 0] else "{(1-range)*vdd}"
    if by_clock:
        return "{clock_low*vdd}" if values[0, 1] else "{(1-clock_low)*vdd}"
    factors = {0: "(1-{name})", 1: "{name}"}
    terms = [
        factors[level].format(name="range") + "*" + factors[clock].format(name="clock_low")
        for (level, clock), value in sorted(values.items())
        if value
    ]
    return "{vdd*(" + "+".join(terms) + ")}"


def nodeset(netlist, functions, kit_spice, prefix, periods):
    """Run reset and the settle count in the logic model for both range
    levels and both held clock levels, then write every inner node."""
    states = {
        (level, clock): finished_levels(netlist, functions, periods, level, clock)
        for level in (0, 1)
        for clock in (0, 1)
    }

    for kind, nodes in ((FLOPS, FLOP_NODES), (CLOCK_GATES, CLOCK_GATE_NODES)):
        for cell in {c["type"] for c in netlist.module["cells"].values()} & kind:
            missing = set(nodes) - read_cell_nodes(kit_spice, cell)
            if missing:
                fail(f"{cell} has no node {', '.join(sorted(missing))}")

    lines = [
        "* Generated by rtl/export_spice.py: phasegen in its finished state.",
        "* Reset released, settle count finished, range_hi equal to the deck",
        "* parameter range and clk held at the deck parameter clock_low (each 0 or",
        "* 1). Needs the parameters vdd, range and clock_low. Output ports are set",
        "* at the nets of the same name in the instance above.",
    ]
    # The outputs are set at the parent's nets of the same name, so that the
    # switches that they drive start in their held state.
    parent = prefix.rpartition(".")[0]
    if not parent:
        fail(f"--prefix {prefix} names no parent instance for the output ports")
    for node in sorted(states[0, 0]):
        values = {key: state[node] for key, state in states.items()}
        if node.startswith(OUTPUT_PORT):
            path = f"{parent}.{node[len(OUTPUT_PORT):]}"
        else:
            path = f"{prefix}.{node}"
        lines.append(f".nodeset v({path})={level_expression(values)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="Phase generator netlist as a SPICE subcircuit of kit cells"
    )
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--spice", required=True, help="subcircuit to write")
    parser.add_argument("--nodeset", help="finished-state .nodeset lines to write")
    parser.add_argument("--prefix", default="xdut.xphase")
    parser.add_argument("--periods", type=int, default=100)
    parser.add_argument("--source", default="rtl/phasegen.sv")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    if "phasegen" not in design["modules"]:
        fail("no module phasegen in the netlist")
    functions = read_functions(args.liberty)
    netlist = Netlist(
        design["modules"]["phasegen"], read_pin_orders(args.kit_spice), functions
    )
    netlist.check_drivers()
    Path(args.spice).write_text(netlist.subcircuit(args.source))

    if args.nodeset:
        text = nodeset(netlist, functions, args.kit_spice, args.prefix, args.periods)
        Path(args.nodeset).write_text(text)


if __name__ == "__main__":
    main()
