# Magic layout writer for SKY130
import dataclasses
import subprocess
from pathlib import Path

from . import cells as cellmod
from .errors import ToolError
from .templating import templates

GRID = 0.005
VIA1 = 0.26
VIA2 = 0.28
PAD1 = 0.38
PAD2 = 0.40
TRACK_WIDTH = 0.40
TRACK_PITCH = 1.00
SLOT_PITCH = 1.00
DEVICE_GAP = 1.50
RING_MARGIN = 1.20
RING_CLEAR = 1.00

# Metal1 of the generated devices, read back from their GDS
M1 = (68, 20)

def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclasses.dataclass
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx, dy):
        return Rect(snap(self.x1 + dx), snap(self.y1 + dy), snap(self.x2 + dx), snap(self.y2 + dy))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2


def centred(x, y, width, height):
    return Rect(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))


@dataclasses.dataclass
class Footprint:
    """Where a generated device has its terminals, in its own coordinates."""
    bbox: Rect
    strips: list
    gates: list
    guard_bottom: Rect


def cell_name(device, kit):
    return f"{device.name.lower()}_{kit.device(device.role, device.choice)}"


def generator_parameters(device):
    return (f"w {device.finger_width} l {device.l} nf {device.nf} guard 1 full_metal 1 "
            f"topc 1 botc 1 viagt 0 viagb 100 viagl 0 viagr 0")


def footprint(gds):
    """Read the strips, gate contacts and guard-ring metal of one generated device."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ToolError(f"cannot read {gds}: {error}") from None
    top = layout.top_cell()
    box = top.bbox()
    if box.empty():
        raise ToolError(f"{gds} holds no shapes")
    dbu = layout.dbu
    index = layout.find_layer(*M1)
    if index is None:
        raise ToolError(f"{gds} has no metal1")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    rects = [Rect(*(round(v * dbu, 3) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)))
             for p in region.each()]
    strips = sorted((r for r in rects if (r.y2 - r.y1) > 2 * (r.x2 - r.x1)), key=lambda r: r.x1)
    rest = [r for r in rects if r not in strips]
    if not strips or not rest:
        raise ToolError(f"{gds}: no source, drain or gate metal found")
    guard_bottom = min(rest, key=lambda r: (r.y1, -(r.x2 - r.x1)))
    gates = sorted((r for r in rest if r.y1 >= max(s.y2 for s in strips)), key=lambda r: r.x1)
    if not gates:
        raise ToolError(f"{gds}: no gate contact found above the strips")
    bbox = Rect(*(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return Footprint(bbox, strips, gates, guard_bottom)


class Plan:
    """Placement and wiring of one cell, as rectangles in the cell's coordinates."""

    def __init__(self, cell, footprints, names):
        self.cell = cell
        self.footprints = footprints
        self.names = names           # device name -> generated cell name
        self.instances = []          # (cell name, instance name, x, y, group)
        self.rings = []              # (group, ring net, Rect)
        self.paint = []              # (layer, Rect)
        self.stubs = {}              # net -> list of (x, y_low)
        self.labels = []             # (net, Rect)
        self._place()
        self._route()

    def _device_span(self, device):
        fp = self.footprints[self.names[device.name]]
        slots = len(dict.fromkeys(device.terminals().values()))
        return fp, fp.bbox.x2 - fp.bbox.x1 + DEVICE_GAP + slots * SLOT_PITCH

    def _place(self):
        x = 0.0
        self.placed = []
        for item in self.cell.items:
            if isinstance(item, cellmod.Group):
                start = x
                x += RING_MARGIN + RING_CLEAR
                for device in item.devices:
                    fp, span = self._device_span(device)
                    self._put(device, fp, x, item.name)
                    x += span
                x = snap(x - DEVICE_GAP + RING_CLEAR)
                top = max(fp.bbox.y2 - fp.bbox.y1 for fp in (self.footprints[self.names[d.name]] for d in item.devices))
                self.rings.append((item.name, item.ring, Rect(snap(start + RING_MARGIN), -RING_CLEAR, x, snap(top + RING_CLEAR))))
                x = snap(x + RING_MARGIN + DEVICE_GAP)
            else:
                fp, span = self._device_span(item)
                self._put(item, fp, x, "")
                x = snap(x + span)
        self.width = x
        self.height = max(r.y2 for _, _, r in self.rings) if self.rings else 0.0
        for device, fp, dx, dy, _ in self.placed:
            self.height = max(self.height, fp.bbox.y2 + dy)

    def _put(self, device, fp, x, group):
        # Align the bottom of each device with y = 0 and its left edge with x.
        dx, dy = snap(x - fp.bbox.x1), snap(-fp.bbox.y1)
        self.instances.append((self.names[device.name], device.name.lower(), dx, dy, group))
        self.placed.append((device, fp, dx, dy, group))

    def _route(self):
        for device, fp, dx, dy, _ in self.placed:
            self._wire_device(device, fp, dx, dy)
        self._tracks()

    def _wire_device(self, device, fp, dx, dy):
        strips = [s.moved(dx, dy) for s in fp.strips]
        gates = [g.moved(dx, dy) for g in fp.gates]
        guard = fp.guard_bottom.moved(dx, dy)
        right = fp.bbox.x2 + dx
        nets = list(dict.fromkeys(device.terminals().values()))
        slot = {net: snap(right + DEVICE_GAP / 2 + SLOT_PITCH * (index + 0.5)) for index, net in enumerate(nets)}

        # join gate contacts with one strap
        strap = Rect(gates[0].x1, gates[0].y1, gates[-1].x2, gates[-1].y2)
        self.paint.append(("metal1", strap))

        # Keep every pad clear of the strips and of the other bars.
        low = min(r.y1 for r in strips)
        high = max(r.y2 for r in strips)
        bars = [
            (device.s, "strip", [(r.cx, snap(low + 0.3)) for r in strips[0::2]]),
            (device.d, "strip", [(r.cx, snap(high - 0.3)) for r in strips[1::2]]),
            (device.g, "strap", [(strap.cx, strap.cy)]),
            (device.b, "strap", [(snap(guard.x1 + 0.6), guard.cy)]),
        ]
        for net, along, vias in bars:
            y = vias[0][1]
            x1 = min(x for x, _ in vias) - PAD1 / 2
            x2 = slot[net] + PAD2 / 2 + 0.05
            self.paint.append(("metal2", Rect(snap(x1), snap(y - PAD2 / 2), snap(x2), snap(y + PAD2 / 2))))
            for x, _ in vias:
                self._via("via1", x, y, along)
            self._via("via2", slot[net], y)
            self.stubs.setdefault(net, []).append((slot[net], y))

    def _via(self, kind, x, y, along=""):
        # A via1 pad grows along the metal1 it lands on, to stay clear of its neighbours.
        if kind == "via1":
            shape = {"strip": (VIA1, 0.50), "strap": (0.50, VIA1)}.get(along, (PAD1, PAD1))
            self.paint.append(("metal1", centred(x, y, *shape)))
            self.paint.append(("metal2", centred(x, y, PAD1, PAD1)))
        else:
            for layer in ("metal2", "metal3"):
                self.paint.append((layer, centred(x, y, PAD2, PAD2)))
        self.paint.append((kind, centred(x, y, VIA1 if kind == "via1" else VIA2, VIA1 if kind == "via1" else VIA2)))

    def _ring_tap(self, net, ring):
        # Tap the ring's top side from li up to a metal3 stub.
        x, y = snap(ring.x1 + 0.6), ring.y2
        self.paint.append(("metal1", Rect(snap(x - 0.06), snap(y - 0.145), snap(x + 1.06), snap(y + 0.145))))
        self.paint.append(("viali", centred(x + 0.5, y, 1.0, 0.17)))
        self._via("via1", x + 0.5, y)
        self.paint.append(("metal2", Rect(snap(x + 0.5), snap(y - PAD2 / 2), snap(x + 1.5), snap(y + PAD2 / 2))))
        self._via("via2", x + 1.5, y)
        self.stubs.setdefault(net, []).append((snap(x + 1.5), y))

    def _tracks(self):
        for group, net, ring in self.rings:
            self._ring_tap(net, ring)
        self.cell_ring = None
        if self.cell.ring:
            self.cell_ring = Rect(-RING_MARGIN, snap(-RING_MARGIN), snap(self.width + RING_MARGIN - DEVICE_GAP), snap(self.height + RING_MARGIN))
            self._ring_tap(self.cell.ring, self.cell_ring)
            self.height = self.cell_ring.y2
        base = snap(self.height + 1.5)
        order = [net for net in self.cell.nets() if net in self.stubs]
        self.track_y = {}
        for index, net in enumerate(order):
            y = snap(base + index * TRACK_PITCH)
            self.track_y[net] = y
            xs = [x for x, _ in self.stubs[net]]
            left, right = min(xs) - PAD2 / 2, max(xs) + PAD2 / 2
            if net in self.cell.ports:
                left = min(left, 0.0)
            track = Rect(snap(left), snap(y - TRACK_WIDTH / 2), snap(right), snap(y + TRACK_WIDTH / 2))
            self.paint.append(("metal2", track))
            if net in self.cell.ports:
                self.labels.append((net, Rect(track.x1, track.y1, snap(track.x1 + 0.6), track.y2)))
            for x, y_low in self.stubs[net]:
                self.paint.append(("metal3", Rect(snap(x - PAD2 / 2), snap(y_low - PAD2 / 2), snap(x + PAD2 / 2), snap(y + PAD2 / 2))))
                self._via("via2", x, y)
        missing = [port for port in self.cell.ports if port not in self.track_y]
        if missing:
            raise ToolError(f"{self.cell.name}: ports {', '.join(missing)} reach no device")
        self.top = snap(base + len(order) * TRACK_PITCH)


def tcl_for_devices(cell, folder, kit):
    devices = {cell_name(d, kit): d for d in cell.devices()}
    return templates.get_template("devices.tcl.j2").render(
        devices=[(name, kit.part_of(d).model, generator_parameters(d)) for name, d in devices.items()], folder=folder)


def tcl_for_cell(plan, folder):
    return templates.get_template("cell.tcl.j2").render(plan=plan, cell=plan.cell, folder=folder)


def run_magic(script, folder, log, kit):
    rc = kit.magicrc()
    if not rc.exists():
        raise ToolError(f"Magic's start-up file {rc} is missing: set PDK_ROOT")
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                              cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=1800)
    except FileNotFoundError:
        raise ToolError("magic is not on PATH") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "MAGIC-DONE" not in done.stdout:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise ToolError(f"Magic failed on {script} (see {log}):\n{tail}")
    return done.stdout


def build(cell, folder, kit):
    """Generate the devices, place and wire them, and write CELL.gds under folder; Magic's DRC must be clean."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = folder / f"{cell.name}_devices.tcl"
    print(f"layout: generating the devices of {cell.name}", flush=True)
    devices.write_text(tcl_for_devices(cell, ".", kit))
    run_magic(devices.name, folder, folder / f"{cell.name}_devices.log", kit)
    names = {d.name: cell_name(d, kit) for d in cell.devices()}
    footprints = {name: footprint(folder / f"{name}.gds") for name in set(names.values())}
    plan = Plan(cell, footprints, names)
    script = folder / f"{cell.name}.tcl"
    script.write_text(tcl_for_cell(plan, "."))
    print(f"layout: placing and wiring {cell.name}", flush=True)
    log = folder / f"{cell.name}.log"
    out = run_magic(script.name, folder, log, kit)
    counts = [line.split()[1] for line in out.splitlines() if line.startswith("DRC-COUNT")]
    if counts != ["0"]:
        raise ToolError(f"Magic's DRC of {cell.name} did not come out clean (counts {counts or 'not printed'}); see {log}")
    return plan
