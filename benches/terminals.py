# Device terminal voltages

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Terminal order of the kit's devices, as its .subckt lines give them
THIN = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
THICK = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"),
         "sg13_hv_svaricap": ("g1", "w", "g2", "bn")}
BIPOLAR = {"npn13g2": ("c", "b", "e", "bn")}

# Kit devices that carry no oxide or junction rating of this check
UNRATED = {"rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2, "cparasitic": 2, "pnpmpa": 3, "isolbox": 3}

# ngspice primitives and the number of nodes each takes (K couples inductors, no nodes)
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "k": 0, "v": 2, "i": 2}

GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    kind: str
    terminals: tuple
    nodes: tuple


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    lines: list


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower-cased as ngspice reads them."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.split(r"\s\$\s", line)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation line opens the netlist: {raw.strip()!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return [line.lower() for line in joined]


def read_subcircuits(texts):
    """Every .subckt of the texts by name, with a repeated definition allowed only when equal."""
    found = {}
    top = []
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f".subckt {words[1]} opens inside .subckt {current.name}")
                if len(words) < 2:
                    raise NetlistError("a .subckt line names no subcircuit")
                ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
                current = Subcircuit(words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                earlier = found.get(current.name)
                if earlier is not None and (earlier.ports, earlier.lines) != (current.ports, current.lines):
                    raise NetlistError(f"subcircuit {current.name} is defined twice, differently")
                found[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(line)
            else:
                top.append(line)
        if current is not None:
            raise NetlistError(f".subckt {current.name} has no .ends")
    return found, top


def split_instance(line):
    """(name, nodes, model) of an x line; parameters after the model are dropped."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split()]
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"cannot read the instance {line!r}")
    return positional[0], tuple(positional[1:-1]), positional[-1]


def classify(model):
    for kind, table in (("thin", THIN), ("thick", THICK), ("npn", BIPOLAR)):
        if model in table:
            return kind, table[model]
    return None, None


def expand(subcircuits, lines, prefix="", mapping=None, devices=None, depth=0):
    """Rated kit devices under lines, with hierarchical names and top-level node names.

    A line that is neither a rated device, an unrated kit device, a primitive nor a known
    subcircuit raises NetlistError, so nothing below the design is left out unseen.
    """
    mapping = {} if mapping is None else mapping
    devices = [] if devices is None else devices
    if depth > 20:
        raise NetlistError(f"the hierarchy under {prefix} is deeper than 20 levels")

    def node(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, prefix + name)

    for line in lines:
        if line.startswith("."):
            if line.split()[0] in (".param", ".model", ".ic", ".nodeset", ".global"):
                continue
            raise NetlistError(f"cannot read {line.split()[0]} inside {prefix.rstrip('.') or 'the top level'}")
        letter = line[0]
        if letter == "x":
            name, nodes, model = split_instance(line)
            kind, terminals = classify(model)
            path = prefix + name
            if kind is not None:
                if len(nodes) != len(terminals):
                    raise NetlistError(f"{path} ({model}) has {len(nodes)} nodes, {len(terminals)} expected")
                devices.append(Device(path, model, kind, terminals, tuple(node(item) for item in nodes)))
            elif model in UNRATED:
                if len(nodes) != UNRATED[model]:
                    raise NetlistError(f"{path} ({model}) has {len(nodes)} nodes, {UNRATED[model]} expected")
            elif model in subcircuits:
                child = subcircuits[model]
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{path} has {len(nodes)} nodes, {model} has {len(child.ports)} ports")
                inner = {port: node(item) for port, item in zip(child.ports, nodes)}
                expand(subcircuits, child.lines, path + ".", inner, devices, depth + 1)
            elif model.startswith(("sg13_", "npn", "pnp")):
                raise NetlistError(f"{path} uses the kit device {model}, which this check does not know")
            else:
                raise NetlistError(f"{path} uses {model}, which is neither a subcircuit nor a kit device")
        elif letter in PRIMITIVE_NODES:
            words = line.split()
            if len(words) < PRIMITIVE_NODES[letter] + 1 + (2 if letter == "k" else 0):
                raise NetlistError(f"cannot read {line!r} in {prefix.rstrip('.') or 'the top level'}")
        else:
            raise NetlistError(f"cannot read the element {line.split()[0]} in {prefix.rstrip('.') or 'the top level'}")
    return devices


def design_devices(texts, top_instances):
    """Rated devices under the named top-level instances of the texts (the design, not the bench)."""
    subcircuits, top = read_subcircuits(texts)
    chosen = []
    for line in top:
        if line[0] == "x" and split_instance(line)[0] in top_instances:
            chosen.append(line)
    names = {split_instance(line)[0] for line in chosen}
    missing = sorted(set(top_instances) - names)
    if missing:
        raise NetlistError(f"the deck has no instance {', '.join(missing)}")
    for line in chosen:
        model = split_instance(line)[2]
        if model not in subcircuits:
            raise NetlistError(f"{split_instance(line)[0]} uses {model}, which no netlist defines")
    devices = expand(subcircuits, chosen)
    if not devices:
        raise NetlistError("the design holds no rated device")
    return devices


def design_instances(texts):
    """Top-level instances of the project's own cells; kit devices and cells there belong to the bench."""
    subcircuits, top = read_subcircuits(texts)
    names = [split_instance(line)[0] for line in top
             if line[0] == "x" and split_instance(line)[2] in subcircuits
             and not split_instance(line)[2].startswith("sg13g2_")]
    if not names:
        raise NetlistError("the deck instantiates none of the project's cells")
    return names


def node_set(devices):
    return sorted({item for device in devices for item in device.nodes if item != "0"})


def save_lines(nodes, per_line=8):
    """.save cards for the node voltages, a few to a line."""
    lines = []
    for start in range(0, len(nodes), per_line):
        lines.append(".save " + " ".join(f"v({item})" for item in nodes[start:start + per_line]))
    return "\n".join(lines)


# ngspice raw files

def read_raw(path):
    """Vectors of a binary or ascii ngspice raw file of one real plot, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise NetlistError(f"{path}: the header never reaches its data")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            if count < 1:
                raise NetlistError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise NetlistError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if "complex" in header.get("flags", ""):
        raise NetlistError(f"{path}: a complex plot, not a transient or operating point")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise NetlistError(f"{path}: no point count") from None
    width = len(names)
    if mode == "binary":
        needed = points * width * 8
        if len(blob) - position < needed:
            raise NetlistError(f"{path}: {len(blob) - position} data bytes, {needed} expected")
        table = np.frombuffer(blob, dtype="<f8", count=points * width, offset=position).reshape(points, width)
    else:
        numbers = blob[position:].decode("latin-1").split()
        try:
            values = [float(word) for index, word in enumerate(numbers) if index % (width + 1) != 0]
        except ValueError:
            raise NetlistError(f"{path}: a value that is not a number") from None
        if len(values) != points * width:
            raise NetlistError(f"{path}: {len(values)} values, {points * width} expected")
        table = np.array(values).reshape(points, width)
    if not np.all(np.isfinite(table)):
        raise NetlistError(f"{path}: holds NaN or infinite values")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def node_voltages(vectors, nodes):
    """Each node's waveform from raw vectors named v(node) or node, failing on a missing one."""
    found = {}
    missing = []
    for item in nodes:
        for key in (f"v({item})", item):
            if key in vectors:
                found[item] = np.asarray(vectors[key], dtype=float)
                break
        else:
            missing.append(item)
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise NetlistError(f"the run saved no voltage for {shown}")
    return found


# Worst voltages

@dataclass
class Worst:
    volts: float
    device: str
    pair: str
    time: float
    state: str


def pair_stress(device, voltages, time, state):
    """Largest |v(a) - v(b)| over every terminal pair of a device, with its pair and time."""
    best = None
    waves = [voltages[item] if item != "0" else None for item in device.nodes]
    length = len(time)
    for first in range(len(waves)):
        for second in range(first + 1, len(waves)):
            a = waves[first] if waves[first] is not None else np.zeros(length)
            b = waves[second] if waves[second] is not None else np.zeros(length)
            if a.shape != (length,) or b.shape != (length,):
                raise NetlistError(f"{device.path}: a waveform does not match the time axis")
            difference = np.abs(a - b)
            index = int(np.argmax(difference))
            if best is None or difference[index] > best.volts:
                pair = f"{device.terminals[first]}-{device.terminals[second]}"
                best = Worst(float(difference[index]), device.path, pair, float(time[index]), state)
    return best


def collector_base(device, voltages, time, state):
    """Largest v(c) - v(b) of an npn over the run."""
    collector, base = (voltages[item] if item != "0" else np.zeros(len(time)) for item in device.nodes[:2])
    difference = collector - base
    index = int(np.argmax(difference))
    return Worst(float(difference[index]), device.path, "c-b", float(time[index]), state)


def device_worsts(devices, voltages, time, state):
    """Each device's own worst over the run, in the order of devices."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 1:
        raise NetlistError("the run holds no time points")
    return [(collector_base if device.kind == "npn" else pair_stress)(device, voltages, time, state)
            for device in devices]


def worst_by_kind(devices, voltages, time, state):
    """Worst of each kind (thin, thick, npn) present in devices."""
    worst = {}
    for device, found in zip(devices, device_worsts(devices, voltages, time, state)):
        if device.kind not in worst or found.volts > worst[device.kind].volts:
            worst[device.kind] = found
    return worst


def merge(results):
    """Worst of each kind over several states' results."""
    merged = {}
    for result in results:
        for kind, found in result.items():
            if kind not in merged or found.volts > merged[kind].volts:
                merged[kind] = found
    return merged


def read_deck_texts(deck_text, paths):
    """The deck's own text with the netlists it includes."""
    texts = [deck_text]
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        texts.append(path.read_text())
    return texts

