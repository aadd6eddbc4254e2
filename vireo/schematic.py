import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("1", "2"),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict

    def terminal(self, role):
        return self.nets[KIT_DEVICES[self.model].index(role)]


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update(device.nets)
        return found


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read the number '{text}'")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SchematicError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text, source="schematic"):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{source}: .subckt {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise SchematicError(f"{source}: .subckt without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{source}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise SchematicError(f"{source}: .ends {words[1]} closes {current.name}")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise SchematicError(f"{source}: device line outside a subcircuit: {line}")
        else:
            device = parse_device(words, f"{source}, {current.name}")
            if device.name in current.devices:
                raise SchematicError(f"{source}, {current.name}: device {device.name} appears twice")
            current.devices[device.name] = device
    if current is not None:
        raise SchematicError(f"{source}: {current.name} has no .ends")
    return subcircuits


def parse_device(words, where):
    name = words[0]
    if name[0].lower() != "x":
        raise SchematicError(f"{where}: {name} is not a kit device instance (X...)")
    positional = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = number(value, f"{where}, {name}, {key}")
    if not positional:
        raise SchematicError(f"{where}: {name} has no model")
    model = positional[-1]
    if model not in KIT_DEVICES:
        raise SchematicError(f"{where}: {name} uses '{model}', which is not a device of ihp-sg13g2")
    nets = tuple(positional[:-1])
    if len(nets) != len(KIT_DEVICES[model]):
        raise SchematicError(f"{where}: {name} has {len(nets)} nets, {model} takes {len(KIT_DEVICES[model])}")
    if model.startswith("sg13_"):
        for key in ("w", "l"):
            if key not in params:
                raise SchematicError(f"{where}: {name} has no {key}")
            if params[key] <= 0:
                raise SchematicError(f"{where}: {name} has {key} = {params[key]}")
        params.setdefault("ng", 1)
        params.setdefault("m", 1)
    return Device(name, model, nets, params)


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{cell or path.stem}: no schematic at {path}")
    subcircuits = parse(path.read_text(), source=path.name)
    cell = cell or path.stem
    if cell not in subcircuits:
        raise SchematicError(f"{cell}: {path.name} has no .subckt {cell}")
    return subcircuits[cell]
