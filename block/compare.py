#!/usr/bin/env python3
# ----------------------------------------------------------------------
# compare.py    routed netlist against the block netlist
# ----------------------------------------------------------------------
# The routed check of signoff takes its schematic from the routed
# database, so a block that the flow changed still passes it. This
# compares the instances, their masters and every net, named by the pins
# and ports it joins, with the netlist that was written. Fill and decap
# cells hold no net and are left out.

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import explore  # noqa: E402

PHYSICAL = ("sg13g2_fill_", "sg13g2_decap_")


def connectivity(module, netlist):
    instances = {}
    nets = {}
    for name, port in module.get("ports", {}).items():
        for bit in port["bits"]:
            nets.setdefault(bit, set()).add(name)
    for name, cell in module.get("cells", {}).items():
        if cell["type"].startswith(PHYSICAL):
            continue
        instances[name] = cell["type"]
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise explore.Failure(f"{netlist}: pin {pin} of {name} is {len(bits)} bits wide")
            nets.setdefault(bits[0], set()).add(f"{name}/{pin}")
    for bit in nets:
        if bit in ("0", "1", "x", "z"):
            raise explore.Failure(f"{netlist}: {', '.join(sorted(nets[bit]))} tied to {bit}")
    return instances, {frozenset(members) for members in nets.values()}


def differences(golden, routed):
    golden_cells, golden_nets = golden
    routed_cells, routed_nets = routed
    found = []
    for name in sorted(set(golden_cells) - set(routed_cells)):
        found.append(f"instance {name} ({golden_cells[name]}) is missing")
    for name in sorted(set(routed_cells) - set(golden_cells)):
        found.append(f"instance {name} ({routed_cells[name]}) was added")
    for name in sorted(set(golden_cells) & set(routed_cells)):
        if golden_cells[name] != routed_cells[name]:
            found.append(f"instance {name} is {routed_cells[name]}, not {golden_cells[name]}")
    for net in sorted(golden_nets - routed_nets, key=sorted):
        found.append(f"net of {', '.join(sorted(net))} is not joined alike")
    for net in sorted(routed_nets - golden_nets, key=sorted):
        found.append(f"routed net of {', '.join(sorted(net))} is new")
    return found


def main():
    parser = argparse.ArgumentParser(
        description="Compare a routed netlist with the block netlist, instance by instance and net by net.")
    parser.add_argument("golden")
    parser.add_argument("routed")
    parser.add_argument("--lib", action="append", default=None,
                        help="Liberty file, repeated (default: skelc tt and the kit's typical)")
    parser.add_argument("--top", default="fifo")
    options = parser.parse_args()

    libraries = options.lib
    if libraries is None:
        kit = os.environ.get("PDK_ROOT") or "/opt/pdk"
        libraries = [explore.SKELC_LIB, os.path.join(kit, explore.KIT_LIB)]

    try:
        sides = []
        for netlist in (options.golden, options.routed):
            module = explore.read_netlist(netlist, libraries, options.top)
            sides.append(connectivity(module, netlist))
    except explore.Failure as error:
        print(f"compare: error: {error}")
        return 2
    except Exception as error:
        print(f"compare: error: internal: {type(error).__name__}: {error}")
        return 2

    found = differences(*sides)
    for line in found:
        print(f"compare: {line}")
    instances, nets = sides[0]
    if not instances:
        print(f"compare: error: {options.golden} holds no instance")
        return 2
    if found:
        print(f"compare: FAIL, {len(found)} difference{'' if len(found) == 1 else 's'}")
        return 1
    print(f"compare: PASS, {len(instances)} instances and {len(nets)} nets alike")
    return 0


if __name__ == "__main__":
    sys.exit(main())
