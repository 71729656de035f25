# SPICE writer
from pathlib import Path

from .errors import ToolError
from .layout import templates


def group_ports(group):
    nets = {}
    for device in group.devices:
        nets.update(dict.fromkeys((device.d, device.g, device.s, device.b)))
    return list(nets)


def instance_line(device, kit="sky130"):
    """One device as the kit's subcircuit call: SKY130 in microns with nf, SG13G2 with units and ng."""
    if device.model.startswith("res_"):
        # A resistor: its two ends and its body
        if kit != "sky130":
            raise ToolError(f"no resistor {device.model} on kit {kit}")
        return f"X{device.name} {device.d} {device.s} {device.b} sky130_fd_pr__{device.model} w={device.w} l={device.l}"
    nodes = f"X{device.name} {device.d} {device.g} {device.s} {device.b}"
    if kit == "sky130":
        return f"{nodes} sky130_fd_pr__{device.model} W={device.w} L={device.l} nf={device.nf}"
    return f"{nodes} {device.model} w={device.w}u l={device.l}u ng={device.nf}"


def spice(cell, source, kit="sky130"):
    ports = {group.name: group_ports(group) for group in cell.groups()}
    return templates.get_template("cell.spice.j2").render(cell=cell, group_ports=ports, source=source,
                                                          instance=lambda device: instance_line(device, kit))


def write(cell, folder, source, kit="sky130"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    path.write_text(spice(cell, source, kit))
    return path
