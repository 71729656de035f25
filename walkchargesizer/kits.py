# Kits, their models and table grids
import dataclasses
import os
from pathlib import Path

from .errors import ToolError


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
class Kit:
    name: str
    built: bool
    sweeps: tuple = ()
    length_suffix: str = ""
    opvar: str = ""
    current: str = "id"
    # The most bias unit that any stage takes: the reference's trial current, and the cap on the
    # unit that the supply budget sets
    unit_bias_a: float = 10e-9
    # The reference's resistor (the kit's highest-sheet poly) and the width it is drawn at
    resistor: str = ""
    resistor_width_um: float = 0.0
    # Loaded output with an ideal switch at 0.7 V peak (Rectifier sizer architecture, Operating figures)
    loaded_output_v: float = 1.28

    def sweep(self, device):
        for sweep in self.sweeps:
            if sweep.device == device:
                return sweep
        raise ToolError(f"kit {self.name} has no table of {device!r} (have {', '.join(s.device for s in self.sweeps)})")

    def model_files(self):
        root = pdk_root()
        if self.name == "sky130":
            return [root / "sky130A/libs.tech/combined/sky130.lib.spice"]
        models = root / "ihp-sg13g2/libs.tech/ngspice/models"
        return [models / "cornerMOSlv.lib", models / "cornerMOShv.lib", root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"]

    def present_model_files(self):
        files = self.model_files()
        for path in files:
            if not path.is_file():
                raise ToolError(f"no model file {path} for kit {self.name} (check PDK_ROOT)")
        return files

    def models(self, process, mismatch=False):
        """The .lib lines of one process corner, with or without device mismatch."""
        files = self.present_model_files()
        if self.name == "sky130":
            return [f".lib {files[0]} {process}{'_mm' if mismatch else ''}"]
        return [f".lib {path} mos_{process}{'_mismatch' if mismatch else ''}" for path in files[:2]]

    def mosfet_models(self, process, mismatch=False):
        """The corner's MOSFET models alone, for the tables.

        SKY130's combined library spends about five seconds a run reading bipolar, passive and
        legacy models that no table sweeps, so only the section's parameters and its MOSFET
        files are read. The models themselves are the kit's, read in place.
        """
        if self.name != "sky130":
            return self.models(process, mismatch)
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
        and cap corner, as the kit's library section of the process reads them.

        SKY130's sections tie resistors and capacitors to the typical corner, so the lines of the
        process's section are taken with their resistor and capacitor files swapped for the
        corner's. SG13G2's MOSFET sections are the whole of what its benches need.
        """
        if self.name != "sky130":
            return self.models(corner["process"])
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
        """ngspice's start-up file for a run folder: the kit's own where it has one, on one thread."""
        if self.name == "sky130":
            return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        return self.model_files()[2].read_text() + "\nset num_threads=1\n"

    def environment(self):
        return {"PDK_ROOT": str(pdk_root()), "PDK": "ihp-sg13g2"} if self.name == "ihp-sg13g2" else {}

    def instance(self, sweep, name):
        """The model's own device inside the kit's subcircuit, as ngspice names it in @...[gm]."""
        return self.opvar.format(instance=name, model=self.model(sweep))

    def model(self, sweep):
        return f"sky130_fd_pr__{sweep.device}" if self.name == "sky130" else sweep.device


# The names of SKY130's resistor and capacitor corner files for the specification's res and cap
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

# Files of a SKY130 library section that the MOSFET models need
MOSFET_FILES = ("parameters_fet", "parameters_res", "parameters_cap", "models_global", "models_fet")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# Bias grids of the tables, in magnitudes (VSG, VSD and VBS for a PMOS)
VDS_5V = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5)
VSB_5V = (0.0, 0.4, 0.8, 1.2, 1.8, 2.5)
VSB_WELL = (-0.4, -0.2, 0.0, 0.4, 0.8, 1.2)
VDS_1V8 = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.8)
VSB_GATE = (-0.4, -0.2, 0.0, 0.4)
VSB_WELL_SG13G2 = VSB_WELL[:-1]
VDS_1V2 = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.5)
VSB_1V2_SUBSTRATE = (0.0, 0.3, 0.6, 1.0, 1.6, 2.5)

# The least sizes are those of Magic's SKY130 device generators, and the longest model bin
# of the thick-oxide devices is 20 um. A PMOS sits in its own n-well, and the supply study
# draws the low-threshold devices only as wide pump diodes with their body on the gate, so
# their tables hold 10 um fingers and little body bias. Negative VSB is the forward body bias
# of a diode whose well sits on its gate. Every table width is a finger width, since the models
# give a current per micron that changes by up to five times between 1 um and 10 um.
SKY130 = Kit("sky130", True, sweeps=(
    Sweep("nfet_g5v0d10v5", 1, (1, 3, 10), (0.5, 1, 2, 5, 20), 0.5, 0.42, (0.0, 2.5, 0.025), VDS_5V, VSB_5V),
    Sweep("pfet_g5v0d10v5", -1, (1, 3, 10), (0.5, 1, 2, 5, 20), 0.5, 0.42, (0.0, 2.5, 0.025), VDS_5V, VSB_WELL),
    Sweep("nfet_05v0_nvt", 1, (1, 3, 10), (1, 2, 5, 20), 0.9, 0.42, (-0.4, 1.6, 0.025), VDS_5V, VSB_5V),
    Sweep("nfet_01v8_lvt", 1, (10,), (0.15, 0.5, 2, 8), 0.15, 0.42, (-0.2, 1.8, 0.025), VDS_1V8, VSB_GATE),
    Sweep("pfet_01v8_lvt", -1, (10,), (0.35, 1, 3, 10), 0.35, 0.42, (-0.2, 1.8, 0.025), VDS_1V8, VSB_GATE),
), opvar="m.{instance}.m{model}", current="id", resistor="res_xhigh_po", resistor_width_um=0.35)

# The least lengths are rules Gat.a, Gat.a3 and Gat.a4 of the SG13G2 layout rules (KLayout
# DRC documentation), and the least widths and longest lengths are the models' valid
# ranges in cornerMOSlv.lib and cornerMOShv.lib. An sg13_lv_nmos on the substrate sees body
# bias beyond its rating in the supply study, so its table reaches 2.5 V to show it.
SG13G2 = Kit("ihp-sg13g2", False, sweeps=(
    Sweep("sg13_hv_nmos", 1, (1, 3, 10), (0.45, 1, 3, 10), 0.45, 0.3, (0.0, 2.0, 0.025), VDS_5V, VSB_5V),
    Sweep("sg13_hv_pmos", -1, (1, 3, 10), (0.4, 1, 3, 10), 0.4, 0.3, (0.0, 2.0, 0.025), VDS_5V, VSB_WELL_SG13G2),
    Sweep("sg13_lv_nmos", 1, (1, 3, 10), (0.13, 0.3, 1, 3, 10), 0.13, 0.15, (-0.4, 1.5, 0.025), VDS_1V2,
          VSB_1V2_SUBSTRATE),
    Sweep("sg13_lv_pmos", -1, (1, 3, 10), (0.13, 0.3, 1, 3, 10), 0.13, 0.15, (-0.3, 1.5, 0.025), VDS_1V2,
          VSB_WELL_SG13G2),
), length_suffix="u", opvar="n.{instance}.n{model}", current="ids")

KITS = {"sky130": SKY130, "ihp-sg13g2": SG13G2}


def kit(name):
    if name not in KITS:
        raise ToolError(f"unknown kit {name!r}: the tool knows {', '.join(KITS)}")
    return KITS[name]
