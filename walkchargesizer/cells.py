# Cell descriptions
import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    d: str
    g: str
    s: str
    b: str

    @property
    def finger_width(self):
        return round(self.w / self.nf, 3)

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclasses.dataclass(frozen=True)
class Group:
    """Devices drawn together as a subcell inside a closed substrate-tap ring."""
    name: str
    devices: tuple
    ring: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    items: tuple
    ring: str = ""

    def devices(self):
        for item in self.items:
            yield from (item.devices if isinstance(item, Group) else (item,))

    def groups(self):
        return [item for item in self.items if isinstance(item, Group)]

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices():
            seen.update(dict.fromkeys(device.terminals().values()))
        return list(seen)


NVT = "nfet_05v0_nvt"
NHV = "nfet_g5v0d10v5"
PHV = "pfet_g5v0d10v5"


def _device(name, model, size, d, g, s, b):
    return Device(name, model, size["w"], size["l"], size.get("nf", 1), d, g, s, b)


def comp1(sizes):
    """Comp1: NMOS pair folded into PMOS common-gate devices, mirror load, current-starved output stages."""
    size = sizes["comp1"]["devices"]
    pair = Group("comp1_pair", (
        _device("MN1", NHV, size["input"], "F1", "IN", "TAIL", "VSSQ"),
        _device("MN2", NHV, size["input"], "F2", "VOUTP", "TAIL", "VSSQ"),
    ), ring="VSSQ")
    items = (
        _device("MNB", NHV, size["bias_sink"], "IBIAS", "IBIAS", "VSSC", "VSSQ"),
        _device("MNT", NHV, size["bias_sink"], "TAIL", "IBIAS", "VSSC", "VSSQ"),
        _device("MNP", NHV, size["bias_sink"], "PB", "IBIAS", "VSSC", "VSSQ"),
        _device("MNC", NHV, size["bias_sink"], "VCG", "IBIAS", "VSSC", "VSSQ"),
        _device("MPB", PHV, size["source"], "PB", "PB", "VDDC", "VDDC"),
        _device("MP1", PHV, size["source"], "F1", "PB", "VDDC", "VDDC"),
        _device("MP2", PHV, size["source"], "F2", "PB", "VDDC", "VDDC"),
        pair,
        _device("MCB", PHV, size["cg_bias"], "VCG", "VCG", "VDDC", "VDDC"),
        _device("MC1", PHV, size["cascode"], "D1", "VCG", "F1", "VDDC"),
        _device("MC2", PHV, size["cascode"], "D2", "VCG", "F2", "VDDC"),
        _device("MNL1", NHV, size["load"], "D1", "D1", "VSSC", "VSSQ"),
        _device("MNL2", NHV, size["load_out"], "D2", "D1", "VSSC", "VSSQ"),
        _device("MPO1", PHV, size["starve_source"], "W1", "PB", "VDDC", "VDDC"),
        _device("MNO1", NHV, size["stage1"], "W1", "D2", "VSSC", "VSSQ"),
        _device("MPO2", PHV, size["stage2"], "W2", "W1", "VDDC", "VDDC"),
        _device("MNO2", NHV, size["starve_sink"], "W2", "IBIAS", "VSSC", "VSSQ"),
        _device("MPO3", PHV, size["driver_p"], "GP", "W2", "VDDC", "VDDC"),
        _device("MNO3", NHV, size["driver_n"], "GP", "W2", "VSSC", "VSSQ"),
    )
    return Cell("comp1", ("IN", "VOUTP", "GP", "VDDC", "VSSC", "VSSQ", "IBIAS"), items)


def comp2(sizes):
    """Comp2: PMOS pair folded into NMOS common-gate devices, PMOS mirror load, current-starved output stages."""
    size = sizes["comp2"]["devices"]
    pair = Group("comp2_pair", (
        _device("MP1", PHV, size["input"], "F1", "IN", "TAIL", "VDDC"),
        _device("MP2", PHV, size["input"], "F2", "VOUTN", "TAIL", "VDDC"),
    ), ring="VSSQ")
    items = (
        _device("MNB", NHV, size["bias_sink"], "IBIAS", "IBIAS", "VSSC", "VSSQ"),
        _device("MNP", NHV, size["bias_sink"], "PB", "IBIAS", "VSSC", "VSSQ"),
        _device("MNS1", NHV, size["bias_sink"], "F1", "IBIAS", "VSSC", "VSSQ"),
        _device("MNS2", NHV, size["bias_sink"], "F2", "IBIAS", "VSSC", "VSSQ"),
        _device("MPB", PHV, size["source"], "PB", "PB", "VDDC", "VDDC"),
        _device("MPT", PHV, size["source"], "TAIL", "PB", "VDDC", "VDDC"),
        _device("MPC", PHV, size["source"], "VCG", "PB", "VDDC", "VDDC"),
        pair,
        _device("MNCB", NHV, size["cg_bias"], "VCG", "VCG", "VSSC", "VSSQ"),
        _device("MNC1", NHV, size["cascode"], "D1", "VCG", "F1", "VSSQ"),
        _device("MNC2", NHV, size["cascode"], "D2", "VCG", "F2", "VSSQ"),
        _device("MPL1", PHV, size["load"], "D1", "D1", "VDDC", "VDDC"),
        _device("MPL2", PHV, size["load_out"], "D2", "D1", "VDDC", "VDDC"),
        _device("MPO1", PHV, size["stage1"], "W1", "D2", "VDDC", "VDDC"),
        _device("MNO1", NHV, size["starve_sink"], "W1", "IBIAS", "VSSC", "VSSQ"),
        _device("MNO2", NHV, size["stage2"], "W2", "W1", "VSSC", "VSSQ"),
        _device("MPO2", PHV, size["starve_source"], "W2", "PB", "VDDC", "VDDC"),
        _device("MPO3", PHV, size["driver_p"], "GN", "W2", "VDDC", "VDDC"),
        _device("MNO3", NHV, size["driver_n"], "GN", "W2", "VSSC", "VSSQ"),
    )
    return Cell("comp2", ("IN", "VOUTN", "GN", "VDDC", "VSSC", "VSSQ", "IBIAS"), items)


def switch_n(sizes):
    """NMOS pass switch from VOUTN to IN, its body on VSSQ, inside a substrate-tap guard ring."""
    size = sizes["switch_n"]["devices"]["switch"]
    device = _device("MSW", NHV, size, "VOUTN", "GN", "IN", "VSSQ")
    return Cell("switch_n", ("IN", "VOUTN", "GN", "VSSQ"), (device,), ring="VSSQ")


def switch_p(sizes):
    """PMOS pass switch in its own n-well on VOUTP, inside a substrate ring on VSSQ."""
    size = sizes["switch_p"]["devices"]["switch"]
    device = _device("MSW", PHV, size, "VOUTP", "GP", "IN", "VOUTP")
    return Cell("switch_p", ("IN", "VOUTP", "GP", "VSSQ"), (device,), ring="VSSQ")


# Pump diodes: anode, cathode
PUMP_DIODES = (("MD1", "GND", "FLYP"), ("MD2", "FLYP", "VDDQ"), ("MD3", "FLYN", "GND"), ("MD4", "VSSQ", "FLYN"))


def quadrupler(sizes):
    """Two Greinacher pumps of diode-connected transistors; the flying and storage capacitors are outside."""
    size = sizes["quadrupler"]["devices"]["diode"]
    model, polarity, body = size["model"], size["polarity"], size["body"]
    devices = []
    for name, anode, cathode in PUMP_DIODES:
        gate = anode if polarity > 0 else cathode
        source = cathode if polarity > 0 else anode
        devices.append(_device(name, model, size, gate, gate, source, "VSSQ" if body == "substrate" else gate))
    return Cell("quadrupler", ("GND", "FLYP", "FLYN", "VDDQ", "VSSQ"), tuple(devices))


CELLS = {"comp1": comp1, "comp2": comp2, "switch_p": switch_p, "switch_n": switch_n, "quadrupler": quadrupler}
LAID_OUT = ("comp1", "switch_p")
