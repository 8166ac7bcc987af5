# =============================================================================
# test_cells.py                Lane cells are kit devices of legal size
# =============================================================================

import ast
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "rx.toml"

# Element letters that would be an ideal source, switch, controlled source,
# behavioural source, XSPICE model, plain resistor or inductor. Plain
# capacitors stay allowed as estimated wire loads.
FORBIDDEN = set("abefghilrsvw")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# -----------------------------------------------------------------------------
# Kit minimums
# -----------------------------------------------------------------------------

# Drawn minimums of the SG13G2 layout rules, in um. A MOS w is the total of
# its ng fingers (the kit's PCell and model both divide it by ng), so each
# finger's Activ width is w/ng. The rhigh PCell offers a 0.96 um Lmin, but
# draws shorter bodies, and the rule on its SalBlock length is 0.50 um.
MINIMUM = {
    # device          width  rule      length  rule
    "sg13_lv_nmos":  (0.15,  "Act.a",  0.13,   "Gat.a1"),
    "sg13_lv_pmos":  (0.15,  "Act.a",  0.13,   "Gat.a2"),
    "rppd":          (0.50,  "Rppd.a", 0.50,   "Rppd.e"),
    "rhigh":         (0.50,  "Rhi.a",  0.50,   "Rhi.f"),
    "cap_cmim":      (1.14,  "MIM.a",  1.14,   "MIM.a"),
}

# least drawn area of one device, in um^2 (MIM.f: a 1.14 um square is 1.2996)
MINIMUM_AREA = {
    "cap_cmim":      (1.30,  "MIM.f"),
}
FINGERED = set(KIT_DEVICES)

# every drawn feature of the layout rules sits on this grid
GRID_UM = 0.005

# ESD clamps of the kit's I/O library, drawn at one fixed size
FIXED_DEVICES = {"diodevdd_2kv", "diodevss_2kv"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{'=]+)")
OPERATORS = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
             ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


class Unresolved(ValueError):
    pass


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def statements(text):
    """Lines of a deck with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def split_statement(statement):
    """Positional words and name=value assignments of one statement."""
    first = ASSIGNMENT.search(statement)
    head = statement[:first.start()] if first else statement
    tail = statement[first.start():] if first else ""
    assignments = {name.lower(): value for name, value in ASSIGNMENT.findall(tail)}
    return head.split(), assignments


def source_path(path):
    return Path(os.path.expandvars(path)) if path.startswith("$") else ROOT / path


def cells():
    config = tomllib.loads(CONFIG.read_text())
    return {cell["name"]: cell["schematic"] for cell in config["cell"]}


def cell_paths(cell):
    schematic = cells()[cell]
    return [schematic] if isinstance(schematic, str) else schematic


def read_library(paths):
    """Subcircuits of the files, name -> ports, defaults, .param lines, elements."""
    library = {}
    for path in paths:
        current = None
        for statement in statements(source_path(path).read_text()):
            words, assignments = split_statement(statement)
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                current = {"defaults": assignments, "params": [], "elements": [], "file": path}
                library[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is None:
                continue
            elif keyword == ".param":
                current["params"].append(assignments)
            elif not keyword.startswith("."):
                current["elements"].append((words, assignments))
    return library


def subcircuits(paths):
    """Name -> list of element words, from every file a cell names."""
    return {name: [words for words, _ in body["elements"]] for name, body in read_library(paths).items()}


def leaves(name, library, seen=()):
    """Every element below a subcircuit, as (element, device or model)."""
    if name in seen:
        raise ValueError(f"{name} instantiates itself")
    result = []
    for words in library[name]:
        element = words[0].lower()
        if element.startswith("x"):
            reference = words[-1].lower()
            if reference in library:
                result += leaves(reference, library, seen + (name,))
            else:
                result.append((element, reference))
        else:
            result.append((element, words[-1].lower()))
    return result


# -----------------------------------------------------------------------------
# Parameter values
# -----------------------------------------------------------------------------

def number(match):
    mantissa, exponent, suffix = match.group(1), match.group(2) or "", match.group(3)
    value = float(mantissa + exponent) * SUFFIX.get((suffix or "").lower(), 1.0)
    return repr(value)


def evaluate(text, scope):
    """Value of a parameter, a number with a SPICE suffix or an expression."""
    expression = text.strip().strip("{}'\"").strip()
    tree = ast.parse(NUMBER.sub(number, expression), mode="eval")
    for node in ast.walk(tree):
        if not isinstance(node, OPERATORS):
            raise Unresolved(f"'{text}' is not plain arithmetic")
        if isinstance(node, ast.Name) and node.id.lower() not in scope:
            raise Unresolved(f"'{node.id}' in '{text}' has no value")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope[node.id.lower()]
        if isinstance(node, ast.UnaryOp):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        left, right = value(node.left), value(node.right)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        if isinstance(node.op, ast.Div):
            return left / right if right else math.nan
        return left ** right

    return value(tree)


def devices(name, library, given=None, where=None, stack=()):
    """(instance path, device, resolved sizes) of every kit device below name.

    Instance values are taken in the parent's scope, then the subcircuit's
    defaults and its own .param lines. A value that cannot be found is
    returned as an Unresolved in place of the sizes.
    """
    if name in stack:
        raise ValueError(f"{name} instantiates itself")
    where = where or (name,)
    body = library[name]
    scope = {}
    for key, text in body["defaults"].items():
        scope[key] = given[key] if given and key in given else evaluate(text, scope)
    for assignments in body["params"]:
        for key, text in assignments.items():
            scope[key] = evaluate(text, scope)

    found = []
    for words, assignments in body["elements"]:
        element = words[0].lower()
        if not element.startswith("x"):
            continue
        here = where + (element,)
        reference = words[-1].lower()
        try:
            values = {key: evaluate(text, scope) for key, text in assignments.items()}
        except Unresolved as failure:
            found.append((here, reference, failure))
            continue
        if reference in library:
            found += devices(reference, library, values, here, stack + (name,))
        else:
            found.append((here, reference, values))
    return found


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def size_failures(where, device, values, fixed):
    """Why one device cannot be drawn, as a list of sentences."""
    if isinstance(values, Unresolved):
        return [f"{where}: {values}"]
    if device in fixed:
        return []
    if device not in MINIMUM:
        return [f"{where}: {device} is not a kit device with known minimums"]
    least_width, width_rule, least_length, length_rule = MINIMUM[device]
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        return [f"{where}: {device} has no {' or '.join(missing)}"]
    fingers = values.get("ng", 1.0) if device in FINGERED else 1.0
    if fingers < 1 or fingers != int(fingers):
        return [f"{where}: ng={fingers:g} is not a whole number of fingers"]
    width_um = values["w"] * 1e6 / fingers
    length_um = values["l"] * 1e6
    failures = []
    if round(width_um, 6) < least_width:
        failures.append(f"{where}: {device} finger width {width_um:.4g} um, below {least_width} um ({width_rule})")
    if round(length_um, 6) < least_length:
        failures.append(f"{where}: {device} length {length_um:.4g} um, below {least_length} um ({length_rule})")
    if device in MINIMUM_AREA:
        least_area, area_rule = MINIMUM_AREA[device]
        if round(width_um * length_um, 6) < least_area:
            failures.append(f"{where}: {device} area {width_um * length_um:.4g} um^2, below {least_area} um^2 ({area_rule})")
    off = [f"{label} {size:.4g} um" for label, size in (("width", width_um), ("length", length_um))
           if not on_grid(size)]
    if off:
        failures.append(f"{where}: {device} {' and '.join(off)} off the {GRID_UM} um grid")
    return failures


def check_sizes(top, paths):
    """Sentences for every device below top that the kit cannot draw."""
    library = read_library(paths)
    if top not in library:
        return [f"{top} has no .subckt in {paths}"]
    kit_cells = {name for name, body in library.items() if str(body["file"]).startswith("$")}
    owned = {name: body for name, body in library.items() if name not in kit_cells}
    fixed = FIXED_DEVICES | kit_cells
    failures = []
    for where, device, values in devices(top, owned):
        failures += size_failures(".".join(where), device, values, fixed)
    return failures


def included_cells(paths, root=ROOT):
    """Cell files that the decks or cells include, followed through their own includes."""
    found, pending = set(), list(paths)
    while pending:
        path = pending.pop()
        if path.startswith("$"):
            continue
        for statement in statements((root / path).read_text()):
            words = statement.split()
            if words[0].lower() in (".include", ".inc") and words[1].strip("'\"").startswith("cells/"):
                name = words[1].strip("'\"")
                if name not in found:
                    found.add(name)
                    pending.append(name)
    return found


def included_failures(paths, root=ROOT):
    """Size failures of every top subcircuit of cell files that no listed cell names.

    Such a file has no cell to start from, so each subcircuit that nothing
    in it instantiates is checked at its own defaults.
    """
    failures = []
    for path in sorted(paths):
        full = str(root / path)
        library = read_library([full])
        used = {words[-1].lower() for body in library.values() for words, _ in body["elements"]}
        for top in sorted(set(library) - used):
            failures += check_sizes(top, [full])
    return failures


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(cells()))
def test_cell_is_transistors(cell):
    paths = cell_paths(cell)
    library = subcircuits(paths)
    assert cell in library, f"{cell} has no .subckt in {paths}"

    found = leaves(cell, library)
    devices_found = [model for element, model in found if element.startswith("x")]
    assert any(model in KIT_DEVICES for model in devices_found), f"{cell} holds no sg13_lv device"
    forbidden = [element for element, _ in found if element[0] in FORBIDDEN]
    assert not forbidden, f"{cell} holds behavioural or ideal elements: {forbidden[:5]}"


@pytest.mark.parametrize("cell", sorted(cells()))
def test_cell_devices_have_kit_sizes(cell):
    failures = check_sizes(cell, cell_paths(cell))
    assert not failures, f"{len(failures)} findings on devices of {cell}:\n" + "\n".join(failures[:20])


def test_cells_included_by_decks_have_kit_sizes():
    config = tomllib.loads(CONFIG.read_text())
    listed = {path for cell in cells() for path in cell_paths(cell)}
    decks = [bench["deck"] for bench in config["bench"] if "deck" in bench]
    assert decks, "no bench deck in the configuration"
    included = included_cells(decks + sorted(listed))
    assert included, "the bench decks include no cell"
    failures = included_failures(included - listed)
    assert not failures, "devices of included cells cannot be drawn:\n" + "\n".join(failures[:20])


def test_forbidden_element_is_caught(tmp_path):
    path = tmp_path / "standin.sp"
    path.write_text(".subckt standin in out vdd vss\nxm out in vss vss sg13_lv_nmos w=1u l=0.13u\n"
                    "bdelay out vss v=v(in)\n.ends standin\n")
    found = leaves("standin", subcircuits([str(path)]))
    assert [element for element, _ in found if element[0] in FORBIDDEN] == ["bdelay"]


# -----------------------------------------------------------------------------
# Size check on small decks
# -----------------------------------------------------------------------------

SIZED = """\
.subckt load node en vdd vss wc=0.16u lc=0.5u
xmc    vss    cap   vss  vss  sg13_lv_pmos  w={wc}    l={lc}
xmsn   node   en    cap  vss  sg13_lv_nmos  w=0.15u   l=0.13u
.ends load

.subckt top a b vdd vss
+ wide=0.4u
.param half = {wide/2}
xl1    a  b  vdd  vss  load  wc=0.15u  lc=0.16u
xl2    a  b  vdd  vss  load
xmf    a  b  vdd  vdd  sg13_lv_pmos  w={half * 3}  l=0.13u  ng=4
xr     a  b  vss  rhigh  w=1u  l=0.5u
xc     a  vss  cap_cmim  w=1.15u  l=1.15u
xesd   vdd  a  vss  diodevdd_2kv
.ends top
"""


def sized(tmp_path, text):
    path = tmp_path / "sized.sp"
    path.write_text(text)
    return check_sizes("top", [str(path)])


def test_legal_sizes_pass(tmp_path):
    assert sized(tmp_path, SIZED) == []


def test_narrow_capacitor_on_an_instance_is_caught(tmp_path):
    failures = sized(tmp_path, SIZED.replace("wc=0.15u  lc=0.16u", "wc=0.11u  lc=0.23u"))
    assert len(failures) == 1
    assert "top.xl1.xmc" in failures[0] and "0.11 um" in failures[0] and "Act.a" in failures[0]


def test_narrow_default_is_caught_where_it_is_used(tmp_path):
    failures = sized(tmp_path, SIZED.replace("wc=0.16u lc=0.5u", "wc=0.14u lc=0.5u"))
    assert len(failures) == 1 and "top.xl2" in failures[0]


def test_short_channel_is_caught(tmp_path):
    failures = sized(tmp_path, SIZED.replace("w=0.15u   l=0.13u", "w=0.15u   l=0.12u"))
    assert len(failures) == 2 and all("Gat.a1" in failure for failure in failures)


def test_width_is_checked_a_finger(tmp_path):
    # 0.6 um over 4 fingers is 0.15 um each, and over 5 it is 0.12 um
    assert sized(tmp_path, SIZED.replace("ng=4", "ng=5"))[0].endswith("below 0.15 um (Act.a)")
    assert sized(tmp_path, SIZED.replace("wide=0.4u", "wide=0.38u")) != []


def test_resistor_and_capacitor_minimums(tmp_path):
    assert "Rhi.f" in sized(tmp_path, SIZED.replace("l=0.5u", "l=0.4u"))[0]
    assert "MIM.a" in sized(tmp_path, SIZED.replace("w=1.15u", "w=1u"))[0]
    # a 1.14 um square meets MIM.a on each side and misses MIM.f on its area
    square = sized(tmp_path, SIZED.replace("w=1.15u  l=1.15u", "w=1.14u  l=1.14u"))
    assert len(square) == 1 and "MIM.f" in square[0]
    assert sized(tmp_path, SIZED.replace("w=1.15u  l=1.15u", "w=1.14u  l=1.15u")) == []


def test_off_grid_size_is_caught(tmp_path):
    failures = sized(tmp_path, SIZED.replace("lc=0.16u", "lc=0.163u"))
    assert len(failures) == 1 and "off the 0.005 um grid" in failures[0]


def test_unresolved_value_fails(tmp_path):
    failures = sized(tmp_path, SIZED.replace("w={half * 3}", "w={narrow * 3}"))
    assert len(failures) == 1 and "'narrow'" in failures[0]
    failures = sized(tmp_path, SIZED.replace("w={half * 3}", "w={max(half, 1u)}"))
    assert len(failures) == 1 and "not plain arithmetic" in failures[0]


def test_missing_size_and_unknown_device_fail(tmp_path):
    assert "has no w" in sized(tmp_path, SIZED.replace("w=0.15u   l=0.13u", "l=0.13u"))[0]
    assert "not a kit device" in sized(tmp_path, SIZED.replace("diodevdd_2kv", "diode_big"))[0]


def test_unlisted_cell_of_a_deck_is_checked(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "extra.sp").write_text(SIZED.replace("wc=0.16u lc=0.5u", "wc=0.12u lc=0.5u"))
    (tmp_path / "deck.sp").write_text("title\n.include cells/extra.sp\n.end\n")
    included = included_cells(["deck.sp"], tmp_path)
    assert included == {"cells/extra.sp"}
    failures = included_failures(included, tmp_path)
    assert len(failures) == 1 and "top.xl2.xmc" in failures[0]


def test_spice_numbers():
    assert evaluate("0.113u", {}) == pytest.approx(0.113e-6)
    assert evaluate("{2meg / 4k}", {}) == pytest.approx(500)
    assert evaluate("'wc*2'", {"wc": 0.15e-6}) == pytest.approx(0.3e-6)
    assert evaluate("1e-6", {}) == pytest.approx(1e-6)
    assert evaluate("10", {}) == 10
