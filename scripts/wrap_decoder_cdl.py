#!/usr/bin/env python3
"""Decoder CDL to a SPICE subcircuit with supplies."""

import os
import re
import sys

PORTS = {
    "clk": "CLK",
    "rst_n": "RST_N",
    "rail_ok": "RAIL_OK",
    "mode[1]": "MODE1",
    "mode[0]": "MODE0",
    "en_txs": "EN_TXS",
    "en_txh": "EN_TXH",
    "en_rxs": "EN_RXS",
    "en_rxh": "EN_RXH",
    "en_ts": "EN_TS",
}
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}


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


def master_pins(path):
    pins = {}
    for line in logical_lines(path):
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            pins[words[1]] = words[2:]
    return pins


def node(name):
    if name in PORTS:
        return PORTS[name]
    return re.sub(r"[\[\]]", "_", name)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: wrap_decoder_cdl.py DECODER_CDL KIT_CDL OUT_SPICE")
    decoder_cdl, kit_cdl, out_path = sys.argv[1:]
    masters = master_pins(kit_cdl)

    # collect the instances of the decoder subcircuit
    ports = None
    instances = []
    for line in logical_lines(decoder_cdl):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            ports = words[2:]
        elif keyword == ".ENDS":
            break
        elif ports is not None and keyword.startswith("X"):
            instances.append(words)
    if ports is None or sorted(ports) != sorted(PORTS):
        sys.exit(f"error: decoder ports {ports} do not match {sorted(PORTS)}")
    if not instances:
        sys.exit("error: no cell instances in " + decoder_cdl)

    # tie supply pins and rename nets
    body = []
    for words in instances:
        name, pins, master = words[0], words[1:-1], words[-1]
        if master not in masters or len(masters[master]) != len(pins):
            sys.exit(f"error: {name} does not fit master {master}")
        nets = [SUPPLIES.get(pin, None) or node(net) for pin, net in zip(masters[master], pins)]
        unconnected = [pin for pin, net in zip(masters[master], nets) if net.startswith("_unconnected")]
        if unconnected:
            sys.exit(f"error: {name} leaves {unconnected} open")
        body.append(" ".join([name] + nets + [master]))

    order = ["CLK", "RST_N", "RAIL_OK", "MODE1", "MODE0", "EN_TXS", "EN_TXH", "EN_RXS", "EN_RXH", "EN_TS", "VDD", "VSS"]
    with open(out_path, "w") as out:
        out.write("* semita-switch decoder, sky130_fd_sc_hd gates\n\n")
        out.write(".subckt decoder " + " ".join(order) + "\n")
        out.write("\n".join(body) + "\n")
        out.write(".ends decoder\n")
    print(f"wrote {out_path} with {len(body)} cells")


if __name__ == "__main__":
    main()
