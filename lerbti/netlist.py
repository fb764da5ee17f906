import math
import re
from dataclasses import dataclass, field

KIT_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")
FET_PREFIXES = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")

# Nodes per element letter
ELEMENT_NODES = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2,
                 "i": 2, "l": 2, "m": 4, "r": 2, "v": 2}


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for instance in self.instances:
            found.update(instance.nodes)
        for line in self.elements:
            words = line.split()
            found.update(words[1:1 + ELEMENT_NODES.get(words[0][0], 0)])
        return found


# LINE HANDLING

def _strip_comment(line):
    return re.split(r";|\s\$(?=\s|$)", line, maxsplit=1)[0].rstrip()


def _normalize(line):
    return re.sub(r"\s*=\s*", "=", line.strip().lower())


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = _strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [_normalize(line) for line in lines]


def _bare_words(words):
    bare = []
    for word in words:
        if "=" in word or word == "params:":
            break
        bare.append(word)
    return bare


def parse_instance(line):
    words = _normalize(line).split()
    if not words or not words[0].startswith("x"):
        raise ValueError(f"not an instance line: {line!r}")
    bare = _bare_words(words[1:])
    if not bare:
        raise ValueError(f"instance without a subckt name: {line!r}")
    return Instance(words[0], bare[:-1], bare[-1])


# PARSER

def parse(texts):
    """Return the subckts defined in a list of netlist texts, by lower-case name."""
    if isinstance(texts, str):
        raise ValueError("texts must be a list of netlist strings")
    subckts = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0]

            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"nested .subckt inside {current.name}: {line!r}")
                bare = _bare_words(words[1:])
                if not bare:
                    raise ValueError(f".subckt without a name: {line!r}")
                current = Subckt(bare[0], bare[1:])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                old = subckts.get(current.name)
                if old is not None and old != current:
                    raise ValueError(f"subckt {current.name} defined twice, differently")
                subckts[current.name] = current
                current = None
            elif current is None or keyword.startswith("."):
                continue
            elif keyword.startswith("x"):
                current.instances.append(parse_instance(line))
            else:
                current.elements.append(line)

        if current is not None:
            raise ValueError(f"subckt {current.name} has no .ends")
    return subckts


# HIERARCHY WALK

def _top(subckts, top):
    top_lines = logical_lines(top)
    if len(top_lines) != 1:
        raise ValueError(f"top must be one instance line: {top!r}")
    top_instance = parse_instance(top_lines[0])
    top_cell = subckts.get(top_instance.cell)
    if top_cell is None:
        raise ValueError(f"top subckt {top_instance.cell} is not defined")
    if len(top_instance.nodes) != len(top_cell.ports):
        raise ValueError(f"{top_instance.name} has {len(top_instance.nodes)} nodes, "
                         f"{top_cell.name} has {len(top_cell.ports)} ports")
    return top_instance, top_cell


def gate_devices(texts, top, net, model="sky130_fd_pr__pfet_01v8", diode=False):
    """Return the sorted ngspice paths of every model device gated by net, or with diode, gated and drained by it."""
    subckts = parse(texts)
    model = model.lower()
    top_instance, top_cell = _top(subckts, top)
    net = net.lower()
    if net not in top_cell.nets():
        raise ValueError(f"net {net} does not exist in {top_cell.name}")

    paths = []
    _walk(subckts, top_cell, [top_instance.name], [top_cell.name], {net}, model, paths, diode)
    if not paths:
        raise ValueError(f"no {model} {'diode on' if diode else 'gated by'} {net} under {top_instance.name}")
    return sorted(paths)


def _walk(subckts, cell, path, cells, targets, model, paths, diode):
    for instance in cell.instances:
        where = path + [instance.name]

        if instance.cell == model:
            if len(instance.nodes) < 2:
                raise ValueError(f"{'.'.join(where)} has no gate node")
            if instance.nodes[1] in targets and (not diode or instance.nodes[0] in targets):
                paths.append("m." + ".".join(where) + ".m" + model)
            continue
        if instance.cell.startswith(KIT_PREFIXES):
            continue

        child = subckts.get(instance.cell)
        if child is None:
            raise ValueError(f"subckt {instance.cell} of {'.'.join(where)} is not defined")
        if child.name in cells:
            raise ValueError(f"subckt {child.name} instantiates itself at {'.'.join(where)}")
        if len(instance.nodes) != len(child.ports):
            raise ValueError(f"{'.'.join(where)} has {len(instance.nodes)} nodes, "
                             f"{child.name} has {len(child.ports)} ports")

        # Only ports carry the net into the child. Its other nets are local.
        inner = {port for port, node in zip(child.ports, instance.nodes) if node in targets}
        _walk(subckts, child, where, cells + [child.name], inner, model, paths, diode)


def block_instances(texts, top, cell):
    """Return (instance path, subckt) of every instance of cell below top, in netlist order."""
    subckts = parse(texts)
    top_instance, top_cell = _top(subckts, top)
    cell = cell.lower()
    if cell not in subckts:
        raise ValueError(f"subckt {cell} is not defined")
    found = []
    _find(subckts, top_cell, [top_instance.name], [top_cell.name], cell, found)
    if not found:
        raise ValueError(f"no instance of {cell} under {top_instance.name}")
    return found


def _find(subckts, parent, path, cells, cell, found):
    for instance in parent.instances:
        if instance.cell.startswith(KIT_PREFIXES):
            continue
        child = subckts.get(instance.cell)
        where = path + [instance.name]
        if child is None:
            raise ValueError(f"subckt {instance.cell} of {'.'.join(where)} is not defined")
        if child.name in cells:
            raise ValueError(f"subckt {child.name} instantiates itself at {'.'.join(where)}")
        if child.name == cell:
            found.append((where, child))
        else:
            _find(subckts, child, where, cells + [child.name], cell, found)


def block_gate_devices(texts, top, cell, nets, model="sky130_fd_pr__pfet_01v8"):
    """Return the sorted paths of every model device gated by one of nets of cell, local or port, in each instance."""
    subckts = parse(texts)
    model = model.lower()
    nets = {nets.lower()} if isinstance(nets, str) else {net.lower() for net in nets}
    paths = []
    for where, block in block_instances(texts, top, cell):
        missing = sorted(nets - block.nets())
        if missing:
            raise ValueError(f"net {', '.join(missing)} does not exist in {block.name}")
        _walk(subckts, block, where, [block.name], nets, model, paths, False)
    if not paths:
        raise ValueError(f"no {model} gated by {', '.join(sorted(nets))} in {cell}")
    return sorted(paths)


def diode_stack(texts, cell, net, model="sky130_fd_pr__nfet_01v8"):
    """Return net and the nets of cell stacked with it through diode-connected model devices, source on drain.

    A cascoded mirror's input is two diodes in series, and its devices are gated by either net.
    """
    block = parse(texts).get(cell.lower())
    if block is None:
        raise ValueError(f"subckt {cell} is not defined")
    net, model = net.lower(), model.lower()
    if net not in block.nets():
        raise ValueError(f"net {net} does not exist in {block.name}")
    diodes = [(instance.nodes[0], instance.nodes[2]) for instance in block.instances
              if instance.cell == model and len(instance.nodes) >= 3 and instance.nodes[0] == instance.nodes[1]]
    gates = {gate for gate, _ in diodes}
    stack, grown = {net}, True
    while grown:
        grown = False
        for gate, source in diodes:
            if source in gates and (gate in stack or source in stack) and not {gate, source} <= stack:
                stack |= {gate, source}
                grown = True
    return sorted(stack)


def named_devices(texts, top, cell, prefix):
    """Return the paths of the kit transistors placed directly in cell whose instance names start with prefix."""
    prefix = prefix.lower()
    paths = []
    for where, block in block_instances(texts, top, cell):
        for instance in block.instances:
            if instance.name.startswith(prefix) and instance.cell.startswith(FET_PREFIXES):
                paths.append("m." + ".".join(where + [instance.name]) + ".m" + instance.cell)
    return paths


# DELVTO SHIFT

def delvto_save(paths):
    """Return .control lines that keep every device's own delvto in a variable."""
    if not paths:
        raise ValueError("no device paths")
    lines = []
    for index, path in enumerate(paths):
        lines.append(f"let dvt_base_{index} = @{path}[delvto]")
        lines.append(f'set dvt_base_{index} = "$&dvt_base_{index}"')
    return lines


def delvto_lines(paths, shift_volts):
    """Return alter lines that raise every device's |Vth| by shift_volts."""
    if not paths:
        raise ValueError("no device paths")
    shift = float(shift_volts)
    if not math.isfinite(shift):
        raise ValueError(f"shift is not finite: {shift_volts!r}")

    # A larger pfet |Vth| is a more negative delvto. The sign is written out
    # to keep a double minus out of the expression.
    sign = "-" if shift >= 0 else "+"
    return [f"alter @{path}[delvto] = $dvt_base_{index} {sign} {abs(shift):.6f}"
            for index, path in enumerate(paths)]


# PROBE NAMES

def net_path(texts, cell, path):
    """Return the ngspice name below an instance of cell for a net given as instance.net.

    A hierarchical cell keeps the dotted name. An extracted cell is flat, with the
    schematic's dotted names joined by underscores.
    """
    subckts = parse(texts)
    top = subckts.get(cell.lower())
    if top is None:
        raise ValueError(f"subckt {cell} is not defined")
    words = path.lower().split(".")
    flat = "_".join(words)

    current, found = top, []
    for word in words[:-1]:
        instance = next((one for one in current.instances if one.name == word), None)
        if instance is None:
            break
        current = subckts.get(instance.cell)
        if current is None:
            raise ValueError(f"subckt {instance.cell} of {word} is not defined")
        found.append(word)
    else:
        if words[-1] in current.nets():
            return ".".join(words)
        raise ValueError(f"net {path} does not exist in {cell}")

    if found:
        raise ValueError(f"{'.'.join(found)} exists in {cell} but {path} does not")
    if flat in top.nets():
        return flat
    raise ValueError(f"net {path} does not exist in {cell}, neither as {path} nor as {flat}")
