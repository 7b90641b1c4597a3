"""Smallest saturation margin (vds - vdsat) over a named list of the Gm's and int1's devices, and the device that
sets it, from the headroom bench's operating point."""
import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPIES = {"xz": "zero input", "xf": "full scale"}
INSTANCES = {"gm_fc": "xgm", "int1": "xint1"}
LISTED = 21  # characters of a device name in ngspice's listing

# Current sources, cascodes, input pairs and CMFB devices. Diodes are saturated by their own connection, switches
# are meant to be in triode, and xmwb of gm_fc sits in triode on purpose to set the cascode bias.
NAMED = {
    "gm_fc": ["xmt", "xmi1", "xmi2", "xmn1", "xmn2", "xmc1", "xmc2", "xmq1", "xmq2", "xml1", "xml2", "xms1", "xms2",
              "xmr1", "xmr2", "xmt2", "xmpn", "xmpc", "xmpw", "xmnk"],
    "int1": ["xmt", "xmi1", "xmi2", "xml1", "xml2", "xmf1", "xmf2", "xmo1", "xmo2", "xms1", "xms2", "xmc1", "xmc2",
             "xmc3", "xmc4", "xmct", "xmpn"],
}


class HeadroomError(ValueError):
    pass


# NETLISTS
def devices(path, cell):
    """{instance: (kind, drain, gate, source)} of the MOS devices of one subcircuit, schematic or extracted."""
    try:
        text = open(path).read()
    except OSError as error:
        raise HeadroomError(f"cannot read {path}: {error.strerror}") from None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found, inside = {}, False
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found[words[0].lower()] = (words[5], words[1], words[2], words[3])
    if not found:
        raise HeadroomError(f"no subcircuit {cell} with MOS devices in {path}")
    return found


def key(device):
    kind, drain, gate, source = device
    return kind, gate, frozenset((drain, source))


def fingers(named, schematic, simulated):
    """The simulated devices (fingers, where the layout has them) of each named schematic device, matched by kind,
    gate and channel nets, since an extraction renumbers its devices and may swap drain and source."""
    found = {}
    for name in named:
        if name not in schematic:
            raise HeadroomError(f"{name} is not in the schematic")
        wanted = key(schematic[name])
        found[name] = [instance for instance, device in simulated.items() if key(device) == wanted]
        if not found[name]:
            raise HeadroomError(f"no simulated device has the nets of {name}")
    return found


# OPERATING POINT
def read_show(path):
    """{device: {parameter: value}} from ngspice's 'show all : ...' listing; values that are not numbers (other
    device kinds print ?????????) are left out."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise HeadroomError(f"cannot read {path}: {error.strerror}") from None
    table, names = {}, None
    for line in lines:
        words = line.split()
        if not words:
            names = None
        elif words[0] == "device":
            names = words[1:]
        elif names and len(words) == len(names) + 1 and words[0] != "model":
            for name, value in zip(names, words[1:]):
                try:
                    table.setdefault(name, {})[words[0]] = float(value)
                except ValueError:
                    pass
    if not table:
        raise HeadroomError(f"no device listing in {path}")
    return table


def margins(table, copy, instance, simulated):
    """vsat (vds - vdsat) of each simulated device of one instance in one copy. ngspice cuts a listed name at
    LISTED characters, so the name must still hold the whole instance path there."""
    found = {}
    for device, (kind, *_) in simulated.items():
        path = f"n.{copy}.{instance}.{device}."
        if len(path) > LISTED:
            raise HeadroomError(f"{path[:-1]} is too long to be told apart in the listing")
        listed = f"{path}n{kind}"[:LISTED]
        if "vsat" not in table.get(listed, {}):
            raise HeadroomError(f"{path[:-1]} has no margin in the listing")
        value = table[listed]["vsat"]
        if not math.isfinite(value):
            raise HeadroomError(f"{path[:-1]} has no finite margin")
        found[device] = value
    return found


def worst_of(rows):
    return min(rows, key=lambda row: row[-1])


def collect(show, netlist, schematics):
    table = read_show(show)
    rows = []
    for cell, named in NAMED.items():
        simulated = devices(netlist, cell)
        groups = fingers(named, devices(os.path.join(schematics, f"{cell}.spice"), cell), simulated)
        used = {device: simulated[device] for group in groups.values() for device in group}
        for copy in COPIES:
            values = margins(table, copy, INSTANCES[cell], used)
            rows += [(copy, cell, name, min(values[device] for device in group)) for name, group in groups.items()]
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--show", default=os.path.join(folder, "headroom.txt"))
    parser.add_argument("--netlist", default=os.path.join(folder, "cells.spice"))
    parser.add_argument("--schematics", default=os.path.join(ROOT, "cells"))
    args = parser.parse_args()
    try:
        rows = collect(args.show, args.netlist, args.schematics)
    except HeadroomError as error:
        sys.exit(f"headroom_post: {error}")
    for copy, label in COPIES.items():
        own = [row for row in rows if row[0] == copy]
        print(f"{label}: " + ", ".join(f"{cell}.{name} {value * 1e3:.0f}" for _, cell, name, value in
                                        sorted(own, key=lambda row: row[-1])[:6]) + " mV")
    lowest = worst_of(rows)
    print(f"smallest margin: {lowest[3] * 1e3:.1f} mV, {lowest[2]} of {lowest[1]} at {COPIES[lowest[0]]}")
    print(f"headroom_zero_mv = {worst_of([row for row in rows if row[0] == 'xz'])[3] * 1e3:.2f}")
    print(f"headroom_full_mv = {worst_of([row for row in rows if row[0] == 'xf'])[3] * 1e3:.2f}")
    print(f"headroom_mv = {lowest[3] * 1e3:.2f}")


if __name__ == "__main__":
    main()
