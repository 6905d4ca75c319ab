from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# KIT CELLS
MOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
OTHER_KIT_CELLS = frozenset({
    "cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "ptap1", "ntap1", "npn13", "pnp",
    "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "isolbox", "schottky_nbl1", "bondpad",
    "sg13_hv_svaricap", "cparasitic", "nmoscl_2", "nmoscl_4",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
})
GROUND = frozenset({"0", "gnd"})
PAIRS = ("vgs", "vgd", "vds")


class NetlistError(ValueError):
    """A netlist that cannot be read or flattened, or whose devices cannot be found."""


class RawError(ValueError):
    """An ngspice raw file that is missing, truncated or garbled."""


@dataclass(frozen=True)
class Device:
    name: str  # flat instance path, e.g. xslice.xsampler.xmp1n
    model: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Stress:
    device: Device
    pair: str  # vgs, vgd or vds
    volts: float  # signed, the largest magnitude of that pair over the record
    time: float

    @property
    def magnitude(self) -> float:
        return abs(self.volts)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    elements: tuple[tuple[str, ...], ...]


# NETLIST LINES

def _is_kit_file(path: Path) -> bool:
    kit = os.environ.get("PDK_ROOT")
    text = str(path)
    if kit and text.startswith(str(Path(kit))):
        return True
    return "/libs.tech/" in text


def logical_lines(path: Path, _open: tuple[Path, ...] = ()) -> list[tuple[str, str]]:
    """Lower-case netlist lines with continuations joined, comments and control blocks dropped,
    and includes expanded; each comes with its file and line for messages."""
    path = Path(path)
    if path.resolve() in _open:
        raise NetlistError(f"{path}: included from itself")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise NetlistError(f"{path}: cannot read ({problem})") from None

    joined: list[tuple[str, str]] = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip().lower()
        where = f"{path}:{number}"
        if in_control:
            if line.startswith(".endc"):
                in_control = False
            continue
        if line.startswith(".control"):
            in_control = True
            continue
        if not line or line.startswith("*"):
            continue
        # inline comments
        line = re.split(r"\s\$\s|\s\$$|;", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{where}: continuation with no line before it")
            joined[-1] = (joined[-1][0] + " " + line[1:].strip(), joined[-1][1])
            continue
        joined.append((line, where))
    if in_control:
        raise NetlistError(f"{path}: .control without .endc")

    lines: list[tuple[str, str]] = []
    for line, where in joined:
        keyword = line.split()[0]
        if keyword in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise NetlistError(f"{where}: .include without a file")
            target = Path(name)
            if not target.is_absolute():
                target = path.parent / target
            if _is_kit_file(target):
                continue
            lines.extend(logical_lines(target, _open + (path.resolve(),)))
        elif keyword == ".end":
            break
        else:
            lines.append((line, where))
    return lines


def _tokens(line: str, where: str) -> list[str]:
    # a parameter may be written "k = 6" or "w={k * 2u}", so both are made one token
    line = re.sub(r"\s*=\s*", "=", line)
    tokens: list[str] = []
    depth = 0
    current = ""
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced braces")
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if depth:
        raise NetlistError(f"{where}: unbalanced braces")
    if current:
        tokens.append(current)
    return tokens


# HIERARCHY

def parse_netlist(lines: list[tuple[str, str]]):
    """Subcircuit definitions, top-level elements and global nodes of a netlist."""
    subcircuits: dict[str, Subcircuit] = {}
    top: list[tuple[tuple[str, ...], str]] = []
    global_nodes = set(GROUND)
    current: tuple[str, tuple[str, ...], list] | None = None

    for line, where in lines:
        tokens = _tokens(line, where)
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current[0]}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = tuple(token for token in tokens[2:] if "=" not in token and token != "params:")
            current = (tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            name, ports, elements = current
            # ngspice keeps the first definition of a name and ignores the others
            if name not in subcircuits:
                subcircuits[name] = Subcircuit(name, ports, tuple(elements))
            current = None
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif keyword in (".if", ".elseif", ".else", ".endif"):
            raise NetlistError(f"{where}: conditional netlists are not read")
        elif keyword.startswith("."):
            continue
        else:
            element = (tuple(tokens), where)
            if current is None:
                top.append(element)
            else:
                current[2].append(element)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top, global_nodes


def _instance(tokens: tuple[str, ...], where: str) -> tuple[list[str], str]:
    positional = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {tokens[0]} has no subcircuit name")
    return positional[:-1], positional[-1]


def flatten(subcircuits, top, global_nodes) -> list[Device]:
    """Every MOS device of the netlist with its flat node names, as ngspice names them."""
    devices: list[Device] = []

    def node(name: str, prefix: str, ports: dict[str, str]) -> str:
        if name in ports:
            return ports[name]
        if name in global_nodes:
            return "0" if name in GROUND else name
        return prefix + name

    def walk(elements, prefix: str, ports: dict[str, str], stack: tuple[str, ...]):
        for tokens, where in elements:
            name = tokens[0]
            kind = name[0]
            if kind == "x":
                nodes, model = _instance(tokens, where)
                mapped = [node(each, prefix, ports) for each in nodes]
                if model in MOS_MODELS:
                    if len(mapped) != 4:
                        raise NetlistError(f"{where}: {name} has {len(mapped)} nodes, a MOS has 4")
                    devices.append(Device(prefix + name, model, mapped[0], mapped[1], mapped[2]))
                elif model in subcircuits:
                    child = subcircuits[model]
                    if len(mapped) != len(child.ports):
                        raise NetlistError(
                            f"{where}: {name} has {len(mapped)} nodes, {model} has {len(child.ports)} ports"
                        )
                    if model in stack:
                        raise NetlistError(f"{where}: {model} instantiates itself")
                    walk(child.elements, prefix + name + ".", dict(zip(child.ports, mapped)), stack + (model,))
                elif model not in OTHER_KIT_CELLS:
                    raise NetlistError(f"{where}: {name} calls {model}, which is neither defined nor a kit cell")
            elif kind == "m":
                if len(tokens) < 6:
                    raise NetlistError(f"{where}: {name} needs four nodes and a model")
                mapped = [node(each, prefix, ports) for each in tokens[1:4]]
                devices.append(Device(prefix + name, tokens[5], *mapped))
            elif kind == "n":
                raise NetlistError(f"{where}: {name} is a compiled device outside the kit's cells")

    walk(top, "", {}, ())
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError("two devices have the same flat name")
    return devices


def read_devices(path: Path) -> list[Device]:
    devices = flatten(*parse_netlist(logical_lines(path)))
    if not devices:
        raise NetlistError(f"{path}: no MOS device found")
    return devices


# RAW FILE

def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Vector names (lower case) and the data (points x vectors) of the first plot of an ngspice raw file."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as problem:
        raise RawError(f"{path}: cannot read ({problem})") from None

    binary = content.find(b"\nBinary:\n")
    values = content.find(b"\nValues:\n")
    if binary < 0 and values < 0:
        raise RawError(f"{path}: no Binary: or Values: section")
    start = binary if binary >= 0 and (values < 0 or binary < values) else values
    header = content[:start].decode("ascii", errors="replace").splitlines()
    body = content[start + len(b"\nBinary:\n"):]

    fields: dict[str, str] = {}
    names: list[str] = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: unreadable header line {line!r}")
        if key.strip() == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", "").lower():
        raise RawError(f"{path}: complex data, a transient record is real")
    if count != len(names) or count < 2 or not names or names[0] != "time":
        raise RawError(f"{path}: {len(names)} variables listed for {count}, time first")
    if points < 2:
        raise RawError(f"{path}: {points} points")

    if start == binary:
        needed = count * points * 8
        if len(body) < needed:
            raise RawError(f"{path}: truncated, {len(body)} bytes of {needed}")
        if len(body) > needed and not body[needed:].startswith(b"Title:"):
            raise RawError(f"{path}: {len(body) - needed} bytes after the data")
        data = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count).copy()
    else:
        tokens = body.decode("ascii", errors="replace").split()
        if len(tokens) < points * (count + 1):
            raise RawError(f"{path}: truncated, {len(tokens)} values of {points * (count + 1)}")
        if len(tokens) > points * (count + 1) and tokens[points * (count + 1)] != "Title:":
            raise RawError(f"{path}: values after the last point")
        data = np.empty((points, count))
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                raise RawError(f"{path}: point {point} is numbered {row[0]!r}")
            try:
                data[point] = [float(value) for value in row[1:]]
            except ValueError:
                raise RawError(f"{path}: unreadable value at point {point}") from None

    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RawError(f"{path}: time runs backwards")
    return names, data


# STRESS

def device_stress(devices: list[Device], names: list[str], data: np.ndarray) -> list[Stress]:
    """The largest |Vgs|, |Vgd| or |Vds| of each device over the record, largest first."""
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        columns.setdefault(match.group(1) if match else name, index)

    time = data[:, 0]
    zero = np.zeros_like(time)

    def voltage(device: Device, node: str) -> np.ndarray:
        if node in GROUND:
            return zero
        if node not in columns:
            raise NetlistError(f"{device.name} ({device.model}): node {node} is not in the record")
        return data[:, columns[node]]

    result = []
    for device in devices:
        drain = voltage(device, device.drain)
        gate = voltage(device, device.gate)
        source = voltage(device, device.source)
        worst = None
        for pair, wave in zip(PAIRS, (gate - source, gate - drain, drain - source)):
            index = int(np.argmax(np.abs(wave)))
            if worst is None or abs(wave[index]) > worst.magnitude:
                worst = Stress(device, pair, float(wave[index]), float(time[index]))
        result.append(worst)
    result.sort(key=lambda stress: (-stress.magnitude, stress.device.name))
    return result


def report_lines(stresses: list[Stress], worst: int, limit: float | None) -> list[str]:
    lines = []
    if limit is not None:
        over = sum(1 for stress in stresses if stress.magnitude > limit)
        lines.append(f"{over} of {len(stresses)} MOS devices exceed {limit:g} V")
    for stress in stresses[:worst]:
        lines.append(
            f"  {stress.device.name:<36} {stress.device.model:<13} {stress.pair} {stress.volts:+.3f} V"
            f" at {stress.time * 1e9:.3f} ns"
        )
    return lines
