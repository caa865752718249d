# ============================================================================
# spice.py: reader for the hand-written cell schematics
# ============================================================================

import dataclasses
import re
from pathlib import Path

from gals12t.pcells import DEVICES, LayoutError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
RAILS = {"nfet": "VGND", "pfet": "VPWR"}
MODELS = {model: kind for kind, model in DEVICES.items()}


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    width: int               # nm
    length: int              # nm

    def nets(self):
        return {self.drain, self.source}


@dataclasses.dataclass
class Schematic:
    name: str
    ports: list
    devices: dict

    def device(self, name):
        if name not in self.devices:
            raise LayoutError(f"{self.name}: the schematic has no device {name}")
        return self.devices[name]


def size(word, path, line):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", word)
    if not match:
        raise LayoutError(f"{path}:{line}: unreadable size {word!r}")
    value = float(match.group(1))
    microns = value * 1e-6 if match.group(2) else value
    return round(microns * 1000)


def read(path):
    """The one subcircuit of a schematic file, with its MOSFETs."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: schematic not found")
    lines, name, ports, devices = [], None, None, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise LayoutError(f"{path}:{number}: a second subcircuit in one schematic")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x") and name is not None:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            if len(plain) != 6 or plain[5] not in MODELS:
                raise LayoutError(f"{path}:{number}: expected 'Xname d g s b model w= l=', got {text!r}")
            if "w" not in params or "l" not in params:
                raise LayoutError(f"{path}:{number}: device {plain[0]} lacks w or l")
            device = Device(plain[0], plain[1], plain[2], plain[3], plain[4], MODELS[plain[5]],
                            size(params["w"], path, number), size(params["l"], path, number))
            if device.name in devices:
                raise LayoutError(f"{path}:{number}: device {device.name} appears twice")
            devices[device.name] = device
        elif head.startswith((".", "x")):
            raise LayoutError(f"{path}:{number}: unexpected line {text!r}")
        else:
            raise LayoutError(f"{path}:{number}: only kit MOSFETs (X lines) are allowed, got {text!r}")
    if name is None:
        raise LayoutError(f"{path}: no .subckt line")
    if ports[-4:] != list(SUPPLIES):
        raise LayoutError(f"{path}: ports must end with {' '.join(SUPPLIES)}")
    # SPICE folds case, so CLR and clr would be one node in every simulator
    seen = {}
    for net in sorted({net for device in devices.values()
                       for net in (device.drain, device.gate, device.source)} | set(ports)):
        if net.lower() in seen:
            raise LayoutError(f"{path}: nets {seen[net.lower()]} and {net} differ only in case")
        seen[net.lower()] = net
    for device in devices.values():
        body = "VNB" if device.kind == "nfet" else "VPB"
        if device.body != body:
            raise LayoutError(f"{path}: {device.name} body on {device.body}, expected {body}")
    return Schematic(name, ports, devices)


# ----------------------------------------------------------------------------
# Static CMOS stages
# ----------------------------------------------------------------------------

def stage_outputs(schematic):
    """Channel nets other than the rails that drive a gate or a port."""
    devices = schematic.devices.values()
    gates = {device.gate for device in devices}
    channel = {net for device in devices for net in device.nets()}
    return {net for net in channel - set(RAILS.values()) if net in gates or net in schematic.ports}


def channel_group(schematic, output, outputs=None):
    """Devices joined to the output through series nets.  A channel that
    reaches another stage's output is a pass gate, which no reader of the
    project models."""
    outputs = stage_outputs(schematic) if outputs is None else outputs
    group, nets, queue = [], {output}, [output]
    while queue:
        net = queue.pop()
        for device in schematic.devices.values():
            if net not in device.nets() or device in group:
                continue
            group.append(device)
            for other in device.nets() - {net}:
                if other in RAILS.values() or other in nets:
                    continue
                if other in outputs:
                    raise LayoutError(f"{schematic.name}: stage {output} reaches {other} through "
                                      f"{device.name}, a pass gate, which is not a static CMOS stage")
                nets.add(other)
                queue.append(other)
    return group
