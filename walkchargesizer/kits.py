# Kits and their first-cut device data
import dataclasses

from .errors import ToolError


@dataclasses.dataclass(frozen=True)
class DeviceData:
    vgs_10n_v: float
    vgs_1u_v: float
    avt_mv_um: float = 0.0
    gamma_sqrt_v: float = 0.0
    two_phi_v: float = 0.8
    corner_shift_v: dict = dataclasses.field(default_factory=lambda: {"tt": 0.0, "ss_cold": 0.0, "ff_hot": 0.0})
    kp_a_per_v2: float = 0.0
    vt_strong_v: float = 0.0


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    built: bool
    devices: dict
    unit_bias_a: float = 10e-9
    quadrupler_drop_v: float = 0.1
    offset_sigma_target_mv: float = 1.2
    input_fraction: float = 0.9
    reference_fraction: float = 1.2
    fold_fraction: float = 0.15
    return_sink_ratio: float = 1.1
    starve_fraction: float = 0.5
    bias_sink_aspect: float = 0.4
    switch_ohm: float = 400.0
    loaded_output_v: float = 1.28
    first_cut_delay_s: float = 20e-6


# The gate voltages at 10 nA and 1 uA are Table 1 of the Rectifier sizer architecture, section
# Headroom (W/L = 10/1, |VDS| = 0.1 V,
# 27 C, typical). The native's body effect and corner shifts were read off ngspice operating
# points of a 20/2 diode at 10 nA and VSB = 1.9 V. AVT is the kit's mismatch parameter
# (sky130 models_global: 8.2 mV um drawn twice for the nfet, 12 mV um for the pfet; the
# native has none). The pfet's kp and threshold come from one operating point at VSG = 1.9 V.
# The device tables of the next step replace all of these.
SKY130 = Kit("sky130", True, {
    "nfet_05v0_nvt": DeviceData(-0.06, 0.11, 0.0, 0.47, 0.8, {"tt": 0.0, "ss_cold": 0.089, "ff_hot": -0.106}),
    "nfet_g5v0d10v5": DeviceData(0.53, 0.78, 11.6),
    "pfet_g5v0d10v5": DeviceData(0.81, 1.05, 12.0, kp_a_per_v2=38e-6, vt_strong_v=0.9),
})

SG13G2 = Kit("ihp-sg13g2", False, {
    "sg13_hv_nmos": DeviceData(0.44, 0.61),
    "sg13_hv_pmos": DeviceData(0.47, 0.68),
    "sg13_lv_nmos": DeviceData(0.03, 0.18),
    "sg13_lv_pmos": DeviceData(0.20, 0.36),
})

KITS = {"sky130": SKY130, "ihp-sg13g2": SG13G2}


def kit(name):
    if name not in KITS:
        raise ToolError(f"unknown kit {name!r}: the tool knows {', '.join(KITS)}")
    return KITS[name]
