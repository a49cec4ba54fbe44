#!/usr/bin/env python3
# ----------------------------------------------------------------------
# lumped_spef.py    SPEF with one lumped capacitance per net, for tests
# ----------------------------------------------------------------------
# python3 tests/lumped_spef.py NETLIST OUT [--cap PF] [--drop NET]
#
# Writes a SPEF for the top module of NETLIST in which every net has CAP
# picofarads to ground at its driver and 1 ohm from the driver to each
# other pin or port. --drop leaves the named net out, so that the
# parasitics cover all but one driver.

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "block"))
import explore  # noqa: E402

DIRECTION = {"input": "I", "output": "O", "inout": "B"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--cap", type=float, default=0.002)
    parser.add_argument("--drop", default=None)
    parser.add_argument("--top", default="fifo")
    options = parser.parse_args()

    kit = os.environ.get("PDK_ROOT") or "/opt/pdk"
    module = explore.read_netlist(options.netlist,
                                  [explore.SKELC_LIB, os.path.join(kit, explore.KIT_LIB)],
                                  options.top)

    # every bit named by its net, with the pins and ports on it
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        names.setdefault(net["bits"][0], name)
    members = {}
    for name, port in module["ports"].items():
        # an input port drives its net from outside
        members.setdefault(port["bits"][0], []).append(
            (name, DIRECTION[port["direction"]], port["direction"] == "input"))
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            direction = DIRECTION[cell["port_directions"][pin]]
            members.setdefault(bits[0], []).append(
                (f"{name}:{pin}", direction, direction == "O"))

    lines = [
        '*SPEF "ieee 1481-1999"',
        f'*DESIGN "{options.top}"',
        '*DATE "none"', '*VENDOR "skelc tests"', '*PROGRAM "lumped_spef.py"',
        '*VERSION "1"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
        "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER []",
        "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
    ]
    for bit in sorted(members, key=lambda b: names.get(b, "")):
        net = names.get(bit)
        if net is None or net == options.drop:
            continue
        pins = members[bit]
        drivers = [node for node, _, drives in pins if drives]
        if len(drivers) != 1:
            print(f"lumped_spef: net {net} has {len(drivers)} drivers", file=sys.stderr)
            return 2
        lines += [f"*D_NET {net} {options.cap:g}", "*CONN"]
        lines += [f"*{'I' if ':' in node else 'P'} {node} {direction}" for node, direction, _ in pins]
        lines += ["*CAP", f"1 {drivers[0]} {options.cap:g}", "*RES"]
        lines += [f"{number} {drivers[0]} {node} 1" for number, node in
                  enumerate((node for node, _, drives in pins if not drives), start=1)]
        lines += ["*END", ""]
    if options.drop is not None and options.drop not in names.values():
        print(f"lumped_spef: no net {options.drop}", file=sys.stderr)
        return 2
    with open(options.out, "w") as out:
        out.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
