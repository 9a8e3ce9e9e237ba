"""SPICE reading through klayout.db: the kit's X calls become devices."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tilemint import tech

KIT_PREFIX = "SKY130_FD_PR__"


@dataclass
class Device:
    name: str
    model: str  # the kit's short name, such as nfet_01v8_lvt
    width: float  # um, all fingers together
    length: float  # um
    fingers: int
    nets: dict  # terminal (D, G, S, B) to net name

    @property
    def polarity(self):
        return "p" if self.model.startswith("pfet") else "n"


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list


class KitDelegate(db.NetlistSpiceReaderDelegate):
    """Turns X... sky130_fd_pr__* calls into four-terminal MOS devices."""

    def wants_subcircuit(self, name):
        return name.upper().startswith(KIT_PREFIX)

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "X" or not model.upper().startswith(KIT_PREFIX):
            return super().element(circuit, element, name, model, value, nets, parameters)
        short = model.upper()[len(KIT_PREFIX):].lower()
        try:
            tech.mos_kind(short)
        except ValueError as refusal:
            self.error(f"{name} calls {model}, and {refusal}")
        if len(nets) != 4:
            self.error(f"{name} has {len(nets)} nodes; a MOS device has 4")
        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(short)
        if kind is None:
            kind = db.DeviceClassMOS4Transistor()
            kind.name = short
            kind.add_parameter(db.DeviceParameterDefinition("NF", "fingers", 1.0))
            netlist.add(kind)
        device = circuit.create_device(kind, element + name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        for key in ("W", "L"):
            if key not in parameters:
                self.error(f"{name} has no {key}")
            device.set_parameter(key, parameters[key] * (1e6 if parameters[key] < 1e-3 else 1))
        device.set_parameter("NF", parameters.get("NF", 1.0))
        return True


def read(path):
    """The one subcircuit of a primitive's SPICE file, with its kit devices."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"schematic {path} is missing")
    netlist = db.Netlist()
    netlist.read(str(path), db.NetlistSpiceReader(KitDelegate()))
    circuits = [c for c in netlist.each_circuit() if c.name.lower() == path.stem.lower()]
    if len(circuits) != 1:
        raise ValueError(f"{path} must define the subcircuit {path.stem}")
    circuit = circuits[0]
    calls = list(circuit.each_subcircuit())
    if calls:
        raise ValueError(f"{path}: X{calls[0].name} calls {calls[0].circuit_ref().name}, which is no kit MOS device")
    devices = []
    for device in circuit.each_device():
        if not isinstance(device.device_class(), db.DeviceClassMOS4Transistor):
            kind = device.device_class().name
            raise ValueError(f"{path}: device {device.expanded_name()} of class {kind} is no kit MOS device")
        nets = {t: device.net_for_terminal(t).name.lower() for t in ("D", "G", "S", "B")}
        fingers = device.parameter("NF")
        if fingers != int(fingers) or fingers < 1:
            raise ValueError(f"{path}: {device.expanded_name()} has nf={fingers}")
        devices.append(Device(device.expanded_name().lower(), device.device_class().name,
                              device.parameter("W"), device.parameter("L"), int(fingers), nets))
    if not devices:
        raise ValueError(f"{path}: {path.stem} holds no kit MOS device")
    ports = [pin.name().lower() for pin in circuit.each_pin()]
    return Circuit(path.stem, ports, devices)
