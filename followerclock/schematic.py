import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
DIRECTIONS = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
SUBSTRATE = "VEE"


class SchematicError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: tuple
    pininfo: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise SchematicError(f"{text!r} is no number")
    value, suffix = found.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise SchematicError("a continuation line opens the deck")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read(path, name):
    path = Path(path)
    if not path.exists():
        raise SchematicError(f"no schematic {path}")
    found = None
    inside = False
    for line in _lines(path.read_text()):
        if not line:
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"{path}: .subckt without a name")
            inside = words[1] == name
            if inside:
                found = Subckt(name, tuple(words[2:]))
            continue
        if not inside:
            continue
        if head == ".ends":
            inside = False
        elif head == "*.pininfo":
            for entry in words[1:]:
                port, _, direction = entry.partition(":")
                if not port or direction not in ("I", "O", "B"):
                    raise SchematicError(f"{path}: PININFO entry {entry!r} is not PORT:I, PORT:O or PORT:B")
                found.pininfo[port] = direction
        elif head.startswith("*"):
            continue
        elif head.startswith("x"):
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
                else:
                    positional.append(word)
            if len(positional) < 2:
                raise SchematicError(f"{path}: instance line {line!r} has no nets or no model")
            found.instances.append(Instance(words[0], tuple(positional[:-1]), positional[-1], params))
        else:
            raise SchematicError(f"{path}: line {line!r} is neither an instance, a comment nor .ends")
    if found is None:
        raise SchematicError(f"{path}: no .subckt {name}")
    if inside:
        raise SchematicError(f"{path}: .subckt {name} has no .ends")
    return found


def size(instance):
    try:
        if instance.model == "npn13G2":
            nx = number(instance.params.get("nx", "1"))
            return int(nx) if nx == int(nx) else nx
        return (round(number(instance.params["w"]) * 1e6, 6), round(number(instance.params["l"]) * 1e6, 6))
    except KeyError as missing:
        raise SchematicError(f"{instance.name} has no {missing.args[0]}") from None


def differences(devices, ports, subckt):
    """What the device table and the port list disagree with the schematic on, one line each."""
    found = []
    if set(subckt.ports) != set(ports):
        found.append(f"ports {' '.join(subckt.ports)} in the schematic, {' '.join(ports)} in the cell")
    wanted = {port: DIRECTIONS[direction] for port, (direction, *_) in ports.items()}
    if subckt.pininfo != wanted:
        found.append(f"PININFO {subckt.pininfo} in the schematic, {wanted} in the cell")

    drawn = {f"X{device.name}": device for device in devices}
    written = {instance.name: instance for instance in subckt.instances}
    for name in sorted(set(drawn) - set(written)):
        found.append(f"{name} is in the device table and not in the schematic")
    for name in sorted(set(written) - set(drawn)):
        found.append(f"{name} is in the schematic and not in the device table")

    for name in sorted(set(drawn) & set(written)):
        device, instance = drawn[name], written[name]
        if device.kind != instance.model:
            found.append(f"{name} is a {device.kind} in the table and a {instance.model} in the schematic")
            continue
        written_size = size(instance)
        if written_size != device.size:
            found.append(f"{name} has size {device.size} in the table and {written_size} in the schematic")
        nets, substrate = instance.nets[:-1], instance.nets[-1]
        if len(instance.nets) != len(device.nets) + 1:
            found.append(f"{name} has {len(instance.nets)} nets in the schematic")
            continue
        if substrate != SUBSTRATE:
            found.append(f"{name} has its substrate on {substrate}, not {SUBSTRATE}")
        same = sorted(nets) == sorted(device.nets) if device.kind != "npn13G2" else tuple(nets) == device.nets
        if not same:
            found.append(f"{name} joins {' '.join(device.nets)} in the table and {' '.join(nets)} in the schematic")
    return found
