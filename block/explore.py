#!/usr/bin/env python3
# ----------------------------------------------------------------------
# explore.py    exhaustive state exploration of the FIFO lanes
# ----------------------------------------------------------------------

import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import traceback
import tempfile
from collections import deque

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SKELC_LIB = os.path.join(ROOT, "lib", "skelc_tt.lib")
KIT_LIB = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                       "sg13g2_stdcell_typ_1p20V_25C.lib")

LIMIT = 1000000
CUT = 2
TRIALS = 100000
SHOWN = 5
TRACE = 40
X = 2

LANE_PORTS = {
    "reset_b": "input",
    "in_req":  "input",
    "in_ack":  "output",
    "out_req": "output",
    "out_ack": "input",
}


class Failure(Exception):
    pass


# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------

TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"'
                   r'|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text, where):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise Failure(f"{where}: cannot read the text at offset {position}")
        token = match.group(0)
        position = match.end()
        if token[0].isspace() or token.startswith(("/*", "//", "\\")):
            continue
        found.append(token)
    return found


def unquote(token):
    if token.startswith('"'):
        return token[1:-1].replace("\\\n", " ")
    return token


def groups(items, where, position=0, depth=0):
    """Parse NAME (ARGS) { ... }, NAME : VALUE ; and NAME (ARGS) ;"""
    parsed = []
    while position < len(items):
        name = items[position]
        if name == "}":
            if depth == 0:
                raise Failure(f"{where}: unbalanced '}}'")
            return parsed, position + 1
        if position + 1 >= len(items):
            raise Failure(f"{where}: the text ends after '{name}'")
        mark = items[position + 1]
        if mark == ":":
            value = []
            position += 2
            while position < len(items) and items[position] not in (";", "}"):
                value.append(unquote(items[position]))
                position += 1
            if position >= len(items) or items[position] != ";":
                raise Failure(f"{where}: attribute '{name}' has no ';'")
            parsed.append(("attribute", name, " ".join(value)))
            position += 1
        elif mark == "(":
            arguments = []
            position += 2
            while position < len(items) and items[position] != ")":
                if items[position] != ",":
                    arguments.append(unquote(items[position]))
                position += 1
            if position + 1 >= len(items):
                raise Failure(f"{where}: group '{name}' is not closed")
            position += 1
            if items[position] == "{":
                body, position = groups(items, where, position + 1, depth + 1)
                parsed.append(("group", name, arguments, body))
            elif items[position] == ";":
                parsed.append(("complex", name, arguments))
                position += 1
            else:
                parsed.append(("complex", name, arguments))
        else:
            raise Failure(f"{where}: cannot read '{name} {mark}'")
    if depth:
        raise Failure(f"{where}: the text ends inside a group")
    return parsed, position


def cell_texts(path):
    """Cell name -> the text of its group, found by matching braces"""
    try:
        with open(path, encoding="utf-8", errors="replace") as channel:
            text = channel.read()
    except OSError as error:
        raise Failure(f"cannot read the Liberty file {path}: {error.strerror}")
    if not re.search(r"\blibrary\s*\(", text):
        raise Failure(f"{path}: no library group")
    found = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text):
        depth = 1
        position = match.end()
        while depth and position < len(text):
            character = text[position]
            if character == '"':
                end = text.find('"', position + 1)
                position = len(text) if end < 0 else end
            elif character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
            position += 1
        if depth:
            raise Failure(f"{path}: cell {match.group(1)} is not closed")
        found[match.group(1)] = text[match.start():position]
    if not found:
        raise Failure(f"{path}: no cell group")
    return found


# ----------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------

def parse_function(text, where):
    """Liberty function -> (names, evaluator of a dict of levels)"""
    items = re.findall(r"[A-Za-z_][\w\[\]\.]*|[01]|[!'&*|+^()]|\S", text)
    position = 0
    names = set()

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise Failure(f"{where}: function '{text}' ends early")
        if token == "!":
            take()
            inner = primary()
            node = lambda levels: 1 - inner(levels)
        elif token == "(":
            take()
            node = disjunction()
            if take_if(")") is None:
                raise Failure(f"{where}: function '{text}' has an open '('")
        elif token in ("0", "1"):
            take()
            constant = int(token)
            node = lambda levels: constant
        elif re.match(r"[A-Za-z_]", token):
            take()
            names.add(token)
            node = lambda levels: levels[token]
        else:
            raise Failure(f"{where}: cannot read '{token}' in function '{text}'")
        while peek() == "'":
            take()
            inner_node = node
            node = lambda levels, n=inner_node: 1 - n(levels)
        return node

    def take_if(token):
        if peek() == token:
            return take()
        return None

    def conjunction():
        node = primary()
        while True:
            if take_if("&") or take_if("*"):
                right = primary()
            elif peek() in ("!", "(", "0", "1") or (
                    peek() is not None and re.match(r"[A-Za-z_]", peek())):
                right = primary()
            else:
                return node
            left = node
            node = lambda levels, a=left, b=right: a(levels) & b(levels)

    def exclusive():
        node = conjunction()
        while take_if("^"):
            left, right = node, conjunction()
            node = lambda levels, a=left, b=right: a(levels) ^ b(levels)
        return node

    def disjunction():
        node = exclusive()
        while take_if("|") or take_if("+"):
            left, right = node, exclusive()
            node = lambda levels, a=left, b=right: a(levels) | b(levels)
        return node

    root = disjunction()
    if position != len(items):
        raise Failure(f"{where}: cannot read '{items[position]}' in function '{text}'")
    return names, root


# ----------------------------------------------------------------------
# Cell behaviour
# ----------------------------------------------------------------------

class Cell:
    """One library cell as a gate: inputs, output, next-state table.

    table maps the input levels (in the order of inputs) and, for a
    statetable cell, the present output level to the next output level.
    """

    def __init__(self, name, inputs, output, table, stateful, inverter):
        self.name = name
        self.inputs = inputs
        self.output = output
        self.table = table
        self.stateful = stateful
        self.inverter = inverter


def attribute(body, name):
    for item in body:
        if item[0] == "attribute" and item[1] == name:
            return item[2]
    return None


def read_statetable(group, inputs, where):
    columns = group[2]
    if len(columns) != 2:
        raise Failure(f"{where}: statetable needs an input and a node list")
    names = columns[0].split()
    nodes = columns[1].split()
    if sorted(names) != sorted(inputs):
        raise Failure(f"{where}: statetable inputs {names} are not the input pins {inputs}")
    if len(nodes) != 1:
        raise Failure(f"{where}: statetable holds {len(nodes)} nodes, only one is read")
    text = attribute(group[3], "table")
    if text is None:
        raise Failure(f"{where}: statetable has no table")
    rows = []
    for number, row in enumerate(text.split(","), 1):
        fields = row.split(":")
        if len(fields) != 3:
            raise Failure(f"{where}: cannot read statetable row {number} '{row.strip()}'")
        levels = fields[0].split()
        present = fields[1].split()
        following = fields[2].split()
        if (len(levels) != len(names) or len(present) != 1 or len(following) != 1
                or any(level not in ("L", "H", "-") for level in levels)
                or present[0] not in ("L", "H", "-")
                or following[0] not in ("L", "H", "N")):
            raise Failure(f"{where}: cannot read statetable row {number} '{row.strip()}'")
        rows.append((levels, present[0], following[0]))
    return names, nodes[0], rows


def next_state(rows, names, levels, present, where):
    for pattern, state, following in rows:
        if all(want == "-" or (want == "H") == bool(levels[name])
               for want, name in zip(pattern, names)) and (
                   state == "-" or (state == "H") == bool(present)):
            if following == "N":
                return present
            return int(following == "H")
    described = " ".join(f"{name}={levels[name]}" for name in names)
    raise Failure(f"{where}: statetable has no row for {described} with the node at {present}")


def read_cell(name, text, path):
    where = f"{path}: cell {name}"
    parsed, _ = groups(tokens(text, where), where)
    body = parsed[0][3]
    pins = [item for item in body if item[0] == "group" and item[1] == "pin"]
    inputs = [pin[2][0] for pin in pins if attribute(pin[3], "direction") == "input"]
    outputs = [pin for pin in pins if attribute(pin[3], "direction") == "output"]
    if len(outputs) != 1:
        raise Failure(f"{where}: has {len(outputs)} outputs, the explorer reads cells with one")
    output = outputs[0]
    tables = [item for item in body if item[0] == "group" and item[1] == "statetable"]
    other = [item for item in body if item[0] == "group" and item[1] in ("ff", "latch", "ff_bank")]
    if other:
        raise Failure(f"{where}: holds a {other[0][1]} group, which the explorer does not read")

    if tables:
        if len(tables) > 1:
            raise Failure(f"{where}: holds more than one statetable")
        names, node, rows = read_statetable(tables[0], inputs, where)
        expression = attribute(output[3], "state_function") or attribute(output[3], "function")
        if expression is None:
            raise Failure(f"{where}: output {output[2][0]} has no function of {node}")
        used, evaluate = parse_function(expression, where)
        if used != {node}:
            raise Failure(f"{where}: output function '{expression}' is not a function of {node} alone")
        if evaluate({node: 0}) == evaluate({node: 1}):
            raise Failure(f"{where}: output function '{expression}' does not follow {node}")
        inverted = evaluate({node: 0}) == 1
        table = {}
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            named = dict(zip(inputs, levels))
            for present in (0, 1):
                state = next_state(rows, names, named, present ^ inverted, where)
                table[levels + (present,)] = state ^ inverted
        return Cell(name, inputs, output[2][0], table, True, False)

    expression = attribute(output[3], "function")
    if expression is None:
        raise Failure(f"{where}: has neither a statetable nor an output function")
    used, evaluate = parse_function(expression, where)
    if not used <= set(inputs):
        raise Failure(f"{where}: function '{expression}' names {sorted(used - set(inputs))}, which are no input pins")
    table = {levels: evaluate(dict(zip(inputs, levels)))
             for levels in itertools.product((0, 1), repeat=len(inputs))}
    inverter = len(inputs) == 1 and table == {(0,): 1, (1,): 0}
    return Cell(name, inputs, output[2][0], table, False, inverter)


def read_library(paths, wanted):
    texts = {}
    for path in paths:
        for name, text in cell_texts(path).items():
            texts.setdefault(name, (text, path))
    cells = {}
    for name in sorted(wanted):
        if name not in texts:
            raise Failure(f"cell {name} is in no Liberty file given ({', '.join(paths)})")
        text, path = texts[name]
        cells[name] = read_cell(name, text, path)
    return cells


# ----------------------------------------------------------------------
# Netlist through Yosys
# ----------------------------------------------------------------------

def last_line(netlist):
    """Number of the last line of NETLIST that holds text"""
    try:
        with open(netlist, encoding="utf-8", errors="replace") as channel:
            lines = channel.read().splitlines()
    except OSError as error:
        raise Failure(f"cannot read the netlist {netlist}: {error.strerror}")
    for number in range(len(lines), 0, -1):
        if lines[number - 1].strip():
            return number
    return 1


def yosys(script):
    try:
        run = subprocess.run(["yosys", "-q", "-p", script],
                             capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"cannot run yosys: {error.strerror}")
    if run.returncode == 0:
        return None
    for line in (run.stderr + run.stdout).splitlines():
        if "ERROR" in line:
            return line.strip()
    return f"exit {run.returncode}"


def read_netlist(netlist, libraries, top):
    if not os.path.isfile(netlist):
        raise Failure(f"no netlist {netlist}")

    # netlist alone
    # Yosys 0.69 names line 1 (or a line past the end) for an unexpected
    # end of file, so such an error is given the last line that holds text.
    error = yosys(f'read_verilog "{netlist}"')
    if error is not None:
        match = re.match(r"(.*?):(\d+): ERROR: (.*)", error)
        if not match:
            raise Failure(f"yosys cannot read {netlist}: {error}")
        line, message = int(match.group(2)), match.group(3)
        if "unexpected end of file" in message:
            line = last_line(netlist)
        raise Failure(f"{netlist}:{line}: {message}")

    # netlist with its cells
    for path in libraries:
        if not os.path.isfile(path):
            raise Failure(f"no Liberty file {path}")
    with tempfile.TemporaryDirectory(prefix="explore.") as folder:
        output = os.path.join(folder, "netlist.json")
        script = "".join(f'read_liberty -lib "{path}"; ' for path in libraries)
        script += (f'read_verilog "{netlist}"; hierarchy -check -top {top}; '
                   f'flatten; write_json "{output}"')
        error = yosys(script)
        if error is not None:
            raise Failure(f"yosys cannot read {netlist} with its Liberty files: {error}")
        try:
            with open(output) as channel:
                design = json.load(channel)
        except (OSError, ValueError) as error:
            raise Failure(f"yosys wrote no readable JSON for {netlist}: {error}")
    modules = design.get("modules", {})
    if top not in modules:
        raise Failure(f"{netlist}: no module {top}")
    return modules[top]


# ----------------------------------------------------------------------
# Model of one lane
# ----------------------------------------------------------------------
# Every gate output, environment output and fork branch is one variable.
# A net read by more than one pin gets a branch variable for each reader,
# a wire with its own unbounded delay, unless an inverter drives it: the
# inverter's forked output is isochronic, every reader sees it at once.

class Variable:
    def __init__(self, name, kind, sources=(), table=None, stateful=False):
        self.name = name
        self.kind = kind
        self.sources = list(sources)
        self.table = table
        self.stateful = stateful


class Lane:
    def __init__(self, label, variables, resets, producers, consumers, stages):
        self.label = label
        self.variables = variables
        self.resets = resets
        self.producers = producers
        self.consumers = consumers
        self.stages = stages
        self.count = len(variables)


def build_model(module, cells, netlist):
    ports = module.get("ports", {})
    lanes = {}
    for name, port in ports.items():
        match = re.fullmatch(r"(reset_b|in_req|in_ack|out_req|out_ack)(\d+)", name)
        if not match:
            raise Failure(f"{netlist}: port {name} is not a lane port")
        if len(port["bits"]) != 1:
            raise Failure(f"{netlist}: port {name} is not one bit wide")
        if port["direction"] != LANE_PORTS[match.group(1)]:
            raise Failure(f"{netlist}: port {name} is an {port['direction']}")
        lanes.setdefault(match.group(2), {})[match.group(1)] = port["bits"][0]
    if not lanes:
        raise Failure(f"{netlist}: no lane ports")
    for lane, found in lanes.items():
        missing = sorted(set(LANE_PORTS) - set(found))
        if missing:
            raise Failure(f"{netlist}: lane {lane} has no port {', '.join(p + lane for p in missing)}")

    # drivers and readers of every net
    drivers = {}
    readers = {}
    instances = module.get("cells", {})
    if not instances:
        raise Failure(f"{netlist}: no cell instances")

    def drive(bit, who):
        if isinstance(bit, str):
            raise Failure(f"{netlist}: {who[0]} drives the constant {bit}")
        if bit in drivers:
            raise Failure(f"{netlist}: a net is driven by both {drivers[bit][0]} and {who[0]}")
        drivers[bit] = who

    for lane, found in lanes.items():
        drive(found["reset_b"], (f"reset_b{lane}", "reset", lane))
        drive(found["in_req"], (f"in_req{lane}", "producer", lane))
        drive(found["out_ack"], (f"out_ack{lane}", "consumer", lane))
        readers.setdefault(found["in_ack"], []).append((f"in_req{lane}", "in_ack"))
        readers.setdefault(found["out_req"], []).append((f"out_ack{lane}", "out_req"))

    for instance, body in instances.items():
        kind = body["type"]
        if kind not in cells:
            raise Failure(f"{netlist}: instance {instance} is a {kind}, which no Liberty file given defines")
        cell = cells[kind]
        connections = body.get("connections", {})
        for pin in cell.inputs + [cell.output]:
            if pin not in connections or len(connections[pin]) != 1:
                raise Failure(f"{netlist}: pin {pin} of {instance} is not connected")
        for pin in connections:
            if pin not in cell.inputs and pin != cell.output:
                raise Failure(f"{netlist}: {instance} has a pin {pin}, which {kind} does not")
        drive(connections[cell.output][0], (instance, "cell", kind))
        for pin in cell.inputs:
            bit = connections[pin][0]
            if bit in ("x", "z"):
                raise Failure(f"{netlist}: pin {pin} of {instance} is left floating")
            readers.setdefault(bit, []).append((instance, pin))

    for bit, pins in readers.items():
        if not isinstance(bit, str) and bit not in drivers:
            raise Failure(f"{netlist}: pin {pins[0][1]} of {pins[0][0]} reads a net that nothing drives")

    owner = pair_lanes(module, lanes, drivers, readers, instances, netlist)
    return [lane_model(lane, owner, drivers, readers, instances, cells)
            for lane in sorted(lanes, key=int)]


# ----------------------------------------------------------------------
# Lanes from the netlist
# ----------------------------------------------------------------------
# A lane is the group of stages that nets join to the stage its in_req
# drives.  Lanes that share a net are refused rather than explored as one,
# because their tokens would be counted together and crossed ports would
# go unseen.

def net_names(module):
    """Bit -> the name of its net, a port name where there is one"""
    names = {}
    for name, port in module.get("ports", {}).items():
        for bit in port["bits"]:
            names.setdefault(bit, name)
    wires = sorted(module.get("netnames", {}).items(),
                   key=lambda item: (item[1].get("hide_name", 0), len(item[0]), item[0]))
    for name, net in wires:
        for bit in net["bits"]:
            names.setdefault(bit, name)
    return names


def listed(items, order=int):
    ordered = sorted(items, key=order)
    if len(ordered) == 1:
        return ordered[0]
    return ", ".join(ordered[:-1]) + " and " + ordered[-1]


def components(instances, nets, left_out=()):
    """Instance -> a representative of the instances joined to it by NETS"""
    parent = {instance: instance for instance in instances}

    def find(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for bit, members in nets.items():
        if bit in left_out:
            continue
        first = find(members[0])
        for member in members[1:]:
            parent[find(member)] = first
    return {instance: find(instance) for instance in instances}


def joined(lanes, first, instances, nets, names, netlist):
    """Failure naming the fewest nets whose removal parts the lanes"""
    candidates = sorted((bit for bit, members in nets.items() if len(members) > 1), key=str)
    trials = 0
    for size in range(1, CUT + 1):
        for cut in itertools.combinations(candidates, size):
            trials += 1
            if trials > TRIALS:
                return Failure(f"{netlist}: lanes {listed(lanes)} are joined by nets that "
                               f"{TRIALS} trials do not find")
            split = components(instances, nets, set(cut))
            roots = {lane: {split[instance] for instance in first[lane]} for lane in lanes}
            if any(not roots[one] & roots[other]
                   for one, other in itertools.combinations(lanes, 2)):
                found = sorted(names.get(bit, f"net {bit}") for bit in cut)
                plural = "net" if size == 1 else "nets"
                return Failure(f"{netlist}: lanes {listed(lanes)} are joined by {plural} "
                               f"{listed(found, str)}")
    return Failure(f"{netlist}: lanes {listed(lanes)} are joined by more than {CUT} nets")


def pair_lanes(module, lanes, drivers, readers, instances, netlist):
    names = net_names(module)

    # instances on every net
    nets = {}
    for bit, who in drivers.items():
        if who[1] == "cell":
            nets.setdefault(bit, []).append(who[0])
    for bit, pins in readers.items():
        if isinstance(bit, str):
            continue
        for reader, _ in pins:
            if reader in instances and reader not in nets.get(bit, []):
                nets.setdefault(bit, []).append(reader)
    root = components(instances, nets)

    # first stage of each lane, and the stage that drives out_req
    first = {}
    for lane, found in sorted(lanes.items(), key=lambda item: int(item[0])):
        first[lane] = sorted(reader for reader, _ in readers.get(found["in_req"], [])
                             if reader in instances)
        if not first[lane]:
            raise Failure(f"{netlist}: in_req{lane} drives no stage")
        bit = found["out_req"]
        if isinstance(bit, str) or drivers[bit][1] != "cell":
            raise Failure(f"{netlist}: out_req{lane} is not driven by a stage")

    # one lane for each group of joined stages
    lane_of = {}
    for lane in sorted(lanes, key=int):
        for instance in first[lane]:
            lane_of.setdefault(root[instance], set()).add(lane)
    for members in lane_of.values():
        if len(members) > 1:
            raise joined(sorted(members, key=int), first, instances, nets, names, netlist)
    for instance in sorted(instances):
        if root[instance] not in lane_of:
            raise Failure(f"{netlist}: instance {instance} is in no lane")

    owner = {instance: min(lane_of[root[instance]]) for instance in instances}
    for lane in lanes:
        for port in ("reset_b", "in_req", "out_ack"):
            owner[port + lane] = lane

    # every net within one lane
    crossing = {}
    for bit, who in drivers.items():
        members = {owner[who[0]]} | {owner[reader] for reader, _ in readers.get(bit, [])}
        if len(members) > 1:
            key = tuple(sorted(members, key=int))
            crossing.setdefault(key, []).append(names.get(bit, f"net {bit}"))
    if crossing:
        members, found = min(crossing.items(), key=lambda item: [int(n) for n in item[0]])
        plural = "net" if len(found) == 1 else "nets"
        pairs = [f"in_req{owner[drivers[lanes[lane]['out_req']][0]]} with out_req{lane}"
                 for lane in members
                 if owner[drivers[lanes[lane]["out_req"]][0]] != lane]
        paired = f" (the netlist pairs {listed(pairs, str)})" if pairs else ""
        raise Failure(f"{netlist}: lanes {listed(members)} are joined by {plural} "
                      f"{listed(found, str)}{paired}")
    return owner


def lane_model(lane, owner, drivers, readers, instances, cells):
    variables = []
    index = {}

    for bit, who in sorted(drivers.items()):
        if owner[who[0]] == lane:
            index[who[0]] = len(variables)
            variables.append(Variable(who[0], who[1]))

    # each reader pin -> the variable it reads, or a constant level
    seen = {}
    for bit, pins in sorted(readers.items(), key=lambda item: str(item[0])):
        if isinstance(bit, str):
            for pin in pins:
                seen[pin] = ("constant", int(bit))
            continue
        driver = drivers[bit]
        if owner[driver[0]] != lane:
            continue
        source = index[driver[0]]
        isochronic = driver[1] == "cell" and cells[driver[2]].inverter
        if len(pins) == 1 or isochronic:
            for pin in pins:
                seen[pin] = ("variable", source)
            continue
        for reader, pin in pins:
            branch = len(variables)
            variables.append(Variable(f"{driver[0]}>{reader}.{pin}", "branch", [source],
                                      {(0,): 0, (1,): 1}))
            seen[(reader, pin)] = ("variable", branch)

    resets, producers, consumers, stages = [], [], [], []
    for number, variable in enumerate(variables):
        if variable.kind == "reset":
            resets.append(number)
        elif variable.kind == "producer":
            variable.sources = [seen[(variable.name, "in_ack")]]
            variable.table = {(0,): 1, (1,): 0}
            producers.append(number)
        elif variable.kind == "consumer":
            variable.sources = [seen[(variable.name, "out_req")]]
            variable.table = {(0,): 0, (1,): 1}
            consumers.append(number)
        elif variable.kind == "cell":
            cell = cells[instances[variable.name]["type"]]
            variable.sources = [seen[(variable.name, pin)] for pin in cell.inputs]
            variable.table = cell.table
            variable.stateful = cell.stateful
            variable.kind = cell.name
            stages.append(number)
    for variable in variables:
        if variable.kind == "branch":
            variable.sources = [("variable", variable.sources[0])]
    return Lane(f"lane {lane}", variables, resets, producers, consumers, stages)


# ----------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------

def level(state, source):
    kind, value = source
    return value if kind == "constant" else (state >> value) & 1


def target(lane, number, state):
    variable = lane.variables[number]
    key = tuple(level(state, source) for source in variable.sources)
    if variable.stateful:
        key += ((state >> number) & 1,)
    return variable.table[key]


def ternary(lane, number, values):
    variable = lane.variables[number]
    levels = [source[1] if source[0] == "constant" else values[source[1]]
              for source in variable.sources]
    if variable.stateful:
        levels.append(values[number])
    choices = [(0, 1) if value == X else (value,) for value in levels]
    results = {variable.table[key] for key in itertools.product(*choices)}
    return results.pop() if len(results) == 1 else X


def describe(lane, state):
    return " ".join(f"{variable.name}={(state >> number) & 1}"
                    for number, variable in enumerate(lane.variables)
                    if variable.kind != "branch")


# ----------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------
# RESET_B low, in_req low and out_ack high.  Ternary simulation from
# every variable at X finds what reset defines whatever the start; the
# stable states of the held inputs are every state that reset can leave.

def reset_states(lane, limit, findings):
    held = {}
    for number in lane.resets + lane.producers:
        held[number] = 0
    for number in lane.consumers:
        held[number] = 1

    values = [held.get(number, X) for number in range(lane.count)]
    for _ in range(lane.count + 1):
        following = [held[number] if number in held else ternary(lane, number, values)
                     for number in range(lane.count)]
        if following == values:
            break
        values = following
    else:
        raise Failure(f"{lane.label}: ternary reset simulation does not settle")
    for number in lane.stages:
        if values[number] == X:
            variable = lane.variables[number]
            role = "stage" if variable.stateful else "gate"
            findings.append(("undefined", f"{role} {variable.name} ({variable.kind}) "
                                          f"is left undefined (X) by reset"))

    stateful = [number for number in range(lane.count) if lane.variables[number].stateful]
    others = [number for number in range(lane.count)
              if number not in held and number not in stateful]
    order = []
    placed = set(held) | set(stateful)
    while len(order) < len(others):
        ready = [number for number in others if number not in placed and all(
            source[0] == "constant" or source[1] in placed
            for source in lane.variables[number].sources)]
        if not ready:
            loop = [lane.variables[number].name for number in others if number not in placed]
            raise Failure(f"{lane.label}: combinational loop through {', '.join(loop)}")
        order.extend(ready)
        placed.update(ready)
    if 2 ** len(stateful) >= limit:
        raise Failure(f"{lane.label}: state limit of {limit} reached by the "
                      f"{2 ** len(stateful)} states that reset tries")

    stable = []
    for levels in itertools.product((0, 1), repeat=len(stateful)):
        state = sum(value << number for number, value in held.items())
        state |= sum(value << number for number, value in zip(stateful, levels))
        for number in order:
            state |= target(lane, number, state) << number
        if all(target(lane, number, state) == (state >> number) & 1 for number in stateful):
            stable.append(state)
    if not stable:
        findings.append(("undefined", "reset leaves no stable state"))
    return stable


# ----------------------------------------------------------------------
# Exploration
# ----------------------------------------------------------------------
# Any excited variable may fire next.  The token count of a state is the
# number of in_req rises less the number of out_ack rises on the way to
# it, and it must be the same on every way: in a FIFO that neither makes
# nor loses tokens it is the occupancy, a function of the state.

def trace(lane, parents, state):
    events = []
    while parents[state] is not None:
        state, number = parents[state]
        events.append(number)
    events.reverse()
    names = []
    for number in events[-TRACE:]:
        names.append(lane.variables[number].name)
    prefix = "... " if len(events) > TRACE else ""
    return prefix + " ".join(names)


def explore(lane, starts, limit, findings):
    active = [number for number in range(lane.count) if number not in lane.resets]
    counts = {}
    parents = {}
    successors = {}
    entering = set()
    leaving = set()
    queue = deque()
    for start in starts:
        for number in lane.resets:
            start |= 1 << number
        if start not in counts:
            counts[start] = 0
            parents[start] = None
            queue.append(start)

    def sign(number, state):
        if number in lane.producers:
            return 1 if (state >> number) & 1 else 0
        if number in lane.consumers:
            return -1 if (state >> number) & 1 else 0
        return 0

    while queue:
        state = queue.popleft()
        excited = [number for number in active
                   if target(lane, number, state) != (state >> number) & 1]
        successors[state] = [state ^ (1 << number) for number in excited]
        if not excited:
            findings.append(("deadlock", f"deadlock at {describe(lane, state)} "
                                         f"after: {trace(lane, parents, state)}"))
            continue
        for number in excited:
            following = state ^ (1 << number)
            for other in excited:
                if other != number and target(lane, other, following) == (following >> other) & 1:
                    findings.append(("hazard", f"hazard: {lane.variables[other].name} is disabled "
                                               f"by {lane.variables[number].name} after: "
                                               f"{trace(lane, parents, state)}"))
            step = sign(number, following)
            if step > 0:
                entering.add(state)
            elif step < 0:
                leaving.add(state)
            count = counts[state] + step
            if following in counts:
                if counts[following] != count:
                    findings.append(("tokens", f"token count {counts[following]} and {count} "
                                               f"at {describe(lane, following)} after: "
                                               f"{trace(lane, parents, state)} "
                                               f"{lane.variables[number].name}"))
                continue
            counts[following] = count
            parents[following] = (state, number)
            if len(counts) >= limit:
                raise Failure(f"{lane.label}: state limit of {limit} reached")
            queue.append(following)

    predecessors = {}
    for state, following in successors.items():
        for other in following:
            predecessors.setdefault(other, []).append(state)
    progress(lane, parents, predecessors, entering, "enters", findings)
    progress(lane, parents, predecessors, leaving, "leaves", findings)
    return len(counts)


# ----------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------
# A token must be able to enter (in_req rises) and to leave (out_ack
# rises) from every reachable state.  A ring that keeps firing hides a
# stuck lane from the deadlock check, so the states that can still reach
# such an edge are found backwards from the states that fire it.

def progress(lane, parents, predecessors, firing, verb, findings):
    able = set(firing)
    queue = deque(firing)
    while queue:
        state = queue.popleft()
        for other in predecessors.get(state, []):
            if other not in able:
                able.add(other)
                queue.append(other)
    stuck = [state for state in parents if state not in able]
    if stuck:
        first = stuck[0]
        path = trace(lane, parents, first)
        history = f"after: {path}" if path else "as reset leaves it"
        findings.append(("progress", f"progress: no token {verb} from {len(stuck)} of "
                                     f"{len(parents)} states, the first at "
                                     f"{describe(lane, first)} {history}"))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Explore every lane of a FIFO netlist under unbounded gate delays.")
    parser.add_argument("netlist")
    parser.add_argument("--lib", action="append", default=None,
                        help="Liberty file, repeated (default: skelc tt and the kit's typical)")
    parser.add_argument("--top", default="fifo")
    parser.add_argument("--limit", type=int, default=LIMIT,
                        help=f"states per lane that fail the run when reached (default {LIMIT})")
    options = parser.parse_args()
    if options.limit < 1:
        parser.error("--limit must be at least 1")

    libraries = options.lib
    if libraries is None:
        kit = os.environ.get("PDK_ROOT") or "/opt/pdk"
        libraries = [SKELC_LIB, os.path.join(kit, KIT_LIB)]

    try:
        module = read_netlist(options.netlist, libraries, options.top)
        types = {body["type"] for body in module.get("cells", {}).values()}
        models = build_model(module, read_library(libraries, types), options.netlist)
        total = 0
        for lane in models:
            findings = []
            starts = reset_states(lane, options.limit, findings)
            states = explore(lane, starts, options.limit, findings)
            kinds = {}
            for kind, message in findings:
                kinds.setdefault(kind, []).append(message)
            for kind, messages in kinds.items():
                for message in messages[:SHOWN]:
                    print(f"{lane.label}: {message}")
                if len(messages) > SHOWN:
                    print(f"{lane.label}: and {len(messages) - SHOWN} more of kind {kind}")
            print(f"{lane.label}: {states} states, {len(findings)} findings")
            total += len(findings)
    except Failure as error:
        print(f"explore: error: {error}")
        return 2
    except Exception as error:
        # a crash is an error of the run, never a finding or a pass
        traceback.print_exc()
        print(f"explore: error: internal: {type(error).__name__}: {error}")
        return 2
    if total:
        print(f"explore: FAIL, {total} findings")
        return 1
    print("explore: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
