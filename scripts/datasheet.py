#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet.py    the datasheet of the built cells
# ----------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "block"))

import explore  # noqa: E402  the Liberty reader of the block explorer

GENERATOR = "scripts/datasheet.py"

SITE_UM = 0.48
ROW_UM = 3.78

# grid point of the delay and transition figures (ns, pF)
SLEW_NS = 0.0966
LOAD_PF = 0.0234

CORNERS = ("tt", "ss")
KIT_C2 = "kit_c2"
LATCH = "sg13g2_dlhrq_1"

COMPARE_HEADER = ["cell", "figure", "corner", "temp_c", "vdd", "value", "unit"]
OFF_HEADER = ["device", "l_um", "w_um", "corner", "temp_c", "vdd", "ioff_pa_per_um"]
VT_HEADER = ["cell", "corner", "temp_c", "vdd", "input", "edges", "vtl_v", "vth_v", "gap_pct",
             "single_min_v", "single_max_v", "release_min_v", "release_max_v"]

# figures of the comparison, in table order, with their number format;
# the size figures do not depend on corner or supply
SIZE_FIGURES = {
    "area_um2":    ("area", "{:.2f}"),
    "width_sites": ("width", "{:.0f}"),
}
POINT_FIGURES = {
    "gap_pct":             ("least threshold gap", "{:.2f}"),
    "gap_mv":              ("least threshold gap", "{:.1f}"),
    "delay_rise_ps":       ("delay, Z rising", "{:.1f}"),
    "delay_fall_ps":       ("delay, Z falling", "{:.1f}"),
    "charge_fc":           ("charge per handshake", "{:.2f}"),
    "energy_fj":           ("energy per handshake", "{:.2f}"),
    "leakage_worst_pa":    ("leakage, worst held state", "{:.1f}"),
    "leakage_worst_state": ("worst held state", None),
}

# the points at which the comparison must give each figure of a
# C-element, as (corner, temp_c, vdd)
REQUIRED = {
    "gap_pct":             [("tt", 25.0, 1.2), ("tt", 25.0, 1.0), ("tt", 25.0, 0.8)],
    "delay_rise_ps":       [("tt", 25.0, 1.2)],
    "charge_fc":           [("tt", 25.0, 1.2)],
    "leakage_worst_pa":    [("tt", 25.0, 1.2), ("tt", 25.0, 0.8),
                            ("ss", 125.0, 1.08), ("ss", 125.0, 0.8)],
}
REQUIRED["gap_mv"] = REQUIRED["gap_pct"]
REQUIRED["delay_fall_ps"] = REQUIRED["delay_rise_ps"]
REQUIRED["energy_fj"] = REQUIRED["charge_fc"]
REQUIRED["leakage_worst_state"] = REQUIRED["leakage_worst_pa"]

# why a cell is slower than the kit-built C-element on the handshake
# bench; a slower cell without a reason here stops the generator
SLOWER_BECAUSE = {
    "c2cv_1": """its input stacks are 0.46 um PMOS and 0.36 um NMOS, small enough
        that its gated keeper, at 1.3 k5, still meets the leakage row""",
    "c2asp_1": """its input stacks keep the sizes of the earlier c2wf_1 (0.84 um
        PMOS and 0.64 um NMOS), and they were not widened in stage 1i""",
    "c2wfr_1": """Y falls through three NMOS in series (A, B and the reset device)
        and carries the reset PMOS, with the input stacks of the earlier
        c2wf_1 (0.84 um), which were not widened in stage 1i""",
}

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.30, 1.0)

NOT_MEASURED = "not measured"


class Failure(Exception):
    pass


# ----------------------------------------------------------------------
# CSV inputs
# ----------------------------------------------------------------------

def read_csv(path, header, what):
    """Rows of a CSV file with exactly HEADER, as dicts with the line number"""
    if not os.path.isfile(path):
        raise Failure(f"no {what} file {path}")
    with open(path, newline="", encoding="utf-8") as channel:
        lines = list(csv.reader(channel))
    if not lines:
        raise Failure(f"{path}: empty, expected the header {','.join(header)}")
    if [field.strip() for field in lines[0]] != header:
        raise Failure(f"{path}: header '{','.join(lines[0])}' is not '{','.join(header)}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields or (len(fields) == 1 and not fields[0].strip()):
            continue
        if len(fields) != len(header):
            raise Failure(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row = {name: field.strip() for name, field in zip(header, fields)}
        row["line"] = number
        rows.append(row)
    if not rows:
        raise Failure(f"{path}: holds no row")
    return rows


def number(text, path, row, name):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{path}:{row['line']}: {name} '{text}' is not a number")
    if not math.isfinite(value):
        raise Failure(f"{path}:{row['line']}: {name} '{text}' is not a finite number")
    return value


def point_of(row, path):
    """(corner, temp_c, vdd) of a row"""
    if not row["corner"]:
        raise Failure(f"{path}:{row['line']}: no corner")
    return (row["corner"], number(row["temp_c"], path, row, "temp_c"),
            number(row["vdd"], path, row, "vdd"))


def point_order(point):
    corner, temp, vdd = point
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return (rank, corner, temp, -vdd)


def point_text(point):
    corner, temp, vdd = point
    return f"{corner}, {temp:g} C, {vdd:g} V"


def read_compare(path, cells):
    """Figures of the comparison: {"size": {cell: {figure: value}},
    "points": {point: {cell: {figure: value}}}, "units": {figure: unit}}"""
    wanted = list(cells) + [KIT_C2, LATCH]
    known = list(SIZE_FIGURES) + list(POINT_FIGURES)
    size = {cell: {} for cell in wanted}
    points = {}
    units = {}
    for row in read_csv(path, COMPARE_HEADER, "comparison"):
        where = f"{path}:{row['line']}"
        cell, figure = row["cell"], row["figure"]
        if cell not in wanted:
            raise Failure(f"{where}: cell '{cell}' is none of {', '.join(wanted)}")
        if figure not in known:
            raise Failure(f"{where}: figure '{figure}' is none of {', '.join(known)}")
        if figure == "leakage_worst_state":
            if not row["value"]:
                raise Failure(f"{where}: no state")
            value = row["value"]
        else:
            value = number(row["value"], path, row, "value")
        if units.setdefault(figure, row["unit"]) != row["unit"]:
            raise Failure(f"{where}: unit '{row['unit']}' of {figure}, "
                          f"where an earlier row gives '{units[figure]}'")
        if figure in SIZE_FIGURES:
            if figure in size[cell] and size[cell][figure] != value:
                raise Failure(f"{where}: {figure} of {cell} is {value:g} here "
                              f"and {size[cell][figure]:g} on another row")
            size[cell][figure] = value
            continue
        point = point_of(row, path)
        figures = points.setdefault(point, {}).setdefault(cell, {})
        if figure in figures:
            raise Failure(f"{where}: a second {figure} of {cell} at {point_text(point)}")
        figures[figure] = value

    # a figure may be missing for the latch alone
    elements = list(cells) + [KIT_C2]
    for cell in elements:
        for figure in SIZE_FIGURES:
            if figure not in size[cell]:
                raise Failure(f"{path}: no {figure} of {cell}")
    if not points:
        raise Failure(f"{path}: no figure at a corner and supply")
    for figure, wanted_points in REQUIRED.items():
        for point in wanted_points:
            for cell in elements:
                if figure not in points.get(point, {}).get(cell, {}):
                    raise Failure(f"{path}: no {figure} of {cell} at {point_text(point)}")
    return {"size": size, "points": points, "units": units}


def read_off_current(path):
    """{point: {(device, w_um): {l_um: pA per um}}}"""
    table = {}
    for row in read_csv(path, OFF_HEADER, "off-current"):
        where = f"{path}:{row['line']}"
        if row["device"] not in DEVICES:
            raise Failure(f"{where}: device '{row['device']}' is none of {', '.join(DEVICES)}")
        length = number(row["l_um"], path, row, "l_um")
        width = number(row["w_um"], path, row, "w_um")
        current = number(row["ioff_pa_per_um"], path, row, "ioff_pa_per_um")
        if length <= 0 or width <= 0:
            raise Failure(f"{where}: a device of L = {length:g} um and W = {width:g} um")
        point = point_of(row, path)
        by_length = table.setdefault(point, {}).setdefault((row["device"], width), {})
        if length in by_length:
            raise Failure(f"{where}: a second {row['device']} of W = {width:g} um and "
                          f"L = {length:g} um at {point_text(point)}")
        by_length[length] = current
    for point, rows in table.items():
        for device in DEVICES:
            for length in LENGTHS:
                if not any(key[0] == device and length in values for key, values in rows.items()):
                    raise Failure(f"{path}: no {device} of L = {length:g} um at {point_text(point)}")
    return table


def read_thresholds(path, cells, inputs):
    """{cell: [rows in file order]}, every cell at tt and ss"""
    found = {cell: [] for cell in cells}
    for row in read_csv(path, VT_HEADER, "threshold"):
        where = f"{path}:{row['line']}"
        if row["cell"] not in found:
            raise Failure(f"{where}: cell '{row['cell']}' is not built")
        if row["input"] not in inputs[row["cell"]]:
            raise Failure(f"{where}: '{row['input']}' is no input of {row['cell']}")
        if row["edges"] not in ("both", "one"):
            raise Failure(f"{where}: edges '{row['edges']}' is neither both nor one")
        point = point_of(row, path)
        values = {}
        for name in VT_HEADER[6:]:
            values[name] = number(row[name], path, row, name) if row[name] else None
        wanted = ["vtl_v", "vth_v", "gap_pct"] if row["edges"] == "both" \
            else ["single_min_v", "single_max_v"]
        for name in wanted:
            if values[name] is None:
                raise Failure(f"{where}: no {name} of {row['cell']} {row['input']}")
        found[row["cell"]].append(dict(values, point=point, input=row["input"],
                                       edges=row["edges"]))
    for cell, rows in found.items():
        for corner in CORNERS:
            if not any(row["point"][0] == corner for row in rows):
                raise Failure(f"{path}: no threshold of {cell} at {corner}")
        for point in {row["point"] for row in rows}:
            measured = [row["input"] for row in rows if row["point"] == point]
            if sorted(measured) != sorted(inputs[cell]):
                raise Failure(f"{path}: {cell} at {point_text(point)} has thresholds of "
                              f"{', '.join(measured)}, not of its inputs {', '.join(inputs[cell])}")
    return found


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

def read_lef(path, cell):
    """Size (um) and pins {name: (direction, use)} in file order"""
    if not os.path.isfile(path):
        raise Failure(f"no LEF file {path}")
    with open(path, encoding="utf-8") as channel:
        text = channel.read()
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise Failure(f"{path}: no MACRO {cell}")
    body = match.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise Failure(f"{path}: MACRO {cell} has no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", pin.group(2))
        use = re.search(r"USE\s+(\w+)\s*;", pin.group(2))
        if not direction:
            raise Failure(f"{path}: pin {pin.group(1)} of {cell} has no DIRECTION")
        pins[pin.group(1)] = (direction.group(1).lower(), use.group(1).lower() if use else "signal")
    if not pins:
        raise Failure(f"{path}: MACRO {cell} has no PIN")
    return float(size.group(1)), float(size.group(2)), pins


def size_of(width, height, cell):
    sites = width / SITE_UM
    if abs(sites - round(sites)) > 1e-6:
        raise Failure(f"{cell} is {width:g} um wide, not a whole number of {SITE_UM} um sites")
    if abs(height - ROW_UM) > 1e-6:
        raise Failure(f"{cell} is {height:g} um high, not one {ROW_UM} um row")
    return int(round(sites))


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

UNITS = {
    "time_unit":          {"1ns": 1000.0, "1ps": 1.0},
    "leakage_power_unit": {"1pW": 1.0, "1nW": 1000.0, "1uW": 1e6},
}


class Library:
    def __init__(self, path):
        self.path = path
        self.texts = explore.cell_texts(path)
        with open(path, encoding="utf-8", errors="replace") as channel:
            head = re.split(r"\bcell\s*\(", channel.read(), maxsplit=1)[0]
        self.scale = {}
        for name, accepted in UNITS.items():
            match = re.search(rf'\b{name}\s*:\s*"?([^";\s]+)"?\s*;', head)
            if not match or match.group(1) not in accepted:
                raise Failure(f"{path}: {name} is {match.group(1) if match else 'not given'}, "
                              f"the datasheet reads {', '.join(accepted)}")
            self.scale[name] = accepted[match.group(1)]
        load = re.search(r"\bcapacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", head)
        if not load or load.group(1).lower() != "pf":
            raise Failure(f"{path}: capacitive_load_unit is not (1,pf)")

    def body(self, cell):
        if cell not in self.texts:
            raise Failure(f"{self.path}: no cell {cell}")
        where = f"{self.path}: cell {cell}"
        parsed, _ = explore.groups(explore.tokens(self.texts[cell], where), where)
        return parsed[0][3]

    def behaviour(self, cell):
        if cell not in self.texts:
            raise Failure(f"{self.path}: no cell {cell}")
        return explore.read_cell(cell, self.texts[cell], self.path)


def subgroups(body, name):
    return [item for item in body if item[0] == "group" and item[1] == name]


def complex_value(body, name, where):
    for item in body:
        if item[0] == "complex" and item[1] == name:
            return item[2]
    raise Failure(f"{where}: no {name}")


def floats(text, where):
    try:
        values = [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise Failure(f"{where}: cannot read the numbers '{text}'")
    if not all(math.isfinite(value) for value in values):
        raise Failure(f"{where}: '{text}' holds a number that is not finite")
    return values


def grid_index(values, wanted, name, where):
    for index, value in enumerate(values):
        if abs(value - wanted) <= 1e-9 * max(1.0, abs(wanted)):
            return index
    raise Failure(f"{where}: {name} {wanted:g} is not on the grid "
                  f"({', '.join(f'{value:g}' for value in values)})")


def table_value(group, slew, load, where):
    """Entry of a delay or transition table at input slew SLEW and load LOAD"""
    body = group[3]
    slews = floats(" ".join(complex_value(body, "index_1", where)), where)
    loads = floats(" ".join(complex_value(body, "index_2", where)), where)
    rows = [floats(row, where) for row in complex_value(body, "values", where)]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise Failure(f"{where}: values are not {len(slews)} by {len(loads)}")
    return rows[grid_index(slews, slew, "input slew", where)][grid_index(loads, load, "load", where)]


def output_pin(body, where):
    pins = [item for item in subgroups(body, "pin")
            if explore.attribute(item[3], "direction") == "output"]
    if len(pins) != 1:
        raise Failure(f"{where}: {len(pins)} output pins, the datasheet reads cells with one")
    return pins[0]


def arcs(library, cell, slew, load):
    """[(related pin, its edge, output edge, timing type, delay ps, transition ps)]"""
    where = f"{library.path}: cell {cell}"
    pin = output_pin(library.body(cell), where)
    scale = library.scale["time_unit"]
    found = []
    for timing in subgroups(pin[3], "timing"):
        related = explore.attribute(timing[3], "related_pin")
        sense = explore.attribute(timing[3], "timing_sense") or "non_unate"
        kind = explore.attribute(timing[3], "timing_type") or "combinational"
        if related is None:
            raise Failure(f"{where}: a timing group has no related_pin")
        for edge in ("rise", "fall"):
            delays = subgroups(timing[3], f"cell_{edge}")
            slopes = subgroups(timing[3], f"{edge}_transition")
            if not delays and not slopes:
                continue
            arc = f"{where}: {related} to {pin[2][0]} {edge}"
            if len(delays) != 1 or len(slopes) != 1:
                raise Failure(f"{arc}: needs one cell_{edge} and one {edge}_transition table")
            if sense == "positive_unate":
                cause = edge
            elif sense == "negative_unate":
                cause = "fall" if edge == "rise" else "rise"
            else:
                cause = "either"
            found.append((related, cause, edge, kind,
                          scale * table_value(delays[0], slew, load, arc),
                          scale * table_value(slopes[0], slew, load, arc)))
    if not found:
        raise Failure(f"{where}: no delay table")
    return found


def state_of(text, names, where):
    """Levels {pin: 0 or 1} of a leakage when of the form A&!B&Z"""
    levels = {}
    for literal in text.split("&"):
        literal = literal.strip()
        inverted = literal.startswith("!")
        name = literal[1:].strip() if inverted else literal
        if name not in names or name in levels:
            raise Failure(f"{where}: cannot read the state '{text}'")
        levels[name] = 0 if inverted else 1
    if sorted(levels) != sorted(names):
        raise Failure(f"{where}: the state '{text}' does not give every pin")
    return levels


def leakage(library, cell, names):
    """[(state text, pW)] of every leakage group with a when, in file order"""
    where = f"{library.path}: cell {cell}"
    states = []
    for group in subgroups(library.body(cell), "leakage_power"):
        when = explore.attribute(group[3], "when")
        value = explore.attribute(group[3], "value")
        if when is None or value is None:
            raise Failure(f"{where}: a leakage_power group without when or value")
        levels = state_of(when, names, where)
        text = " ".join(f"{name}={levels[name]}" for name in names)
        if text in (state for state, _ in states):
            raise Failure(f"{where}: the state {text} is given twice")
        power = floats(value, where)
        if len(power) != 1:
            raise Failure(f"{where}: leakage '{value}' is not one number")
        power = power[0] * library.scale["leakage_power_unit"]
        states.append((text, power))
    if not states:
        raise Failure(f"{where}: no leakage of a held state")
    return states


def worst(states):
    """The state of greatest leakage, the first one where two are equal"""
    best = None
    for state, power in states:
        if best is None or power > best[1]:
            best = (state, power)
    return best


# ----------------------------------------------------------------------
# pins and function
# ----------------------------------------------------------------------

def pin_roles(behaviour, dominant):
    """{input: words} from the next-state table of the cell. DOMINANT maps
    a pin with a clear or preset arc to that timing type."""
    inputs = behaviour.inputs
    output = behaviour.output
    table = behaviour.table
    roles = {}
    for index, name in enumerate(inputs):
        forces = None
        for level in (0, 1):
            results = {table[key] for key in table if key[index] == level}
            if len(results) == 1:
                forces = (level, results.pop())
        edges = set()
        for key, following in table.items():
            present = key[-1]
            if following != present:
                continue
            flipped = key[:index] + (1 - key[index],) + key[index + 1:]
            if table[flipped] != present:
                edges.add("rising" if present == 0 else "falling")

        if name in dominant:
            value = 0 if dominant[name] == "clear" else 1
            if forces is None or forces[1] != value:
                raise Failure(f"{name} of {behaviour.name} has a {dominant[name]} arc, "
                              f"but no level of it forces {output} to {value}")
            kind = "reset" if value == 0 else "set"
            polarity = "active-low" if forces[0] == 0 else "active-high"
            roles[name] = f"{polarity} {kind}, {name} = {forces[0]} forces {output} to {value}"
            continue
        if edges == {"rising", "falling"}:
            words = f"data input, takes part in both edges of {output}"
        elif edges:
            words = f"data input, takes part in the {edges.pop()} edge of {output} only"
        else:
            raise Failure(f"{name} of {behaviour.name} moves {output} in no state")
        if forces:
            words += f", and {name} = {forces[0]} alone sets {output} to {forces[1]}"
        roles[name] = words
    return roles


def function_rows(behaviour):
    """Rows of the function table: input levels and the next output"""
    rows = []
    for key in sorted({key[:-1] for key in behaviour.table}):
        low = behaviour.table[key + (0,)]
        high = behaviour.table[key + (1,)]
        following = str(low) if low == high else "holds"
        rows.append([str(level) for level in key] + [following])
    return rows


# ----------------------------------------------------------------------
# document
# ----------------------------------------------------------------------

def numeric(text):
    try:
        float(text)
        return True
    except ValueError:
        return text in ("", NOT_MEASURED)


def csv_field(text):
    text = str(text)
    if any(mark in text for mark in ',"') or text != text.strip():
        return '"' + text.replace('"', '""') + '"'
    return text


def table(header, rows, widths=None):
    """A csv-table block, its columns aligned and numbers to the right"""
    fields = [[csv_field(field) for field in row] for row in rows]
    count = len(header)
    if any(len(row) != count for row in fields):
        raise Failure(f"a table row does not have the {count} columns of {', '.join(header)}")
    sizes = [max([len(row[index]) + 1 for row in fields] + [1]) for index in range(count)]
    right = [all(numeric(row[index]) for row in rows) for index in range(count)]
    out = [".. csv-table::", "   :header: " + ", ".join(csv_field(name) for name in header)]
    if widths:
        out.append("   :widths: " + ", ".join(str(width) for width in widths))
    out.append("")
    for row in fields:
        line = "  "
        for index, field in enumerate(row):
            if index < count - 1:
                field += ","
            line += " " + (field.rjust(sizes[index]) if right[index] else field.ljust(sizes[index]))
        out.append(line.rstrip())
    out.append("")
    return out


def heading(text, mark):
    return [text, mark * len(text), ""]


def ps(value):
    return f"{value:.1f}"


def volts(value):
    return "" if value is None else f"{value:.3f}"


def run_words(command, root):
    """Date, command and commit of this run"""
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise Failure(f"cannot read the commit of {root} with git")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tree = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    return date, command, tree


def origin(path):
    """The commit of a committed, unchanged file, or the time it was written"""
    try:
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--", path],
                                 capture_output=True, text=True, check=True).stdout.strip()
        last = subprocess.run(["git", "-C", ROOT, "log", "-1", "--format=%h %cs", "--", path],
                              capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        changed, last = "", []
    if not changed and len(last) == 2:
        return f"commit {last[0]} of {last[1]}"
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return f"written {stamp.strftime('%Y-%m-%d %H:%M UTC')}"


def shown(figure, value):
    if value is None:
        return NOT_MEASURED
    form = {**SIZE_FIGURES, **POINT_FIGURES}[figure][1]
    return value if form is None else form.format(value)


def build(options):
    cells = options.cells
    liberty = {corner: Library(path) for corner, path in
               (("tt", options.liberty_tt), ("ss", options.liberty_ss))}

    # every cell's views before any figure file, so that a missing cell
    # is named first
    views = {}
    for cell in cells:
        behaviour = {corner: library.behaviour(cell) for corner, library in liberty.items()}
        if behaviour["tt"].table != behaviour["ss"].table:
            raise Failure(f"the statetables of {cell} differ between {options.liberty_tt} "
                          f"and {options.liberty_ss}")
        width, height, pins = read_lef(os.path.join(options.lef_dir, f"{cell}.lef"), cell)
        signal = [name for name, (_, use) in pins.items() if use == "signal"]
        expected = behaviour["tt"].inputs + [behaviour["tt"].output]
        if sorted(signal) != sorted(expected):
            raise Failure(f"{cell}: the LEF pins {', '.join(signal)} are not the Liberty pins "
                          f"{', '.join(expected)}")
        area = explore.attribute(liberty["tt"].body(cell), "area")
        if area is None or abs(float(area) - width * height) > 1e-3:
            raise Failure(f"{cell}: Liberty area {area} is not the LEF size {width:g} x {height:g} um")
        picture = os.path.join(options.pictures, f"datasheet_{cell}.png")
        if not os.path.isfile(picture):
            raise Failure(f"no layout picture {picture}; scripts/datasheet_layout.py draws it")
        views[cell] = dict(behaviour=behaviour["tt"], width=width, height=height, pins=pins,
                           sites=size_of(width, height, cell))

    inputs = {cell: views[cell]["behaviour"].inputs for cell in cells}
    compare = read_compare(options.compare, cells)
    off_current = read_off_current(options.off_current)
    thresholds = read_thresholds(options.thresholds, cells, inputs)
    date, command, tree = run_words(options.command, ROOT)

    out = [f".. generated by {GENERATOR} ({command}) on {date} at {tree}",
           ".. from the views and figure files named in section 1; do not edit", ""]
    out += ["=" * 9, "Datasheet", "=" * 9, ""]
    out += library_section(cells, views, options, date, command, tree)
    for section, cell in enumerate(cells, 2):
        out += cell_section(section, cell, views[cell], liberty, compare, thresholds[cell],
                            options, len(cells) + 2)
    out += compare_section(len(cells) + 2, cells, compare)
    out += device_section(len(cells) + 3, off_current)
    return "\n".join(out).rstrip() + "\n"


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 72) + [""]


def library_section(cells, views, options, date, command, tree):
    out = heading("1  Library", "=")
    out += paragraph(f"""
        skelc is a library of asynchronous C-elements for IHP SG13G2. Every cell
        sits on one row of the kit's sg13g2_stdcell (CoreSite, {ROW_UM} um high)
        and is a whole number of {SITE_UM} um sites wide, so it abuts the kit's
        cells. The output Z is driven by an inverter of the sizes of
        sg13g2_inv_1, and a keeper holds the state while the inputs disagree.
        The following table lists the built cells.""")
    rows = []
    for cell in cells:
        view = views[cell]
        names = " ".join(view["behaviour"].inputs + [view["behaviour"].output])
        rows.append([cell, names, str(view["sites"]),
                     f"{view['width']:.2f} x {view['height']:.2f}",
                     f"{view['width'] * view['height']:.2f}"])
    out += table(["cell", "signal pins", "width (sites)", "size (um)", "area (um2)"], rows)
    out += paragraph("""
        The cells are specified for supplies of 0.8 to 1.2 V. Above that range
        the threshold order fails: with fast transistors at 125 C and 1.32 V,
        the VTL of input A of c2wf_2 and of c2wfr_1 lies above its VTH, so a
        slow or held input A can make either cell switch falsely.""")
    out += paragraph(f"""
        This document was written by ``{command}`` on {date}, at {tree}. Its
        figures come from the files of the following table. A committed file
        is named by the last commit that changed it, and any other file by the
        time it was written.""")
    sources = [
        ["Liberty, tt (1.2 V, 25 C)", options.liberty_tt, "delay, transition, leakage"],
        ["Liberty, ss (1.08 V, 125 C)", options.liberty_ss, "delay, transition, leakage"],
        ["LEF abstracts", os.path.join(options.lef_dir, "CELL.lef"), "pins and size"],
        ["threshold bench", options.thresholds, "thresholds"],
        ["comparison", options.compare, "energy, comparison with the kit"],
        ["off-current study", options.off_current, "device off current"],
    ]
    rows = []
    for name, path, use in sources:
        dated = path.replace("CELL", cells[0])
        rows.append([name, f"``{os.path.relpath(path, ROOT)}``", origin(dated), use])
    out += table(["source", "file", "made", "figures"], rows)
    return out


def cell_section(section, cell, view, liberty, compare, thresholds, options, compared):
    behaviour = view["behaviour"]
    output = behaviour.output
    timing = {corner: arcs(liberty[corner], cell, options.slew, options.load)
              for corner in CORNERS}
    if [arc[:4] for arc in timing["tt"]] != [arc[:4] for arc in timing["ss"]]:
        raise Failure(f"the arcs of {cell} differ between {options.liberty_tt} "
                      f"and {options.liberty_ss}")
    dominant = {arc[0]: arc[3] for arc in timing["tt"] if arc[3] in ("clear", "preset")}
    roles = pin_roles(behaviour, dominant)
    out = heading(f"{section}  {cell}", "=")

    # pins and function
    out += heading(f"{section}.1  Pins", "-")
    out += paragraph(f"The pins of {cell} are listed in the following table.")
    rows = []
    for name, (direction, use) in view["pins"].items():
        if use in ("power", "ground"):
            words = use
        elif name == output:
            words = "output of the C-element"
        else:
            words = roles[name]
        rows.append([name, direction, words])
    out += table(["pin", "direction", "function"], rows, [15, 15, 70])
    out += heading(f"{section}.2  Function", "-")
    out += paragraph(f"""
        The function of {cell} is given in the following table, read from its
        statetable, where "holds" means that {output} keeps its value.""")
    out += table(behaviour.inputs + [f"{output} next"], function_rows(behaviour))

    # layout
    out += heading(f"{section}.3  Layout", "-")
    out += paragraph(f"""
        {cell} is {view['sites']} sites wide, {view['width']:.2f} um by
        {view['height']:.2f} um, and takes {view['width'] * view['height']:.2f} um2.
        The figure shows its extracted GDS.""")
    out += [
        f".. figure:: datasheet_{cell}.png",
        f"   :alt: layout of {cell}",
        "",
        f"   Layout of {cell} from ``build/extracted/{cell}.gds``, drawn by KLayout",
        "   in ``scripts/datasheet_layout.py`` (make datasheet).",
        "",
    ]

    # timing
    out += heading(f"{section}.4  Timing", "-")
    out += paragraph(f"""
        The following table gives the delay and output transition of every arc
        of {cell} in ps, read from the Liberty tables of both corners at input
        slew {options.slew:g} ns and load {options.load:g} pF.""")
    edge_words = {"rise": "rising", "fall": "falling", "either": "either edge"}
    rows = []
    for fast, slow in zip(timing["tt"], timing["ss"]):
        related, cause, edge, kind = fast[:4]
        rows.append([f"{related} {edge_words[cause]} to {output} {edge_words[edge]}", kind,
                     ps(fast[4]), ps(fast[5]), ps(slow[4]), ps(slow[5])])
    out += table(["arc", "type", "delay, tt", "transition, tt", "delay, ss", "transition, ss"],
                 rows, [34, 14, 13, 13, 13, 13])

    # power
    out += heading(f"{section}.5  Power", "-")
    names = behaviour.inputs + [output]
    leaks = {corner: leakage(liberty[corner], cell, names) for corner in CORNERS}
    if [state for state, _ in leaks["tt"]] != [state for state, _ in leaks["ss"]]:
        raise Failure(f"the held states of {cell} differ between {options.liberty_tt} "
                      f"and {options.liberty_ss}")
    out += paragraph(f"""
        The following table gives the leakage of {cell} in every held state in
        pW, from the leakage groups of the Liberty files. It is drawn from VDD
        and from the inputs held high.""")
    rows = [[state, f"{fast:.1f}", f"{slow:.1f}"]
            for (state, fast), (_, slow) in zip(leaks["tt"], leaks["ss"])]
    out += table(["held state", "tt", "ss"], rows)
    worst_tt, worst_ss = worst(leaks["tt"]), worst(leaks["ss"])
    if worst_tt[0] == worst_ss[0]:
        text = f"""The worst held state is {worst_tt[0]}, with {worst_tt[1]:.1f} pW at
            tt and {worst_ss[1]:.1f} pW at ss."""
    else:
        text = f"""The worst held state is {worst_tt[0]} at tt ({worst_tt[1]:.1f} pW)
            and {worst_ss[0]} at ss ({worst_ss[1]:.1f} pW)."""
    out += paragraph(text)
    out += paragraph(f"""
        The following table gives the energy and charge that {cell} draws over
        one four-phase handshake, from the comparison of section {compared}.""")
    rows = []
    for point in sorted(compare["points"], key=point_order):
        figures = compare["points"][point].get(cell, {})
        if "energy_fj" not in figures:
            continue
        rows.append([point_text(point), shown("energy_fj", figures["energy_fj"]),
                     shown("charge_fc", figures["charge_fc"])])
    out += table(["corner and supply", f"energy ({compare['units']['energy_fj']})",
                  f"charge ({compare['units']['charge_fc']})"], rows)

    # thresholds
    out += heading(f"{section}.6  Thresholds", "-")
    out += paragraph(f"""
        The following table gives the input thresholds of {cell} in V, measured
        on its extracted netlist with {output} loaded by one sg13g2_inv_1. An
        input that takes part in both edges has VTL, VTH and their gap in % of
        VDD. An input that causes one edge has the least and greatest threshold
        over the states of the other inputs that enable that edge, and the
        release of a reset pin is given apart.""")
    rows = []
    for row in thresholds:
        corner, temp, vdd = row["point"]
        both = row["edges"] == "both"
        single = ""
        if not both:
            single = spread(row["single_min_v"], row["single_max_v"])
        release = ""
        if row["release_min_v"] is not None:
            release = spread(row["release_min_v"], row["release_max_v"])
        rows.append([f"{corner}, {temp:g} C", f"{vdd:.2f}", row["input"],
                     volts(row["vtl_v"]) if both else "", volts(row["vth_v"]) if both else "",
                     f"{row['gap_pct']:.1f}" if both else "", single, release])
    out += table(["corner", "VDD", "input", "VTL", "VTH", "gap (%)", "one edge", "release"],
                 rows, [14, 8, 10, 10, 10, 10, 20, 12])
    return out


def spread(least, greatest):
    if greatest is None or least == greatest:
        return volts(least)
    return f"{volts(least)} to {volts(greatest)}"


def compare_section(section, cells, compare):
    others = list(cells) + [KIT_C2, LATCH]
    out = heading(f"{section}  Comparison with the kit", "=")
    out += paragraph(f"""
        The cells are compared with the C-element built from the kit's own
        cells (sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1, shown as
        {KIT_C2}) and with {LATCH}, the kit's smallest latch. The latch has no
        threshold gap or handshake, so such a figure is shown as not measured
        for it. The following table gives their sizes.""")
    rows = []
    for figure, (words, _) in SIZE_FIGURES.items():
        unit = compare["units"][figure]
        rows.append([f"{words} ({unit})" if unit else words]
                    + [shown(figure, compare["size"][cell].get(figure)) for cell in others])
    out += table(["figure"] + others, rows)
    for point in sorted(compare["points"], key=point_order):
        by_cell = compare["points"][point]
        out += paragraph(f"The following table gives the figures at {point_text(point)}.")
        rows = []
        for figure, (words, _) in POINT_FIGURES.items():
            if not any(figure in by_cell.get(cell, {}) for cell in others):
                continue
            unit = compare["units"].get(figure, "")
            rows.append([f"{words} ({unit})" if unit else words]
                        + [shown(figure, by_cell.get(cell, {}).get(figure)) for cell in others])
        out += table(["figure"] + others, rows)
    out += speed_paragraph(cells, compare)
    return out


def speed_paragraph(cells, compare):
    """the delays of each cell against the kit-built C-element"""
    point = ("tt", 25.0, 1.2)
    by_cell = compare["points"][point]
    kit = by_cell[KIT_C2]
    faster, sentences = [], []
    for cell in cells:
        slower = [edge for edge, figure in (("rising", "delay_rise_ps"), ("falling", "delay_fall_ps"))
                  if by_cell[cell][figure] > kit[figure]]
        if not slower:
            faster.append(cell)
            continue
        if cell not in SLOWER_BECAUSE:
            raise Failure(f"{cell} is slower than {KIT_C2} on the {' and '.join(slower)} "
                          f"edge and the datasheet gives no reason")
        sentences.append(f"{cell} is slower on the {' and '.join(slower)} edge "
                         f"because {' '.join(SLOWER_BECAUSE[cell].split())}.")
    words = {True: "is", False: "are"}[len(faster) == 1]
    text = f"""On the handshake bench at {point_text(point)}, {KIT_C2} switches Z up in
        {kit['delay_rise_ps']:.1f} ps and down in {kit['delay_fall_ps']:.1f} ps."""
    if faster:
        text += f""" {', '.join(faster)} {words} no slower on either edge."""
    text += " " + " ".join(sentences)
    return paragraph(text)


def device_section(section, off_current):
    out = heading(f"{section}  Devices", "=")
    out += paragraph("""
        The cells use only sg13_lv_nmos and sg13_lv_pmos, so their leakage is
        set by stacking and by channel length. The off current per um of width
        (Vgs = 0, Vds = VDD) was simulated with the kit's models, in the same
        run of ``make trend`` that gives the threshold gap of c2wf_1 and c2cv_1
        and the saturation current ratio against the supply in the document
        "Keeper sweep and supply trend", section 4.""")
    for point in sorted(off_current, key=point_order):
        rows_at = off_current[point]
        lengths = sorted({length for values in rows_at.values() for length in values})
        out += paragraph(f"""
            The following table gives the off current at {point_text(point)} in
            pA per um.""")
        rows = []
        for (device, width), values in sorted(rows_at.items()):
            rows.append([device, f"{width:.2f}"] + [
                picoamps(values[length]) if length in values else NOT_MEASURED
                for length in lengths])
        out += table(["device", "W (um)"] + [f"L = {length:.2f} um" for length in lengths], rows)
    out += length_words(off_current)
    return out


def picoamps(value):
    return f"{value:.1f}" if abs(value) >= 1 else f"{value:.3g}"


def length_words(off_current):
    """What a longer channel does to the off current of each device"""
    point = sorted(off_current, key=point_order)[0]
    rows_at = off_current[point]
    short, long = LENGTHS[0], LENGTHS[-1]
    lowered = []
    moves = []
    for device in DEVICES:
        values = None
        for (name, _), by_length in sorted(rows_at.items()):
            if name == device and short in by_length and long in by_length:
                values = by_length
                break
        if values is None:
            raise Failure(f"no {device} of both L = {short:g} and {long:g} um at one width "
                          f"at {point_text(point)}")
        verb = "lowers" if values[long] < values[short] else "raises"
        if verb == "lowers":
            lowered.append(device)
        moves.append(f"{verb} the off current of {device} from {picoamps(values[short])} "
                     f"to {picoamps(values[long])} pA per um")
    words = (f"At {point_text(point)}, lengthening the channel from {short:.2f} um to "
             f"{long:.2f} um {moves[0]} and {moves[1].replace('the off current of', 'that of')}.")
    if len(lowered) == 1:
        words += f" A longer channel therefore lowers the leakage of {lowered[0]} alone."
    elif not lowered:
        words += " A longer channel therefore lowers the leakage of neither device."
    return paragraph(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet of the built cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--liberty-tt", default=os.path.join(ROOT, "lib", "skelc_tt.lib"))
    parser.add_argument("--liberty-ss", default=os.path.join(ROOT, "lib", "skelc_ss.lib"))
    parser.add_argument("--lef-dir", default=os.path.join(ROOT, "lef"))
    parser.add_argument("--thresholds", default=os.path.join(ROOT, "build", "datasheet", "thresholds.csv"))
    parser.add_argument("--compare", default=os.path.join(ROOT, "build", "compare", "compare.csv"))
    parser.add_argument("--off-current", default=os.path.join(ROOT, "build", "study", "off_current.csv"))
    parser.add_argument("--pictures", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    parser.add_argument("--slew", type=float, default=SLEW_NS)
    parser.add_argument("--load", type=float, default=LOAD_PF)
    parser.add_argument("--command", default="make datasheet")
    options = parser.parse_args(argv)
    try:
        text = build(options)
    except (Failure, explore.Failure) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    partial = f"{options.out}.{os.getpid()}.partial"
    with open(partial, "w", encoding="utf-8") as channel:
        channel.write(text)
    os.replace(partial, options.out)
    print(f"datasheet: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
