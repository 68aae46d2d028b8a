#!/usr/bin/env python3
"""SPICE netlist from a Yosys JSON netlist of kit cells."""

import argparse
import json
import os
import re
import sys
import tomllib

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANTS = {"0": "VGND", "1": "VPWR"}


class NetlistError(Exception):
    pass


def default_cell_spice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")


def read_cell_pins(path):
    """Map each kit cell name to the pin order of its .subckt line."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell SPICE {path}: {error.strerror}")

    # Join continuation lines first
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} holds no Yosys modules")
    if top not in modules:
        raise NetlistError(f"{path} holds no module {top}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")
    return module


def bit_names(name, port):
    """Names of a port's bits, LSB first as Yosys lists them."""
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"port {name} has no bits")
    if len(bits) == 1 and "offset" not in port:
        return [name]
    offset = port.get("offset", 0)
    width = len(bits)
    if port.get("upto"):
        return [f"{name}[{offset + width - 1 - i}]" for i in range(width)]
    return [f"{name}[{offset + i}]" for i in range(width)]


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", name.lstrip("\\"))


class NetNamer:
    """Give each Yosys bit one SPICE node name."""

    def __init__(self, module):
        self.names = {}
        self.used = set(SUPPLY_PINS.values())
        self.ports = []

        # Name port bits after their ports
        for name, port in module["ports"].items():
            if port.get("direction") not in ("input", "output", "inout"):
                raise NetlistError(f"port {name} has no direction")
            labels = bit_names(name, port)
            for bit, label in zip(port["bits"], labels):
                if bit in CONSTANTS or isinstance(bit, str):
                    raise NetlistError(f"port bit {label} is tied to a constant ({bit}); "
                                       "a driver cell is needed")
                if bit in self.names:
                    raise NetlistError(f"port bits {self.names[bit]} and {label} "
                                       "share one net; a buffer cell is needed")
                if label in self.used:
                    raise NetlistError(f"port name {label} clashes with a supply")
                self.names[bit] = label
                self.used.add(label)
            self.ports.append((name, port, labels))

        # Prefer readable names for inner nets
        for name, net in module.get("netnames", {}).items():
            if net.get("hide_name"):
                continue
            labels = bit_names(sanitize(name), net)
            for bit, label in zip(net.get("bits", []), labels):
                if isinstance(bit, int) and bit not in self.names:
                    self.names[bit] = self.unique(label)

    def unique(self, label):
        candidate = label
        count = 1
        while candidate in self.used:
            candidate = f"{label}_{count}"
            count += 1
        self.used.add(candidate)
        return candidate

    def node(self, bit):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise NetlistError(f"undriven or unknown bit '{bit}' in the netlist")
        if bit not in self.names:
            self.names[bit] = self.unique(f"n{bit}")
        return self.names[bit]

    def port_order(self):
        """Port nodes in declaration order, each bus left bit first."""
        order = []
        for _, _, labels in self.ports:
            order.extend(reversed(labels))
        return order + ["VPWR", "VGND"]


def cell_lines(module, namer, cell_pins):
    lines = []
    instances = set()
    for name, cell in module["cells"].items():
        kind = cell.get("type", "")
        if not kind.startswith(CELL_PREFIX) or kind not in cell_pins:
            raise NetlistError(f"cell {name} of type {kind} is no kit cell "
                               f"in the {CELL_PREFIX}* library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})

        # Order pins as the kit subcircuit does
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) == "output":
                    nodes.append(namer.unique(f"{sanitize(name)}_{pin}_open"))
                    continue
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) has {len(bits)} bits")
            nodes.append(namer.node(bits[0]))

        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) has pins {sorted(unknown)} "
                               "that the kit subcircuit lacks")

        # Number the cells that Yosys named itself
        if cell.get("hide_name"):
            instance = f"X{len(lines)}"
        else:
            instance = "X" + sanitize(name).strip("_")
        while instance in instances:
            instance += "_"
        instances.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    return lines


def extracted_cells(config_path):
    """Kit cells that a sign-off configuration simulates from their extracted layouts."""
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {config_path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{config_path} is not valid TOML: {error}")
    return {cell.get("name") for cell in config.get("cell", []) if cell.get("parasitics") == "c"}


def write_netlist(json_path, top, spice_path, cell_spice, config_path=None):
    cell_pins = read_cell_pins(cell_spice)
    module = read_module(json_path, top)
    namer = NetNamer(module)
    lines = cell_lines(module, namer, cell_pins)
    if not lines:
        raise NetlistError(f"module {top} holds no cells")

    # Refuse kit cells that would run from the kit's plain SPICE
    # The plain SPICE has no junction areas or wiring and reads about a quarter less power.
    if config_path:
        listed = extracted_cells(config_path)
        missing = sorted({line.split()[-1] for line in lines} - listed)
        if missing:
            raise NetlistError(f"{config_path} lists no [[cell]] with parasitics = \"c\" for "
                               f"{', '.join(missing)}")

    header = f".subckt {top} {' '.join(namer.port_order())}"
    text = "\n".join([f"* {top} from {os.path.basename(json_path)}", header]
                     + lines + [f".ends {top}", ""])
    with open(spice_path, "w") as handle:
        handle.write(text)
    return len(lines)


def port_bit(module, name):
    port = module["ports"].get(name)
    if not port or len(port.get("bits", [])) != 1:
        raise NetlistError(f"the module has no one-bit port {name}")
    return port["bits"][0]


def load_lines(module, namer, cell_pins, top):
    """Subcircuits of the controller's load on comp and of its top_en driver, for the benches.

    The comp load holds every cell that reads comp, with its other inputs on VGND. The driver is
    the cell that drives top_en, with its inputs as the ports released and strobe_hold, which
    equals sample outside calibration.
    """
    comp, top_en = port_bit(module, "comp"), port_bit(module, "top_en")
    load, driver = [], []
    for name, cell in module["cells"].items():
        kind = cell["type"]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        reads_comp = any(bits == [comp] and directions.get(pin) == "input" for pin, bits in connections.items())
        drives_top_en = any(bits == [top_en] and directions.get(pin) == "output" for pin, bits in connections.items())
        if reads_comp:
            nodes = []
            for pin in cell_pins[kind]:
                if pin in SUPPLY_PINS:
                    nodes.append(SUPPLY_PINS[pin])
                elif connections.get(pin) == [comp]:
                    nodes.append("comp")
                elif directions.get(pin) == "output":
                    nodes.append(f"open{len(load)}_{pin}")
                else:
                    nodes.append("VGND")
            load.append(f"X{len(load)} {' '.join(nodes)} {kind}")
        if drives_top_en:
            nodes = []
            for pin in cell_pins[kind]:
                if pin in SUPPLY_PINS:
                    nodes.append(SUPPLY_PINS[pin])
                elif pin not in connections:
                    raise NetlistError(f"pin {pin} of the top_en driver {name} is unconnected")
                else:
                    nodes.append(namer.node(connections[pin][0]))
            inputs = sorted(set(nodes) - {"top_en", "VPWR", "VGND"})
            if inputs != ["released", "strobe_hold"]:
                raise NetlistError(f"the top_en driver {name} ({kind}) reads {', '.join(inputs)}, "
                                   "and the benches drive it from released and strobe_hold")
            driver.append(f"X0 {' '.join(nodes)} {kind}")
    if not load or len(driver) != 1:
        raise NetlistError(f"found {len(load)} cells on comp and {len(driver)} drivers of top_en")
    return ([f"* cells of {top} that read comp", f".subckt {top}_comp_load comp VPWR VGND"] + load
            + [f".ends {top}_comp_load", "", f"* cell of {top} that drives top_en",
               f".subckt {top}_top_en_driver released strobe_hold top_en VPWR VGND"] + driver
            + [f".ends {top}_top_en_driver", ""])


def write_loads(json_path, top, load_path, cell_spice):
    cell_pins = read_cell_pins(cell_spice)
    module = read_module(json_path, top)
    lines = load_lines(module, NetNamer(module), cell_pins, top)
    with open(load_path, "w") as handle:
        handle.write("\n".join([f"* loads of {top} from {os.path.basename(json_path)}"] + lines))
    return sum(line.startswith("X") for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("top", help="module to write")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cell-spice", default=default_cell_spice(),
                        help="kit SPICE that defines the cells' pin order")
    parser.add_argument("--extracted", metavar="CONFIG",
                        help="sign-off configuration that must list every cell used with parasitics = \"c\"")
    parser.add_argument("--loads", metavar="SPICE",
                        help="also write the subcircuits of the load on comp and of the top_en driver")
    args = parser.parse_args(argv)

    print(f"writing {args.spice} from {args.json}")
    try:
        count = write_netlist(args.json, args.top, args.spice, args.cell_spice, args.extracted)
        print(f"wrote {count} cell instances of {args.top}")
        if args.loads:
            print(f"writing {args.loads}")
            count = write_loads(args.json, args.top, args.loads, args.cell_spice)
            print(f"wrote {count} cell instances of the comp load and the top_en driver")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
