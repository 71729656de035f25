# SPICE writer
from pathlib import Path

from .templating import templates


def group_ports(group):
    nets = {}
    for device in group.devices:
        nets.update(dict.fromkeys((device.d, device.g, device.s, device.b)))
    return list(nets)


def spice(cell, source, kit):
    """The cell's subcircuit, each device in the kit's instance form."""
    ports = {group.name: group_ports(group) for group in cell.groups()}
    return templates.get_template("cell.spice.j2").render(cell=cell, group_ports=ports, source=source,
                                                          instance=kit.instance_line)


def write(cell, folder, source, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    path.write_text(spice(cell, source, kit))
    return path
