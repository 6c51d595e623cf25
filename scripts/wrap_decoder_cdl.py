#!/usr/bin/env python3
"""Decoder CDL to a SPICE subcircuit with supplies."""

import re
import sys

PORTS = {
    "clk": "CLK",
    "rst_n": "RST_N",
    "clk_ok": "CLK_OK",
    "rail_ok": "RAIL_OK",
    "mode[1]": "MODE1",
    "mode[0]": "MODE0",
    "en_txs": "EN_TXS",
    "en_txh": "EN_TXH",
    "en_rxs": "EN_RXS",
    "en_rxh": "EN_RXH",
    "en_ts": "EN_TS",
}
SUPPLY_PORTS = {"VDD", "VSS"}
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
ORDER = ["CLK", "RST_N", "CLK_OK", "RAIL_OK", "MODE1", "MODE0", "EN_TXS", "EN_TXH", "EN_RXS", "EN_RXH", "EN_TS", "VDD", "VSS"]


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    return lines


class Master:
    def __init__(self, pins):
        self.pins = pins
        self.outputs = set()
        self.devices = 0


def read_masters(path):
    masters = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            current = masters[words[1]] = Master(words[2:])
        elif keyword == ".ENDS":
            current = None
        elif current is None:
            continue
        elif keyword == "*.PININFO":
            current.outputs |= {word.split(":")[0] for word in words[1:] if word.endswith(":O")}
        elif not line.startswith("*"):
            current.devices += 1
    return masters


def plain(name):
    return re.sub(r"[\[\]$]", "_", name.replace("\\", ""))


def node(name):
    name = name.replace("\\", "")
    if name in PORTS:
        return PORTS[name]
    return plain(name)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: wrap_decoder_cdl.py DECODER_CDL KIT_CDL OUT_SPICE")
    decoder_cdl, kit_cdl, out_path = sys.argv[1:]
    masters = read_masters(kit_cdl)

    # collect the instances of the decoder subcircuit
    ports = None
    instances = []
    for line in logical_lines(decoder_cdl):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            ports = [port for port in words[2:] if port not in SUPPLY_PORTS]
        elif keyword == ".ENDS":
            break
        elif ports is not None and keyword.startswith("X"):
            instances.append(words)
    if ports is None or sorted(ports) != sorted(PORTS):
        sys.exit(f"error: decoder ports {ports} do not match {sorted(PORTS)}")
    if not instances:
        sys.exit("error: no cell instances in " + decoder_cdl)

    # tie supply pins and rename nets
    # Taps, fillers and antenna diodes have no devices in the kit CDL and are left out. Decaps
    # are real capacitance and stay, though the flow's filler list places none.
    body = []
    empty = 0
    for words in instances:
        name, pins, master_name = words[0], words[1:-1], words[-1]
        master = masters.get(master_name)
        if master is None or len(master.pins) != len(pins):
            sys.exit(f"error: {name} does not fit master {master_name}")
        if master.devices == 0:
            empty += 1
            continue
        nets = []
        for pin, net in zip(master.pins, pins):
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif not net.startswith("_unconnected"):
                nets.append(node(net))
            elif pin in master.outputs:
                nets.append(f"open_{plain(name)}_{pin}")
            else:
                sys.exit(f"error: {name} leaves input {pin} open")
        body.append(" ".join([plain(name)] + nets + [master_name]))
    if not body:
        sys.exit("error: no cell with devices in " + decoder_cdl)

    with open(out_path, "w") as out:
        out.write("* semita-switch decoder, sky130_fd_sc_hd gates placed and routed by OpenROAD\n\n")
        out.write(".subckt decoder " + " ".join(ORDER) + "\n")
        out.write("\n".join(body) + "\n")
        out.write(".ends decoder\n")
    print(f"wrote {out_path} with {len(body)} cells, {empty} cells without devices left out")


if __name__ == "__main__":
    main()
