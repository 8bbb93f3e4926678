"""Flat view of a bench deck: every kit device and primitive with its instance path, as ngspice
names it, and its terminal nets, so that noise terms can be grouped by what a device is wired to
whether the core is the schematic or the extracted layout."""
from dataclasses import dataclass
from pathlib import Path
import re


class NetlistError(Exception):
    pass


KIT_PREFIX = "sky130_fd_pr__"
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"),
             "res": ("p", "n", "body"), "cap": ("top", "bottom")}


@dataclass(frozen=True)
class Element:
    path: str            # ngspice instance path, lower case (xdut.xcore.xcascode.xm1)
    kind: str            # nfet, pfet, res, cap, or the letter of a primitive (r, l, c, v)
    model: str
    nets: tuple          # flat net names, lower case
    parent: str          # subcircuit that holds the element


def _lines(path, seen):
    """Logical lines of a file and of the files it includes by a relative path."""
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not lowered.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
            continue
        if lowered.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if not Path(target).is_absolute():
                lines += _lines(path.parent / target, seen)
            continue
        lines.append(line)
    return lines


def _instance_words(line):
    """Node and model words of an X line, without its parameters."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    for index, word in enumerate(words):
        if "=" in word:
            return words[:index]
    return words


def read(path):
    """Subcircuits ({name: (ports, lines)}) and top-level lines of a deck."""
    subckts, top, current = {}, [], None
    for line in _lines(path, set()):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            words = lowered.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt with no name")
            ports = [w for w in words[2:] if "=" not in w]
            current = words[1]
            subckts[current] = (ports, [])
        elif lowered.startswith(".ends"):
            current = None
        elif current is not None:
            subckts[current][1].append(lowered)
        else:
            top.append(lowered)
    return subckts, top


def _kind(model):
    name = model[len(KIT_PREFIX):]
    for kind in TERMINALS:
        if name.startswith(kind):
            return kind
    raise NetlistError(f"unknown kit device {model}")


def flatten(path):
    """Every kit device and primitive under the top-level instances of a deck."""
    subckts, top = read(path)
    elements = []

    def expand(lines, prefix, nets, parent):
        for line in lines:
            if line.startswith("."):
                continue
            name = line.split()[0]
            full = f"{prefix}{name}"
            if name[0] == "x":
                words = _instance_words(line)
                model = words[-1]
                nodes = [nets.get(n, f"{prefix}{n}" if n != "0" else "0") for n in words[1:-1]]
                if model in subckts:
                    ports = subckts[model][0]
                    if len(ports) != len(nodes):
                        raise NetlistError(f"{full}: {len(nodes)} nodes for {model} with "
                                           f"{len(ports)} ports")
                    expand(subckts[model][1], full + ".", dict(zip(ports, nodes)), model)
                elif model.startswith(KIT_PREFIX):
                    kind = _kind(model)
                    if len(nodes) < len(TERMINALS[kind]):
                        raise NetlistError(f"{full}: too few nodes for {model}")
                    elements.append(Element(full, kind, model,
                                            tuple(nodes[:len(TERMINALS[kind])]), parent))
                else:
                    raise NetlistError(f"{full}: no subcircuit or kit device {model}")
            elif name[0] in "rlcv":
                words = line.split()
                nodes = [nets.get(n, f"{prefix}{n}" if n != "0" else "0") for n in words[1:3]]
                elements.append(Element(full, name[0], "", tuple(nodes), parent))

    expand(top, "", {}, "")
    return elements


def terminal(element, name):
    return element.nets[TERMINALS[element.kind].index(name)]


def instance_nets(path, instance):
    """{port: flat net} of one instance of a project subcircuit, found by its path."""
    subckts, top = read(path)
    found = {}

    def walk(lines, prefix, nets):
        for line in lines:
            name = line.split()[0] if line and not line.startswith(".") else ""
            if not name.startswith("x"):
                continue
            words = _instance_words(line)
            model = words[-1]
            if model not in subckts:
                continue
            nodes = [nets.get(n, f"{prefix}{n}" if n != "0" else "0") for n in words[1:-1]]
            full = f"{prefix}{name}"
            mapping = dict(zip(subckts[model][0], nodes))
            if full == instance:
                found.update(mapping)
                return
            walk(subckts[model][1], full + ".", mapping)

    walk(top, "", {})
    if not found:
        raise NetlistError(f"{path}: no instance {instance}")
    return found


# AMPLIFIER DEVICES

@dataclass(frozen=True)
class Finger:
    element: Element
    reversed: bool       # drain written on the net that the rule calls the source


@dataclass(frozen=True)
class Amplifier:
    nets: dict           # {vdd, vss, rfin, na, nb, ng, ns, mid, vcas, rfout: flat net}
    m1: tuple            # Finger, drain on mid when not reversed
    m2: tuple            # Finger, drain on RFOUT when not reversed
    load: tuple          # Element, res between VDD and RFOUT
    cc: tuple            # Element, MIM between RFIN and NA, none in a deck without them
    c1: tuple            # Element, MIM between NB and NG
    elements: tuple


def _channel(element):
    return terminal(element, "d"), terminal(element, "s")


def amplifier(path, core="xdut.xcore"):
    """M1, M2 and RL of the core instance at core, found by the nets on their terminals.

    M1 has its gate on NG and its drain and source on the cascode node and NS, M2 its gate on
    VCAS and its drain and source on the cascode node and RFOUT, in either order: an extracted
    netlist writes about half of a multi-finger device's fingers with drain and source exchanged.
    The cascode node is the one net that both devices share.
    """
    elements = tuple(flatten(path))
    ports = instance_nets(path, core)
    for name in ("vdd", "vss", "rfin", "na", "nb", "ng", "ns", "rfout"):
        if name not in ports:
            raise NetlistError(f"{path}: {core} has no port {name}")
    nets = {name: ports[name] for name in ("vdd", "vss", "rfin", "na", "nb", "ng", "ns", "rfout")}
    nets["vcas"] = f"{core}.vcas"

    def others(gate, end):
        found = set()
        for element in elements:
            if element.kind != "nfet" or terminal(element, "g") != gate:
                continue
            drain, source = _channel(element)
            if end in (drain, source) and drain != source:
                found.add(source if drain == end else drain)
        return found

    lower, upper = others(nets["ng"], nets["ns"]), others(nets["vcas"], nets["rfout"])
    for name, found in (("M1", lower), ("M2", upper)):
        if not found:
            raise NetlistError(f"{path}: no device is {name}")
    shared = lower & upper
    if len(shared) != 1:
        raise NetlistError(f"{path}: M1 and M2 share {len(shared)} nets, not one cascode node")
    nets["mid"] = shared.pop()

    def fingers(gate, drain_net, source_net):
        found = []
        for element in elements:
            if element.kind != "nfet" or terminal(element, "g") != gate:
                continue
            channel = _channel(element)
            if channel == (drain_net, source_net):
                found.append(Finger(element, False))
            elif channel == (source_net, drain_net):
                found.append(Finger(element, True))
        return tuple(found)

    m1 = fingers(nets["ng"], nets["mid"], nets["ns"])
    m2 = fingers(nets["vcas"], nets["rfout"], nets["mid"])
    load = tuple(element for element in elements if element.kind == "res"
                 and {element.nets[0], element.nets[1]} == {nets["vdd"], nets["rfout"]})

    def mims(a, b):
        return tuple(element for element in elements if element.kind == "cap"
                     and "cap_mim" in element.model and set(element.nets) == {nets[a], nets[b]})

    for name, found in (("M1", m1), ("M2", m2), ("RL", load)):
        if not found:
            raise NetlistError(f"{path}: no device is {name}")
    return Amplifier(nets, m1, m2, load, mims("rfin", "na"), mims("nb", "ng"), elements)
