# Kits: roles, models, instance forms, ratings and table grids
import dataclasses
import functools
import os
import re
from pathlib import Path

from . import limiting
from .errors import ToolError

# The roles that cell descriptions and sizing name devices by. The pump diode is the supply
# study's choice among the ways of the kit, so its device travels with the sizes.
ROLES = {
    "nmos": "thick-oxide NMOS",
    "pmos": "thick-oxide PMOS",
    "native": "substrate native NMOS",
    "resistor": "high-sheet poly resistor",
    "pump_diode": "pump diode",
}
CHOSEN = "pump_diode"


@dataclasses.dataclass(frozen=True)
class Part:
    """One device of a kit: the name that its tables use, its model, its sense and its rating.

    polarity is 1 for an NMOS, -1 for a PMOS and 0 for a resistor. form is the instance line,
    with the fields name, d, g, s, b, model, w, l and nf. rating_source cites the document and
    section that give the rating.
    """
    device: str
    model: str
    polarity: int
    rating_v: float
    form: str
    rating_source: str = ""


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One device's table: finger widths and lengths, and the bias grid in magnitudes."""
    device: str
    polarity: int
    widths_um: tuple
    lengths_um: tuple
    length_min_um: float
    width_min_um: float
    vgs: tuple
    vds: tuple
    vsb: tuple


@dataclasses.dataclass(frozen=True)
class Stage:
    """A comparator input stage of the supply study: the devices it uses and their sizes (um).

    common_gate marks comp1 as a common-gate stage of diode-connected devices, whose headroom
    is a diode's VGS above the input, not a pair's VGS below it.
    """
    name: str
    comp1: str
    comp1_size: tuple
    comp2_pair: str
    comp2_load: str
    comp2_size: tuple
    comp2_load_size: tuple
    follower_n: str = ""
    follower_p: str = ""
    common_gate: bool = False


@dataclasses.dataclass(frozen=True)
class Way:
    """One way of powering the comparators: the pump diode, its body and the input stage."""
    name: str
    diode: str
    body: str
    stage: Stage
    summary: str
    isolated: bool = False


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    tag: str
    parts: tuple
    roles: dict
    sweeps: tuple
    ways: tuple
    # The cells that this release sizes on the kit, and those that it lays out
    cells: tuple
    laid_out: tuple = ()
    length_suffix: str = ""
    opvar: str = ""
    current: str = "id"
    # The most bias unit that any stage takes: the reference's trial current, the cap on the
    # unit that the supply budget sets, and the comparators' unit where no reference is sized
    unit_bias_a: float = 10e-9
    # Width at which the reference's resistor is drawn
    resistor_width_um: float = 0.0
    # Loaded output with an ideal switch at 0.7 V peak (Rectifier sizer architecture, Operating figures)
    loaded_output_v: float = 1.28
    # Comparator copies in one offset deck. Copies of a comparator with hysteresis that share a
    # sweep flip together, so such a kit takes one (design review entry 57)
    offset_deck_copies: int = 1
    # The kit's transistor model that the project limits for its transients, or None where the
    # kit's models limit their own Newton steps
    limited: limiting.Limited = None
    limiters: tuple = ()
    # Whether the comparators switch in a load-mirror finger for hysteresis (design review entry 50)
    hysteresis: bool = False

    # Devices and roles
    def part(self, device):
        for part in self.parts:
            if part.device == device:
                return part
        raise ToolError(f"kit {self.name} has no device {device!r} (have {', '.join(p.device for p in self.parts)})")

    def device(self, role, choice=""):
        """The kit's device for a role; the pump diode is the one that the supply study chose."""
        if role == CHOSEN:
            allowed = {way.diode for way in self.ways}
            if choice not in allowed:
                raise ToolError(f"kit {self.name} has no pump diode {choice!r} (the supply study chooses among "
                                f"{', '.join(sorted(allowed))})")
            return choice
        if role not in ROLES:
            raise ToolError(f"no role {role!r}: the roles are {', '.join(ROLES)}")
        if role not in self.roles:
            raise ToolError(f"kit {self.name} has no {ROLES[role]} (role {role!r}) in this release")
        return self.roles[role]

    def transient_spiceinit(self, folder):
        """ngspice's start-up file for a transient run: the kit's, with the project's limited model
        from the kit's build folder where the kit has one."""
        if self.limited is None:
            return self.spiceinit()
        return limiting.start_up(self.spiceinit(), self.limited, Path(folder) / "model")

    def model_digest(self, folder):
        """What names the model of the transients in a report: the digest of the limited copy, or
        the kit's own models."""
        if self.limited is None:
            return "kit"
        path = Path(folder) / "model" / "digest"
        if not path.is_file():
            raise ToolError(f"no digest of the limited model at {path}: run make model first")
        return path.read_text().strip()

    def part_of(self, device):
        """The part of a cell description's device."""
        return self.part(self.device(device.role, device.choice))

    def has(self, role):
        return role in self.roles

    def sizes(self, cell):
        return cell in self.cells

    def instance_line(self, device):
        """One cell device as the kit's instance line."""
        part = self.part_of(device)
        return part.form.format(name=device.name, d=device.d, g=device.g, s=device.s, b=device.b, model=part.model,
                                w=device.w, l=device.l, nf=device.nf)

    def longest_um(self, *roles):
        """The longest length that the tables of every role's device hold."""
        return float(min(max(self.sweep(self.device(role)).lengths_um) for role in roles))

    def sweep(self, device):
        for sweep in self.sweeps:
            if sweep.device == device:
                return sweep
        raise ToolError(f"kit {self.name} has no table of {device!r} (have {', '.join(s.device for s in self.sweeps)})")

    def model(self, sweep):
        return self.part(sweep.device).model

    def instance(self, sweep, name):
        """The model's own device inside the kit's subcircuit, as ngspice names it in @...[gm]."""
        return self.opvar.format(instance=name, model=self.model(sweep))

    # Model files, for each kit
    def model_files(self):
        raise NotImplementedError

    def present_model_files(self):
        files = self.model_files()
        for path in files:
            if not path.is_file():
                raise ToolError(f"no model file {path} for kit {self.name} (check PDK_ROOT)")
        return files

    def mismatch_parameters(self, device):
        """The parameters of the kit's model files that set a device's mismatch; all of them set
        to zero leave that device type without mismatch."""
        names = self._mismatch_names(device)
        if not names:
            raise ToolError(f"kit {self.name}: no mismatch parameter of {device} in its model files")
        return names


class Sky130(Kit):
    def model_files(self):
        return [pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"]

    def models(self, process, mismatch=False):
        """The .lib line of one process corner, with or without device mismatch."""
        return [f".lib {self.present_model_files()[0]} {process}{'_mm' if mismatch else ''}"]

    def mosfet_models(self, process, mismatch=False):
        """The corner's MOSFET models alone, for the tables and the comparator runs.

        The combined library spends about five seconds a run reading bipolar, passive and
        legacy models that no table sweeps, so only the section's parameters and its MOSFET
        files are read. The models themselves are the kit's, read in place.
        """
        library = self.present_model_files()[0]
        section = f"{process}{'_mm' if mismatch else ''}"
        lines, inside = [], False
        for line in library.read_text().splitlines():
            words = line.split()
            if words[:2] == [".lib", section]:
                inside = True
            elif words[:1] == [".endl"] and inside:
                break
            elif inside and words[:1] == [".param"]:
                lines.append(line)
            elif inside and words[:1] == [".include"] and any(part in words[1] for part in MOSFET_FILES):
                lines.append(f".include {library.parent / words[1].strip(chr(34))}")
        if not any("models_fet" in line for line in lines):
            raise ToolError(f"no MOSFET models in section {section} of {library}")
        return lines

    def corner_models(self, corner):
        """Every model of one corner of the specification, resistors and capacitors at its res
        and cap corner.

        The library's sections tie resistors and capacitors to the typical corner, so the lines of
        the process's section are taken with their resistor and capacitor files swapped for the
        corner's.
        """
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        for value in (res, cap):
            if value not in RESCAP:
                raise ToolError(f"unknown res or cap corner {value!r}: the tool knows {', '.join(RESCAP)}")
        library = self.present_model_files()[0]
        lines, inside = [], False
        for line in library.read_text().splitlines():
            words = line.split()
            if words[:2] == [".lib", corner["process"]]:
                inside = True
            elif words[:1] == [".endl"] and inside:
                break
            elif inside and words[:1] == [".param"]:
                lines.append(line)
            elif inside and words[:1] == [".include"]:
                name = words[1].strip(chr(34))
                name = name.replace("parameters_res_nom", f"parameters_res_{res}")
                name = name.replace("parameters_cap_nom", f"parameters_cap_{cap}")
                name = name.replace("res_typical__cap_typical", f"res_{RESCAP[res]}__cap_{RESCAP[cap]}")
                lines.append(f".include {library.parent / name}")
        if not lines:
            raise ToolError(f"no section {corner['process']} in {library}")
        for line in lines[1:]:
            path = Path(line.split(maxsplit=1)[1])
            if line.startswith(".include") and not path.is_file():
                raise ToolError(f"no model file {path} for the corner {res} resistors, {cap} capacitors")
        return lines

    def spiceinit(self):
        """ngspice's start-up file for a run folder, on one thread."""
        return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    def environment(self):
        return {}

    def magicrc(self):
        return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"

    def _mismatch_names(self, device):
        # The global model parameters hold one sw_mm_ slope for each device that varies
        library = self.present_model_files()[0].parent / "continuous" / "models_global.spice"
        pattern = rf"\b(sw_mm_\w+?_{re.escape(self.part(device).model)})\s*="
        return parameter_names(library, pattern)


class Sg13g2(Kit):
    def model_files(self):
        models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
        return [models / "cornerMOSlv.lib", models / "cornerMOShv.lib", pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"]

    def models(self, process, mismatch=False):
        files = self.present_model_files()
        return [f".lib {path} mos_{process}{'_mismatch' if mismatch else ''}" for path in files[:2]]

    def mosfet_models(self, process, mismatch=False):
        return self.models(process, mismatch)

    def corner_models(self, corner):
        """The MOSFET sections of the corner's process, and the resistors at its res corner."""
        res = corner.get("res", "nom")
        if res not in SG13G2_RES:
            raise ToolError(f"unknown res corner {res!r}: the tool knows {', '.join(SG13G2_RES)}")
        library = self.present_model_files()[0].parent / "cornerRES.lib"
        if not library.is_file():
            raise ToolError(f"no model file {library} for kit {self.name} (check PDK_ROOT)")
        return [*self.models(corner["process"]), f".lib {library} res_{SG13G2_RES[res]}"]

    def spiceinit(self):
        """The kit's own start-up file, which loads the compiled models, on one thread."""
        return self.model_files()[2].read_text() + "\nset num_threads=1\n"

    def environment(self):
        return {"PDK_ROOT": str(pdk_root()), "PDK": "ihp-sg13g2"}

    def magicrc(self):
        raise ToolError(f"kit {self.name} has no Magic layout writer in this release")

    def _mismatch_names(self, device):
        # Each device's mismatch file sets threshold, mobility, width and length slopes
        flavour = "hv" if "_hv_" in device else "lv"
        library = self.present_model_files()[0].parent / f"sg13g2_mos{flavour}_mismatch.lib"
        prefix = device.replace("sg13_", "sg13g2_", 1)
        return parameter_names(library, rf"^\.param\s+({re.escape(prefix)}_\w+_mm)\s*=")


@functools.lru_cache(maxsize=None)
def parameter_names(path, pattern):
    """Every distinct name that a pattern's first group finds in a model file, in file order."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ToolError(f"no model file {path} (check PDK_ROOT)") from None
    return tuple(dict.fromkeys(re.findall(pattern, text, re.MULTILINE)))


# The names of SKY130's resistor and capacitor corner files for the specification's res and cap
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

# SG13G2's resistor sections of cornerRES.lib for the specification's res corner; a corner
# that names none is typical
SG13G2_RES = {"nom": "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}

# Files of a SKY130 library section that the MOSFET models need
MOSFET_FILES = ("parameters_fet", "parameters_res", "parameters_cap", "models_global", "models_fet")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# Instance lines: SKY130 in microns with nf, SG13G2 with units and ng
SKY130_MOS = "X{name} {d} {g} {s} {b} {model} W={w} L={l} nf={nf}"
SKY130_RESISTOR = "X{name} {d} {s} {b} {model} w={w} l={l}"
SG13G2_MOS = "X{name} {d} {g} {s} {b} {model} w={w}u l={l}u ng={nf}"
SG13G2_RESISTOR = "X{name} {d} {s} {b} {model} w={w}u l={l}u"

# Bias grids of the tables, in magnitudes (VSG, VSD and VBS for a PMOS)
VDS_5V = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5)
VSB_5V = (0.0, 0.4, 0.8, 1.2, 1.8, 2.5)
VSB_WELL = (-0.4, -0.2, 0.0, 0.4, 0.8, 1.2)
# A substrate native pump diode at the waist peak sees over 4 V of body bias
VSB_NATIVE = VSB_5V + (3.2, 4.0, 4.8)
VDS_1V8 = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.8)
VSB_GATE = (-0.4, -0.2, 0.0, 0.4)
VSB_WELL_SG13G2 = VSB_WELL[:-1]
VDS_1V2 = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.5)
VSB_1V2_SUBSTRATE = (0.0, 0.3, 0.6, 1.0, 1.6, 2.5)
# comp2's PMOS pair has its n-well on VDDC and its sources one VSG above minus the peak, which
# on SG13G2's rails is up to about 1.45 V of body bias at ff_hot
VSB_WELL_HV_SG13G2 = VSB_WELL + (1.8,)

# Ratings: the largest voltage across any two terminals, body included. SKY130 from the
# SkyWater SKY130 PDK documentation, section Device Details (operating voltages where the
# SPICE models are valid, gate limit); SG13G2 from the SG13G2 Process Specification,
# sections 2.1, 2.2 (VGS up to 1.65 V), 2.4 and 2.5 (VGS up to 3.3 V).
SKY130_RATING = "SkyWater SKY130 PDK documentation, section Device Details"
SKY130_PARTS = (
    Part("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", 1, 5.5, SKY130_MOS, SKY130_RATING),
    Part("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", -1, 5.5, SKY130_MOS, SKY130_RATING),
    Part("nfet_05v0_nvt", "sky130_fd_pr__nfet_05v0_nvt", 1, 5.5, SKY130_MOS, SKY130_RATING),
    Part("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", 1, 1.95, SKY130_MOS, SKY130_RATING),
    Part("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", -1, 1.95, SKY130_MOS, SKY130_RATING),
    Part("res_xhigh_po", "sky130_fd_pr__res_xhigh_po", 0, 5.5, SKY130_RESISTOR, SKY130_RATING),
)
# The resistor sits inside the span that the thick-oxide devices' rating bounds, and no limit
# of its own was read, so it is held to theirs
SG13G2_THIN = "SG13G2 Process Specification, sections 2.1 and 2.2"
SG13G2_THICK = "SG13G2 Process Specification, sections 2.4 and 2.5"
SG13G2_PARTS = (
    Part("sg13_hv_nmos", "sg13_hv_nmos", 1, 3.3, SG13G2_MOS, SG13G2_THICK),
    Part("sg13_hv_pmos", "sg13_hv_pmos", -1, 3.3, SG13G2_MOS, SG13G2_THICK),
    Part("sg13_lv_nmos", "sg13_lv_nmos", 1, 1.65, SG13G2_MOS, SG13G2_THIN),
    Part("sg13_lv_pmos", "sg13_lv_pmos", -1, 1.65, SG13G2_MOS, SG13G2_THIN),
    Part("rhigh", "rhigh", 0, 3.3, SG13G2_RESISTOR, SG13G2_THICK + ", the thick-oxide rating of the span it sits in"),
)

# Supply study: the ways of each kit. comp2's native loads are long and narrow so that their VGS
# stays above 4 kT/q.
SKY130_COMMON_GATE = Stage("native common-gate", "nfet_05v0_nvt", (20.0, 2.0), "pfet_g5v0d10v5", "nfet_05v0_nvt",
                           (10.0, 5.0), (1.0, 20.0), common_gate=True)
SKY130_FOLDED = Stage("NMOS pair folded into PMOS common-gate devices", "nfet_g5v0d10v5", (10.0, 5.0),
                      "pfet_g5v0d10v5", "nfet_05v0_nvt", (10.0, 5.0), (1.0, 20.0))
SG13G2_FOLDED = Stage("NMOS pair folded into PMOS common-gate devices", "sg13_hv_nmos", (10.0, 3.0),
                      "sg13_hv_pmos", "sg13_hv_nmos", (10.0, 3.0), (10.0, 3.0))
SG13G2_FOLLOWERS = dataclasses.replace(SG13G2_FOLDED, name="source followers, then the folded NMOS pair",
                                       follower_n="sg13_hv_nmos", follower_p="sg13_hv_pmos")

SKY130_WAYS = (
    Way("native", "nfet_05v0_nvt", "substrate", SKY130_COMMON_GATE,
        "substrate natives, comp1's native common-gate stage"),
    Way("native_folded", "nfet_05v0_nvt", "substrate", SKY130_FOLDED,
        "substrate natives, folded NMOS input pair"),
    Way("lvt_isolated", "nfet_01v8_lvt", "gate", SKY130_COMMON_GATE,
        "low-threshold NMOS in an isolated p-well (deep n-well), native common-gate stage", isolated=True),
    Way("lvt_isolated_folded", "nfet_01v8_lvt", "gate", SKY130_FOLDED,
        "low-threshold NMOS in an isolated p-well (deep n-well), folded NMOS input pair", isolated=True),
    Way("pmos_well", "pfet_g5v0d10v5", "gate", SKY130_FOLDED,
        "thick-oxide PMOS in their own n-wells, folded NMOS input pair"),
    Way("lvt_pmos_well", "pfet_01v8_lvt", "gate", SKY130_FOLDED,
        "low-threshold PMOS in their own n-wells, folded NMOS input pair"),
)
SG13G2_WAYS = (
    Way("lv_nmos", "sg13_lv_nmos", "substrate", SG13G2_FOLDED,
        "sg13_lv_nmos on the substrate, folded NMOS input pair"),
    Way("hv_pmos_well", "sg13_hv_pmos", "gate", SG13G2_FOLDED,
        "sg13_hv_pmos in their own n-wells, folded NMOS input pair"),
    Way("hv_nmos_followers", "sg13_hv_nmos", "substrate", SG13G2_FOLLOWERS,
        "sg13_hv_nmos on the substrate, source followers in front of the comparators"),
    Way("lv_pmos_well", "sg13_lv_pmos", "gate", SG13G2_FOLDED,
        "sg13_lv_pmos in their own n-wells, folded NMOS input pair"),
)

# The least sizes are those of Magic's SKY130 device generators, and the longest model bin
# of the thick-oxide devices is 20 um. A PMOS sits in its own n-well, and the supply study
# draws the low-threshold devices only as wide pump diodes with their body on the gate, so
# their tables hold 10 um fingers and little body bias. Negative VSB is the forward body bias
# of a diode whose well sits on its gate. Every table width is a finger width, since the models
# give a current per micron that changes by up to five times between 1 um and 10 um.
SKY130 = Sky130(
    "sky130", "sky130", SKY130_PARTS,
    roles={"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5", "native": "nfet_05v0_nvt", "resistor": "res_xhigh_po"},
    sweeps=(
        Sweep("nfet_g5v0d10v5", 1, (1, 3, 10), (0.5, 1, 2, 5, 20), 0.5, 0.42, (0.0, 2.5, 0.025), VDS_5V, VSB_5V),
        Sweep("pfet_g5v0d10v5", -1, (1, 3, 10), (0.5, 1, 2, 5, 20), 0.5, 0.42, (0.0, 2.5, 0.025), VDS_5V, VSB_WELL),
        Sweep("nfet_05v0_nvt", 1, (1, 3, 10), (1, 2, 5, 20), 0.9, 0.42, (-0.4, 1.6, 0.025), VDS_5V, VSB_NATIVE),
        Sweep("nfet_01v8_lvt", 1, (10,), (0.15, 0.5, 2, 8), 0.15, 0.42, (-0.2, 1.8, 0.025), VDS_1V8, VSB_GATE),
        Sweep("pfet_01v8_lvt", -1, (10,), (0.35, 1, 3, 10), 0.35, 0.42, (-0.2, 1.8, 0.025), VDS_1V8, VSB_GATE),
    ),
    ways=SKY130_WAYS,
    cells=("quadrupler", "comp1", "comp2", "switch_p", "switch_n", "reference", "keepoff", "clamp"),
    laid_out=("comp1", "switch_p"),
    opvar="m.{instance}.m{model}", current="id", resistor_width_um=0.35)

# SG13G2's PSP 103 with Newton limiting on the five terminal voltages that it reads, as a
# built-in model limits them (design review entry 66). The kit's source never calls $limit, so
# ngspice's OSDI load evaluates it at the raw Newton iterate, and across a comparator's flip in a
# 200 us step an internal node runs tens of volts past its rail and the model overflows.
PSP103_READS = (("Vgs", "V(GP, SI)", ""), ("Vds", "V(DI, SI)", ""), ("Vsb", "V(SI, BP)", ""),
                ("Vjun_s", "V(SI, BS)", "-"), ("Vjun_d", "V(DI, BD)", "-"))
PSP103_LIMITER = ('"limitlog"', 0.5)
PSP103_DECLARATION = "real Vgs, Vds, Vsb, Vdb, Vgb, Vjun_s, Vjun_d, VgsPrime, VsbPrime, VdbPrime, VgdPrime;\n"


def psp103_affectations(value):
    """The voltage affectation block: each read's value(read) with its sign for each channel type."""
    lines = ["            if (CHNL_TYPE == `NMOS) begin\n"]
    lines += [f"                {name:<12} = {sign or ' '}{value(name, read)};\n" for name, read, sign in PSP103_READS]
    lines += ["            end else begin\n"]
    lines += [f"                {name:<12} = {' ' if sign else '-'}{value(name, read)};\n"
              for name, read, sign in PSP103_READS]
    return "".join(lines) + "            end\n"


def psp103_edits(raw_at_start=True):
    """The edits that limit the five reads. raw_at_start reads them raw at the first transient
    point: at that point ngspice's OSDI load keeps the charges of the evaluation as those at time 0,
    and the limiter's previous value there is not the operating point's (design review entry 66)."""
    limit = [f"                {name + '_limited':<16} =  $limit({read}, {PSP103_LIMITER[0]}, {PSP103_LIMITER[1]});\n"
             for name, read, _ in PSP103_READS]
    if raw_at_start:
        raw = [f"                {name + '_limited':<16} =  {read};\n" for name, read, _ in PSP103_READS]
        limit = ["            if (analysis(\"ic\")) begin\n", *raw, "            end else begin\n", *limit,
                 "            end\n"]
    else:
        limit = [line[4:] for line in limit]
    limited = psp103_affectations(lambda name, read: f"{name}_limited")
    declaration = PSP103_DECLARATION + f"real {', '.join(name + '_limited' for name, _, _ in PSP103_READS)};\n"
    return (limiting.Edit("PSP103_module.include", PSP103_DECLARATION, declaration),
            limiting.Edit("PSP103_module.include", psp103_affectations(lambda name, read: read), "".join(limit) + limited))


# The limiter study's candidates, run on one corpus (make corpus KIT=sg13g2); the last is the copy
# that the build makes
SG13G2_LIMITERS = (
    limiting.Candidate("limitlog", "limitlog 0.5 V on the five reads at every point", psp103_edits(raw_at_start=False)),
    limiting.Candidate("limitlog_itl4", "limitlog 0.5 V at every point, the transient iteration limit itl4 at 200",
                       psp103_edits(raw_at_start=False), "itl4=200"),
    limiting.Candidate("limitlog_raw_start", "limitlog 0.5 V, the raw reads at the first transient point",
                       psp103_edits()),
)
# The DC check sweeps every device of the project on the copy and on the kit's model
SG13G2_PSP103 = limiting.Limited("ihp-sg13g2/libs.tech/verilog-a/psp103", "psp103.va", psp103_edits(), "psp103.osdi",
                                 "psp103_limited.osdi",
                                 (("sg13_hv_nmos", 10.0, 1.0), ("sg13_hv_pmos", 10.0, 1.0), ("sg13_lv_pmos", 20.0, 5.0)))


# The least lengths are rules Gat.a, Gat.a3 and Gat.a4 of the SG13G2 layout rules (KLayout
# DRC documentation), and the least widths and longest lengths are the models' valid
# ranges in cornerMOSlv.lib and cornerMOShv.lib. An sg13_lv_nmos on the substrate sees body
# bias beyond its rating in the supply study, so its table reaches 2.5 V to show it.
SG13G2 = Sg13g2(
    "ihp-sg13g2", "sg13g2", SG13G2_PARTS,
    roles={"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "resistor": "rhigh"},
    sweeps=(
        Sweep("sg13_hv_nmos", 1, (1, 3, 10), (0.45, 1, 3, 10), 0.45, 0.3, (0.0, 2.0, 0.025), VDS_5V, VSB_5V),
        Sweep("sg13_hv_pmos", -1, (1, 3, 10), (0.4, 1, 3, 10), 0.4, 0.3, (0.0, 2.0, 0.025), VDS_5V,
              VSB_WELL_HV_SG13G2),
        Sweep("sg13_lv_nmos", 1, (1, 3, 10), (0.13, 0.3, 1, 3, 10), 0.13, 0.15, (-0.4, 1.5, 0.025), VDS_1V2,
              VSB_1V2_SUBSTRATE),
        Sweep("sg13_lv_pmos", -1, (1, 3, 10), (0.13, 0.3, 1, 3, 10), 0.13, 0.15, (-0.3, 1.5, 0.025), VDS_1V2,
              VSB_WELL_SG13G2),
    ),
    ways=SG13G2_WAYS,
    cells=("quadrupler", "comp1", "comp2", "switch_p", "switch_n", "reference", "keepoff", "clamp"),
    length_suffix="u", opvar="n.{instance}.n{model}", current="ids", resistor_width_um=0.5,
    hysteresis=True, limited=SG13G2_PSP103, limiters=SG13G2_LIMITERS)

KITS = {"sky130": SKY130, "ihp-sg13g2": SG13G2}


def kit(name):
    if name not in KITS:
        raise ToolError(f"unknown kit {name!r}: the tool knows {', '.join(KITS)}")
    return KITS[name]


def bench_kit(arguments, bench):
    """The kit that a signoff command bench names by its build folder's tag, its only argument."""
    if len(arguments) != 1:
        raise ToolError(f"usage: {bench}.py KIT (the tag of the kit's build folder)")
    for found in KITS.values():
        if found.tag == arguments[0]:
            return found
    raise ToolError(f"{bench}: unknown kit {arguments[0]!r}")
