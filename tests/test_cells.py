# =============================================================================
# test_cells.py                Every lane cell is kit transistors
# =============================================================================

import os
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


def cells():
    config = tomllib.loads(CONFIG.read_text())
    return {cell["name"]: cell["schematic"] for cell in config["cell"]}


def subcircuits(paths):
    """Name -> list of element lines, from every file a cell names."""
    found = {}
    for path in paths:
        text = Path(os.path.expandvars(path) if path.startswith("$") else ROOT / path).read_text()
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current and not keyword.startswith((".", "+")):
                found[current].append(words)
    return found


def leaves(name, library, seen=()):
    """Every element below a subcircuit, as (element, device or model)."""
    if name in seen:
        raise ValueError(f"{name} instantiates itself")
    result = []
    for words in library[name]:
        element = words[0].lower()
        if element.startswith("x"):
            reference = [word for word in words[1:] if "=" not in word][-1].lower()
            if reference in library:
                result += leaves(reference, library, seen + (name,))
            else:
                result.append((element, reference))
        else:
            result.append((element, words[-1].lower()))
    return result


@pytest.mark.parametrize("cell", sorted(cells()))
def test_cell_is_transistors(cell):
    schematic = cells()[cell]
    paths = [schematic] if isinstance(schematic, str) else schematic
    library = subcircuits(paths)
    assert cell in library, f"{cell} has no .subckt in {paths}"

    found = leaves(cell, library)
    devices = [model for element, model in found if element.startswith("x")]
    assert any(model in KIT_DEVICES for model in devices), f"{cell} holds no sg13_lv device"
    forbidden = [element for element, _ in found if element[0] in FORBIDDEN]
    assert not forbidden, f"{cell} holds behavioural or ideal elements: {forbidden[:5]}"


def test_forbidden_element_is_caught(tmp_path):
    path = tmp_path / "standin.sp"
    path.write_text(".subckt standin in out vdd vss\nxm out in vss vss sg13_lv_nmos w=1u l=0.13u\n"
                    "bdelay out vss v=v(in)\n.ends standin\n")
    found = leaves("standin", subcircuits([str(path)]))
    assert [element for element, _ in found if element[0] in FORBIDDEN] == ["bdelay"]
