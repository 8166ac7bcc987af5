# =============================================================================
# lines.py                     Delay lines cut after their turn
# =============================================================================

import re

from rx.spice import SimulationError

# With one coarse cell selected, the forward output of the turn cell t is held
# high by its low select, so cell t + 1 sees a constant input. Its turn gate is
# on and its bend output low, so its return output is held high whatever its
# return input does. Every cell beyond has a constant input and a closed turn
# gate, so its return gate only inverts the next return node, and the chain
# settles to vdd or vss by the parity of its length: the last cell's return
# input is vdd and each cell inverts it once more. No cell beyond t + 1 sees a
# switching node while the codes hold. A deck that turns at most at cell
# kept - 2 therefore keeps cells 0 to kept - 1, with the last kept cell as the
# real load on the turn cell's forward and return nodes, and ties that cell's
# return input to the level the removed chain holds.


def statements(lines):
    """Netlist lines grouped with their continuation lines."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def subckt_statements(netlist, name):
    """Statements of one subcircuit, from .subckt to .ends."""
    lines = netlist.splitlines()
    begins = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(begins) != 1:
        raise SimulationError(f"the netlist holds {len(begins)} subcircuits {name}")
    end = next((index for index in range(begins[0], len(lines)) if lines[index].lower().split()[:1] == [".ends"]),
               None)
    if end is None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return statements(lines[begins[0]:end + 1])


def cut_line(netlist, name, cells, kept):
    """Line name with coarse cells 0 to kept - 1 only, as (subcircuit text, its name, cells left out).

    The cut needs coarse cells xc0 to xc<cells - 1> with nodes
    (in, fwd<k+1>, ret<k+1>, ...) as in the schematic. A line that keeps
    every cell, or one without numbered cells (a flat extracted netlist), is
    returned whole under its own name with no text.
    """
    if kept < 2:
        raise ValueError(f"a cut line keeps the turn cell and its neighbour, at least 2 cells, not {kept}")
    if kept >= cells:
        return "", name, 0
    groups = subckt_statements(netlist, name)
    found = {}
    for group in groups:
        words = group[0].split()
        match = re.fullmatch(r"xc(\d+)", words[0], re.IGNORECASE) if words else None
        if match:
            found[int(match.group(1))] = words
    if not found:
        return "", name, 0
    if sorted(found) != list(range(cells)):
        raise SimulationError(f"{name} holds coarse cells {sorted(found)}, not 0 to {cells - 1}")
    if found[cells - 1][3] != "vdd":
        raise SimulationError(f"the last cell of {name} returns from {found[cells - 1][3]}, not vdd")

    last = kept - 1
    cut_name = f"{name}_cut{kept}"
    tied = "vss" if (cells - 1 - kept) % 2 == 0 else "vdd"
    text = []
    for group in groups:
        words = group[0].split()
        match = re.fullmatch(r"xc(\d+)", words[0], re.IGNORECASE) if words else None
        if match and int(match.group(1)) > last:
            continue
        if match and int(match.group(1)) == last:
            if words[2:4] != [f"fwd{kept}", f"ret{kept}"]:
                raise SimulationError(f"cell {last} of {name} does not return through ret{kept}")
            words[3] = tied
            group = [" ".join(words)] + group[1:]
        if words and words[0].lower() in (".subckt", ".ends"):
            group = [re.sub(rf"(?<=\s){re.escape(name)}\b", cut_name, group[0], count=1)] + group[1:]
        text.extend(group)
    return "\n".join(text), cut_name, cells - kept
