"""Loop break in a cell's netlist"""

import re
from dataclasses import dataclass

# Nodes of the elements that take no model name
# Any other element lists its nodes up to its model or subcircuit name.
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "k": 0}

GROUND = {"0", "gnd"}


class LoopBreakError(ValueError):
    pass


@dataclass
class Element:
    tokens: list
    nodes: int

    @property
    def name(self):
        return self.tokens[0]

    @property
    def model(self):
        if self.tokens[0][0].lower() in NODE_COUNTS:
            return None
        return self.tokens[self.nodes + 1]


@dataclass
class Subcircuit:
    name: str
    header: list
    ports: list
    elements: list


@dataclass
class Hit:
    path: tuple
    subcircuit: str
    index: int
    nets: list


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LoopBreakError("netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def node_count(tokens):
    letter = tokens[0][0].lower()
    if letter in NODE_COUNTS:
        return min(NODE_COUNTS[letter], len(tokens) - 1)
    plain = 0
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        plain += 1
    if plain < 2:
        raise LoopBreakError(f"element {tokens[0]} has no nodes and model")
    return plain - 1


def parse(text):
    """Subcircuits of a netlist by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopBreakError(f"subcircuit {tokens[1]} opens inside {current.name}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            current = Subcircuit(tokens[1].lower(), tokens, ports, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopBreakError(".ends without a subcircuit")
            if current.name in subcircuits:
                raise LoopBreakError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(Element(tokens, node_count(tokens)))
    if current is not None:
        raise LoopBreakError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def walk(subcircuits, name, nets=None, path=()):
    """Every element below subcircuit NAME, with its nodes named as in the flat cell.

    A net inside instance x1 is x1_n, as in a flat extracted netlist.
    """
    subcircuit = subcircuits[name]
    nets = nets or {}
    prefix = "".join(f"{instance}_" for instance in path)

    def flat(node):
        node = node.lower()
        if node in GROUND:
            return "0"
        return nets.get(node, prefix + node)

    for index, element in enumerate(subcircuit.elements):
        nodes = [flat(node) for node in element.tokens[1:element.nodes + 1]]
        model = (element.model or "").lower()
        if element.name[0].lower() == "x" and model in subcircuits:
            inner = subcircuits[model]
            if len(inner.ports) != len(nodes):
                raise LoopBreakError(f"{element.name} gives {len(nodes)} nodes to {model}, "
                                     f"which has {len(inner.ports)} ports")
            mapping = {port.lower(): node for port, node in zip(inner.ports, nodes)}
            yield from walk(subcircuits, model, mapping, path + (element.name.lower(),))
        else:
            yield path, name, index, element, nodes


def is_piece(node, net):
    """True for a net and for the other pieces of it that a resistive extraction names NET__*.

    Hierarchy in the node's name may be written x1_n, x1.n or x1/n.
    """
    node = re.sub(r"[./]", "_", node)
    return node == net or node.startswith(net + "__")


def sense_group(elements, tap, sense):
    """SENSE and the inner nets of a series chain of rppd pieces that leads from it.

    A layout may draw one resistor as several pieces in series. A net between two pieces
    carries those two pieces' ends and wiring capacitance only, so it joins the group and the
    cut takes the piece at the tap's end.
    """
    users = {}
    for _, _, _, element, nodes in elements:
        model = (element.model or "").lower()
        ends = nodes[:2] if model == "rppd" else nodes
        for node in set(ends):
            users.setdefault(node, []).append((model, element, nodes))
    group = {sense}
    grown = True
    while grown:
        grown = False
        for node, uses in users.items():
            if node in group or is_piece(node, tap) or any(is_piece(node, net) for net in group):
                continue
            pieces = [nodes for model, _, nodes in uses if model == "rppd"]
            others = [element for model, element, _ in uses
                      if model != "rppd" and element.name[0].lower() != "c"]
            if len(pieces) == 2 and not others and any(
                    any(is_piece(end, net) for net in group) for nodes in pieces for end in nodes[:2]):
                group.add(node)
                grown = True
    return group


def find_joins(subcircuits, cell, tap, sense):
    """Elements below CELL with one node on TAP and another on SENSE or its resistor chain."""
    elements = list(walk(subcircuits, cell))
    group = sense_group(elements, tap, sense)
    hits = []
    for path, name, index, element, nodes in elements:
        on_tap = [position for position, node in enumerate(nodes) if is_piece(node, tap)]
        if on_tap and any(is_piece(node, net) for node in nodes for net in group):
            hits.append((Hit(path, name, index, nodes), element, on_tap))
    return hits


def cut_loop(text, cell, tap, sense, expected, suffix="loop_cut", break_node="loop_break"):
    """Copy CELL as CELL_SUFFIX with the elements that join TAP to SENSE moved onto BREAK_NODE.

    EXPECTED maps each model to the number of elements of it that must join the two nets, such
    as {"rppd": 1, "cap_cmim": 1}. Plain capacitors between them (wiring capacitance) move too.
    The copy has two more ports, TAP and BREAK_NODE, and every subcircuit on the way down to a
    cut element is copied under its own name with "_" + SUFFIX appended. Returns the netlist
    with the copies added and a list of (path, element, model) that were cut.
    """
    subcircuits = parse(text)
    cell = cell.lower()
    if cell not in subcircuits:
        raise LoopBreakError(f"no subcircuit {cell} in the netlist")
    tap, sense, break_node = tap.lower(), sense.lower(), break_node.lower()

    # Sort the joining elements
    hits = find_joins(subcircuits, cell, tap, sense)
    found = {model: [] for model in expected}
    moved = []
    unexpected = []
    for hit, element, on_tap in hits:
        model = (element.model or "").lower()
        if model in found:
            found[model].append((hit, element, on_tap))
        elif element.name[0].lower() == "c":
            moved.append((hit, element, on_tap))
        else:
            unexpected.append(f"{'.'.join(hit.path + (element.name,))} ({model or element.name[0]})")
    problems = [f"{len(found[model])} {model} where {count} expected"
                for model, count in expected.items() if len(found[model]) != count]
    if unexpected:
        problems.append("unexpected " + ", ".join(unexpected))
    if problems:
        raise LoopBreakError(f"between {tap} and {sense} in {cell}: " + "; ".join(problems))
    cuts = [entry for model in expected for entry in found[model]] + moved

    # Collect the changes in each subcircuit on the way down
    changes = {}
    for hit, element, on_tap in cuts:
        changes.setdefault(hit.subcircuit, {}).setdefault("cut", {})[hit.index] = on_tap
        parent = cell
        for instance in hit.path:
            child = [index for index, item in enumerate(subcircuits[parent].elements)
                     if item.name.lower() == instance]
            changes.setdefault(parent, {}).setdefault("down", set()).add(child[0])
            parent = subcircuits[parent].elements[child[0]].model.lower()

    # Write the copies
    out = [text.rstrip("\n"), "", f"* {cell} with the loop broken between {tap} and {sense}"]
    for name, change in changes.items():
        subcircuit = subcircuits[name]
        used = {node.lower() for element in subcircuit.elements
                for node in element.tokens[1:element.nodes + 1]}
        used |= {port.lower() for port in subcircuit.ports}
        if break_node in used:
            raise LoopBreakError(f"{name} already has a net {break_node}")
        if f"{name}_{suffix}" in subcircuits:
            raise LoopBreakError(f"the netlist already holds a subcircuit {name}_{suffix}")
        ports = list(subcircuit.ports)
        if name == cell:
            if tap not in used:
                raise LoopBreakError(f"{cell} has no net {tap}")
            if tap not in {port.lower() for port in ports}:
                ports.append(tap)
        ports.append(break_node)
        params = subcircuit.header[2 + len(subcircuit.ports):]
        out.append(" ".join([".subckt", f"{name}_{suffix}", *ports, *params]))
        for index, element in enumerate(subcircuit.elements):
            tokens = list(element.tokens)
            if index in change.get("cut", {}):
                for position in change["cut"][index]:
                    tokens[1 + position] = break_node
            if index in change.get("down", set()):
                model = tokens[element.nodes + 1].lower()
                tokens[element.nodes + 1] = f"{model}_{suffix}"
                tokens.insert(element.nodes + 1, break_node)
            out.append(" ".join(tokens))
        out.append(".ends")
    cut = [(".".join(hit.path), element.name, (element.model or element.name[0]).lower())
           for hit, element, _ in cuts]
    return "\n".join(out) + "\n", cut
