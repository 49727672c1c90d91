"""Measurements of the off bench: the netlist's MOS terminals, a binary rawfile, gate stress and states."""
import array
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from window import BenchError  # noqa: E402


class OffError(BenchError):
    pass


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE_MODELS = ("cap_cmim", "rppd", "cparasitic")


# netlist

def logical_lines(text):
    """Lines with continuations joined, comments and inline '$' comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise OffError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in the text."""
    circuits = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise OffError(f"subcircuit {current[0]} has no .ends")
            if len(fields) < 2:
                raise OffError("a .subckt line without a name")
            ports = [f for f in fields[2:] if "=" not in f]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise OffError(".ends without .subckt")
            circuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and fields[0][0] == "x":
            current[2].append(fields)
    if current is not None:
        raise OffError(f"subcircuit {current[0]} has no .ends")
    return circuits


def instance_parts(fields):
    """Nodes and model of an instance line: the model is the last field that is not name=value."""
    plain = [f for f in fields[1:] if "=" not in f]
    if len(plain) < 2:
        raise OffError(f"instance {fields[0]} has no nodes")
    return plain[:-1], plain[-1]


def flatten_mos(circuits, top, nets, prefix):
    """Every MOS under subcircuit top, instantiated at prefix with its ports on nets.

    Returns [(device path, drain, gate, source)] with ngspice's node names: a net inside an
    instance is prefix.net, a port is its parent's net and 0 stays ground."""
    if top not in circuits:
        raise OffError(f"no subcircuit {top}")
    ports, body = circuits[top]
    if len(nets) != len(ports):
        raise OffError(f"{prefix}: {len(nets)} nets for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nets))

    def node(name):
        if name == "0":
            return "0"
        return mapping.get(name, f"{prefix}.{name}")

    devices = []
    for fields in body:
        nodes, model = instance_parts(fields)
        path = f"{prefix}.{fields[0]}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise OffError(f"{path}: a MOS needs four nodes, not {len(nodes)}")
            drain, gate, source, _ = (node(n) for n in nodes)
            devices.append((path, drain, gate, source))
        elif model in PASSIVE_MODELS:
            continue
        else:
            devices += flatten_mos(circuits, model, [node(n) for n in nodes], path)
    return devices


# rawfile

def read_raw(data):
    """Variables and columns of an ngspice binary rawfile of one real transient.

    Returns (names, {name: array of values}); names are lower case, the first is time."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise OffError("rawfile: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                variables.append(vector_name(parts[1].lower()))
                continue
            listing = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            listing = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise OffError("rawfile: no variable or point count")
    if "complex" in fields.get("flags", ""):
        raise OffError("rawfile: complex data, not a transient")
    if len(variables) != count or count < 2:
        raise OffError(f"rawfile: {len(variables)} variables listed, {count} announced")
    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise OffError(f"rawfile: {len(body)} bytes of data for {points} points of {count} variables")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    columns = {name: values[k::count] for k, name in enumerate(variables)}
    time = columns[variables[0]]
    if any(b < a for a, b in zip(time, time[1:])):
        raise OffError("rawfile: time does not increase")
    if any(math.isnan(v) or math.isinf(v) for v in values):
        raise OffError("rawfile: nan or inf in the data")
    return variables, columns


def vector_name(name):
    """ngspice's names in a rawfile as in its own listings: v(node), i(source), time."""
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name == "time" or "(" in name:
        return name
    return f"v({name})"


def voltage(columns, node):
    if node == "0":
        return None
    key = f"v({node})"
    if key not in columns:
        raise OffError(f"rawfile: no {key}")
    return columns[key]


def largest_difference(a, b):
    """Largest |a - b| over time and the index where it falls; None stands for ground."""
    if a is None and b is None:
        return 0.0, 0
    if a is None:
        a, b = b, a
    differences = [abs(x) for x in a] if b is None else [abs(x - y) for x, y in zip(a, b)]
    index = max(range(len(differences)), key=differences.__getitem__)
    return differences[index], index


def gate_stress(devices, columns):
    """Largest |vgs| and |vgd| of every device over the record: (value, device, sample index)."""
    worst = {"vgs": (0.0, "", 0), "vgd": (0.0, "", 0)}
    cache = {}
    for path, drain, gate, source in devices:
        for kind, other in (("vgs", source), ("vgd", drain)):
            pair = (gate, other) if gate <= other else (other, gate)
            if pair not in cache:
                cache[pair] = largest_difference(voltage(columns, pair[0]), voltage(columns, pair[1]))
            if cache[pair][0] > worst[kind][0]:
                worst[kind] = (cache[pair][0], path, cache[pair][1])
    return worst


# windows

def crossing_time(time, values, level, after):
    """First time after 'after' at which values cross level, in either direction, interpolated."""
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if a * b > 0 or a == b:
            continue
        at = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
        if at > after:
            return at
    raise OffError(f"no crossing of {level:.3f} V after {after * 1e6:g} us")


def logic_level(level, rail, name):
    """1 or 0 for a level within 10% of its rail or of ground; anything between fails."""
    if rail <= 0:
        raise OffError(f"{name}: no rail")
    if level >= 0.9 * rail:
        return 1
    if level <= 0.1 * rail:
        return 0
    raise OffError(f"{name} sits at {level:.3f} V, between the levels of a {rail:.3f} V rail")


def code_value(bits):
    """Integer of the bits, most significant first."""
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise OffError(f"bit {bit} is not 0 or 1")
        value = 2 * value + bit
    return value


def balanced(states, output, state_limit, output_limit):
    """True when every integrator state and the output lie within their idle limits."""
    return all(abs(v) <= state_limit for v in states) and abs(output) <= output_limit
