# Device tables
import json
import math
import resource
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import ngspice
from .errors import ToolError, read_json
from .templating import templates

QUANTITIES = ("id", "gm", "gds", "cgg")
LOGARITHMIC = ("id", "gm", "gds")
FLOOR = 1e-30

# Threshold for the mismatch run: VGS of a diode-connected device at 100 nA a square
THRESHOLD_DENSITY_A = 100e-9
MISMATCH_SIZES_UM = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0))
MISMATCH_SAMPLES = 60
MISMATCH_SEED = 11

# The reference's resistor is measured at two lengths a corner, for its end and body parts
RESISTOR_LENGTHS_UM = (100.0, 500.0)
RESISTOR_BIAS_V = 0.05


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def vectors(kit, sweep, instance):
    quantities = (kit.current,) + QUANTITIES[1:]
    return [f"@{kit.instance(sweep, instance)}[{quantity}]" for quantity in quantities]


def groups(kit):
    """One group of sources and instances for each device, with its runs over VSB and VDS.

    Each VSB value has one diode-connected run (drain on the gate) and then one run for each
    VDS value.
    """
    found = []
    for index, sweep in enumerate(kit.sweeps):
        instances, names = [], []
        for across, width in enumerate(sweep.widths_um):
            for position, length in enumerate(sweep.lengths_um):
                name = f"xm{index}_{across}_{position}"
                instances.append({"name": name, "width": width, "length": length})
                names += vectors(kit, sweep, name)
        runs = []
        for i, vsb in enumerate(sweep.vsb):
            bulk = round(-sweep.polarity * vsb, 9)
            runs.append({"file": f"t{index}_{i}_diode.dat", "vb": bulk, "vd": 0.0, "gain": 1, "vsb": i, "vds": None})
            runs += [{"file": f"t{index}_{i}_{j}.dat", "vb": bulk, "vd": round(sweep.polarity * vds, 9), "gain": 0,
                      "vsb": i, "vds": j} for j, vds in enumerate(sweep.vds)]
        start, stop, step = sweep.vgs
        found.append({"index": index, "sweep": sweep, "device": sweep.device, "model": kit.model(sweep),
                      "instances": instances, "vectors": names, "runs": runs,
                      "start": sweep.polarity * start, "stop": sweep.polarity * stop, "step": sweep.polarity * step})
    return found


def sweep_deck(kit, corner_name, corner):
    return templates.get_template("table.sp.j2").render(
        kit=kit.name, corner=corner_name, models=kit.mosfet_models(corner["process"]), temp=corner["temp"],
        groups=groups(kit), suffix=kit.length_suffix)


def mismatch_samples(kit):
    samples = []
    for index, sweep in enumerate(kit.sweeps):
        for size, (width, length) in enumerate(MISMATCH_SIZES_UM):
            for number in range(MISMATCH_SAMPLES):
                samples.append({"name": f"m{index}_{size}_{number}", "node": f"s{index}_{size}_{number}",
                                "polarity": sweep.polarity, "model": kit.model(sweep), "width": width,
                                "length": length, "current": THRESHOLD_DENSITY_A * width / length})
    return samples


def mismatch_deck(kit, corner):
    return templates.get_template("mismatch.sp.j2").render(
        kit=kit.name, corner="tt", models=kit.mosfet_models(corner["process"], mismatch=True), temp=corner["temp"],
        seed=MISMATCH_SEED, samples=mismatch_samples(kit), suffix=kit.length_suffix, file="mismatch.dat")


def read_group(folder, group):
    """Arrays of one device, (W, L, VSB, VDS, VGS) at VDS and (W, L, VSB, VGS) diode-connected."""
    sweep = group["sweep"]
    vgs = grid(*sweep.vgs)
    sizes = [(across, position) for across in range(len(sweep.widths_um)) for position in range(len(sweep.lengths_um))]
    shape = (len(sweep.widths_um), len(sweep.lengths_um), len(sweep.vsb), len(sweep.vds), len(vgs))
    main = {quantity: np.empty(shape) for quantity in QUANTITIES}
    diode = {quantity: np.empty(shape[:3] + shape[4:]) for quantity in QUANTITIES}

    for run in group["runs"]:
        path = Path(folder) / run["file"]
        columns = ngspice.read_columns(path, ["v-sweep"] + group["vectors"], len(vgs))
        if not np.allclose(columns["v-sweep"], sweep.polarity * vgs, atol=1e-6):
            raise ToolError(f"{path}: the gate sweep is not the table's grid")
        for number, (across, position) in enumerate(sizes):
            for offset, quantity in enumerate(QUANTITIES):
                values = np.abs(columns[group["vectors"][number * len(QUANTITIES) + offset]])
                if run["vds"] is None:
                    diode[quantity][across, position, run["vsb"]] = values
                else:
                    main[quantity][across, position, run["vsb"], run["vds"]] = values
    return vgs, main, diode


def read_mismatch(folder, kit):
    samples = mismatch_samples(kit)
    path = Path(folder) / "mismatch.dat"
    columns = ngspice.read_columns(path, ["v-sweep"] + [f"v({sample['node']})" for sample in samples], 1)
    found = {}
    for index, sweep in enumerate(kit.sweeps):
        sizes = []
        for size, (width, length) in enumerate(MISMATCH_SIZES_UM):
            vgs = np.array([abs(columns[f"v(s{index}_{size}_{number})"][0]) for number in range(MISMATCH_SAMPLES)])
            pair_sigma = math.sqrt(2) * vgs.std(ddof=1)
            sizes.append({"w_um": width, "l_um": length, "samples": MISMATCH_SAMPLES,
                          "vgs_mean_v": float(vgs.mean()), "sigma_vgs_mv": float(vgs.std(ddof=1) * 1e3),
                          "avt_mv_um": float(pair_sigma * 1e3 * math.sqrt(width * length))})
        found[sweep.device] = {"avt_mv_um": avt_fit(sizes), "sizes": sizes}
    return found


def avt_fit(sizes):
    """Pelgrom slope through the origin, sigma of a pair's difference against 1/sqrt(WL)."""
    area = np.array([size["w_um"] * size["l_um"] for size in sizes])
    sigma = np.array([size["avt_mv_um"] for size in sizes]) / np.sqrt(area)
    slope = 1 / np.sqrt(area)
    return float(np.sum(sigma * slope) / np.sum(slope * slope))


def resistor_deck(kit, corner):
    """The kit's resistor at two lengths, each with a small bias across it and its body on the low end."""
    part = kit.part(kit.device("resistor"))
    lines = [f"* {part.device}: resistance at two lengths", *kit.corner_models(corner), f".temp {corner['temp']}"]
    for index, length in enumerate(RESISTOR_LENGTHS_UM):
        lines += [f"V{index} A{index} 0 {RESISTOR_BIAS_V}",
                  part.form.format(name=f"R{index}", d=f"A{index}", g="", s="0", b="0", model=part.model,
                                   w=kit.resistor_width_um, l=length, nf=1)]
    lines += [".control", "op"]
    lines += [f"let r{index} = {-RESISTOR_BIAS_V} / i(v{index})" for index in range(len(RESISTOR_LENGTHS_UM))]
    lines += [f"print r{index}" for index in range(len(RESISTOR_LENGTHS_UM))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_resistor(text, where):
    """The fixed and per-micron parts of the resistance from the two lengths."""
    found = ngspice.figures(text)
    values = [found.get(f"r{index}") for index in range(len(RESISTOR_LENGTHS_UM))]
    if any(value is None or value <= 0 for value in values):
        raise ToolError(f"the resistor run printed no positive resistance at every length, see {where}")
    (short, long_), (first, second) = RESISTOR_LENGTHS_UM, values
    per_um = (second - first) / (long_ - short)
    return {"ohm_per_um": per_um, "ohm_fixed": first - per_um * short}


def resistor_ohm(folder, corner, length_um):
    """Resistance of the kit's resistor at one corner and length, from the tables step's runs."""
    path = Path(folder) / "resistor.json"
    table = read_json(path, "resistor table", "tables")
    if corner not in table:
        raise ToolError(f"{path} has no resistance at {corner}")
    return table[corner]["ohm_fixed"] + table[corner]["ohm_per_um"] * length_um


def build(kit, limits, out, workers=None):
    """Run every corner's sweep and the mismatch run, and write the tables under out."""
    if not kit.sweeps:
        raise ToolError(f"kit {kit.name} has no device sweeps")
    if workers is not None and workers < 1:
        raise ToolError(f"cannot run ngspice on {workers} workers")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for old in list(out.glob("*.npz")) + [out / "mismatch.json", out / "resistor.json", out / "build.json"]:
        old.unlink(missing_ok=True)
    own_start = resource.getrusage(resource.RUSAGE_SELF)

    # Render every deck first, so that a missing model file stops the step before any run
    jobs = {name: sweep_deck(kit, name, corner) for name, corner in limits.corners.items()}
    jobs["mismatch"] = mismatch_deck(kit, limits.corners["tt"])
    if kit.has("resistor"):
        jobs.update({f"resistor_{name}": resistor_deck(kit, corner) for name, corner in limits.corners.items()})

    # One folder and one single-threaded ngspice a run
    count = ngspice.workers_for(workers)
    print(f"tables: {len(jobs)} ngspice runs for {kit.name} ({', '.join(jobs)}), {count} at once", flush=True)
    done = ngspice.run_many({name: (deck, out / "runs" / name) for name, deck in jobs.items()}, kit.spiceinit(),
                            kit.environment(), count)
    cpu = {name: result[1] for name, result in done.items()}

    summary = {}
    for name, corner in limits.corners.items():
        for group in groups(kit):
            vgs, main, diode = read_group(out / "runs" / name, group)
            path = out / f"{group['device']}_{name}.npz"
            save(path, kit, group["sweep"], name, corner, vgs, main, diode)
            table = Table.load(out, group["device"], name)
            summary.setdefault(group["device"], {})[name] = table.reference_point()
    mismatch = read_mismatch(out / "runs" / "mismatch", kit)
    (out / "mismatch.json").write_text(json.dumps(mismatch, indent=2) + "\n")
    if kit.has("resistor"):
        resistor = {name: read_resistor(done[f"resistor_{name}"][0], out / "runs" / f"resistor_{name}" / "run.log")
                    for name in limits.corners}
        (out / "resistor.json").write_text(json.dumps(resistor, indent=2) + "\n")

    own_end = resource.getrusage(resource.RUSAGE_SELF)
    own = (own_end.ru_utime - own_start.ru_utime) + (own_end.ru_stime - own_start.ru_stime)
    record = {"kit": kit.name, "ngspice_cpu_s": cpu, "python_cpu_s": own, "cpu_s": sum(cpu.values()) + own,
              "workers": count, "reference": summary,
              "avt_mv_um": {device: value["avt_mv_um"] for device, value in mismatch.items()}}
    (out / "build.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def save(path, kit, sweep, corner_name, corner, vgs, main, diode):
    arrays = {f"{quantity}": main[quantity] for quantity in QUANTITIES}
    arrays.update({f"diode_{quantity}": diode[quantity] for quantity in QUANTITIES})
    np.savez_compressed(
        path, kit=kit.name, device=sweep.device, corner=corner_name, temp=corner["temp"],
        polarity=sweep.polarity, widths_um=np.array(sweep.widths_um, dtype=float),
        lengths_um=np.array(sweep.lengths_um, dtype=float), vsb=np.array(sweep.vsb), vds=np.array(sweep.vds),
        vgs=vgs, **arrays)


def clip(value, axis):
    """A bias held inside one of a table's axes."""
    return min(max(value, float(axis[0])), float(axis[-1]))


def avt(folder, device):
    path = Path(folder) / "mismatch.json"
    table = read_json(path, "mismatch table", "tables")
    if device not in table:
        raise ToolError(f"{path} has no mismatch slope of {device}")
    return table[device]["avt_mv_um"]


class Table:
    """One device at one corner. Voltages are magnitudes (VSG, VSD and VBS of a PMOS).

    Each quantity is kept per micron of finger width and interpolated over log W and log L,
    currents and conductances in log.
    """

    def __init__(self, data, path):
        self.path = path
        self.device = str(data["device"])
        self.corner = str(data["corner"])
        self.temp = float(data["temp"])
        self.widths_um = data["widths_um"]
        self.lengths_um = data["lengths_um"]
        self.vsb = data["vsb"]
        self.vds = data["vds"]
        self.vgs = data["vgs"]
        per_micron = self.widths_um.reshape(-1, *[1] * (data["id"].ndim - 1))

        # A table of one finger width has no width axis to interpolate over
        self._one_width = len(self.widths_um) == 1
        sizes = (np.log(self.lengths_um),) if self._one_width else (np.log(self.widths_um), np.log(self.lengths_um))

        def grid_of(name, divisor, keep=slice(None)):
            values = data[name][..., keep] / divisor
            return values[0] if self._one_width else values

        self._main = {quantity: RegularGridInterpolator(sizes + (self.vsb, self.vds, self.vgs),
                                                        self._scaled(quantity, grid_of(quantity, per_micron)))
                      for quantity in QUANTITIES}

        # A diode-connected device is only read where it conducts forward
        forward = self.vgs > 0
        self.diode_vgs = self.vgs[forward]
        self._diode = {quantity: RegularGridInterpolator(
            sizes + (self.vsb, self.diode_vgs),
            self._scaled(quantity, grid_of(f"diode_{quantity}", per_micron[..., 0], forward)))
            for quantity in QUANTITIES}

    @staticmethod
    def _scaled(quantity, values):
        return np.log(np.maximum(values, FLOOR)) if quantity in LOGARITHMIC else values

    @classmethod
    def load(cls, folder, device, corner):
        path = Path(folder) / f"{device}_{corner}.npz"
        try:
            with np.load(path) as data:
                return cls(data, path)
        except FileNotFoundError:
            raise ToolError(f"no table at {path}: run the tables step first (make tables)") from None
        except (ValueError, KeyError, OSError) as error:
            raise ToolError(f"{path} is not a device table: {error}") from None

    def _check(self, name, value, axis):
        low, high = float(np.min(axis)), float(np.max(axis))
        if not (math.isfinite(value) and low - 1e-9 <= value <= high + 1e-9):
            raise ToolError(f"{self.device} at {self.corner}: {name} = {value:g} is outside the table "
                            f"({low:g} to {high:g})")
        return min(max(value, low), high)

    def _size(self, w, l, fingers):
        if not (isinstance(fingers, int) and fingers >= 1):
            raise ToolError(f"{self.device}: {fingers!r} is not a count of fingers")
        finger = self._check("finger width", w / fingers, self.widths_um)
        length = math.log(self._check("L", l, self.lengths_um))
        return (length,) if self._one_width else (math.log(finger), length)

    def _values(self, interpolators, point, w, l):
        values = {}
        for quantity, interpolator in interpolators.items():
            value = float(interpolator([point])[0])
            values[quantity] = (math.exp(value) if quantity in LOGARITHMIC else value) * w
        values["gm_id"] = values["gm"] / values["id"]
        values["id_density"] = values["id"] / (w / l)
        return values

    def point(self, w, l, vgs, vds, vsb=0.0, fingers=1):
        """ID, gm, gds, cgg, gm/ID and ID/(W/L) of a device of total width w at one bias point."""
        point = self._size(w, l, fingers) + (self._check("VSB", vsb, self.vsb), self._check("VDS", vds, self.vds),
                                             self._check("VGS", vgs, self.vgs))
        return self._values(self._main, point, w, l)

    def diode(self, w, l, vgs, vsb=0.0, fingers=1):
        """The same quantities of a diode-connected device, VDS = VGS."""
        point = self._size(w, l, fingers) + (self._check("VSB", vsb, self.vsb),
                                             self._check("VGS of a diode", vgs, self.diode_vgs))
        return self._values(self._diode, point, w, l)

    def vgs_at(self, current, w, l, vds=None, vsb=0.0, fingers=1):
        """VGS that carries a drain current, at a given VDS or diode-connected (vds=None)."""
        size = self._size(w, l, fingers)
        vsb = self._check("VSB", vsb, self.vsb)
        if vds is None:
            axis, interpolator = self.diode_vgs, self._diode["id"]
            points = [size + (vsb, vgs) for vgs in axis]
        else:
            vds = self._check("VDS", vds, self.vds)
            axis, interpolator = self.vgs, self._main["id"]
            points = [size + (vsb, vds, vgs) for vgs in axis]
        column = interpolator(points)
        target = math.log(current / w) if current > 0 else -math.inf

        # Take the first crossing, between the two grid points around it
        above = np.nonzero(column >= target)[0]
        if current <= 0 or not len(above) or above[0] == 0:
            low, high = math.exp(column.min()) * w, math.exp(column.max()) * w
            raise ToolError(f"{self.device} at {self.corner}: ID = {current:g} A is outside the table "
                            f"({low:.3g} A to {high:.3g} A at this size and bias)")
        index = above[0]
        share = (target - column[index - 1]) / (column[index] - column[index - 1])
        return float(axis[index - 1] + share * (axis[index] - axis[index - 1]))

    def reference_point(self):
        """VGS at 10 nA and 1 uA of a 10/1 device at |VDS| = 0.1 V and VSB = 0."""
        return {"vgs_10n_v": self.vgs_at(10e-9, 10.0, 1.0, vds=0.1), "vgs_1u_v": self.vgs_at(1e-6, 10.0, 1.0, vds=0.1)}
