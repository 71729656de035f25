# Cell descriptions
import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    """One device by its role (walkchargesizer.kits.ROLES); choice names the device of a role
    that sizing chooses, the pump diode."""
    name: str
    role: str
    w: float
    l: float
    nf: int
    d: str
    g: str
    s: str
    b: str
    choice: str = ""

    @property
    def finger_width(self):
        return round(self.w / self.nf, 3)

    def terminals(self):
        """The device's nets by terminal; a resistor has no gate."""
        return {name: net for name, net in (("d", self.d), ("g", self.g), ("s", self.s), ("b", self.b)) if net}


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


NVT = "native"
RESISTOR = "resistor"
NHV = "nmos"
PHV = "pmos"
PUMP = "pump_diode"

# The pull devices that hold each switch's gate on its output when IN is far from it, and the
# devices of the comparators' output stages that IN gates
PULL = {"pull_up": {"w": 4.0, "l": 0.5, "nf": 1}, "pull_down": {"w": 2.0, "l": 0.5, "nf": 1}}
GATED = {"comp1": {"w": 4.0, "l": 0.5, "nf": 1}, "comp2": {"w": 8.0, "l": 0.5, "nf": 1}}


def _device(name, role, size, d, g, s, b, choice=""):
    if size is None:
        return None
    return Device(name, role, size["w"], size["l"], size.get("nf", 1), d, g, s, b, choice)


def hysteresis(size, *devices):
    """The hysteresis finger and its switch, on a kit whose sizes hold them."""
    return devices if "load_hysteresis" in size else ()


def pullup(size, *devices):
    """comp2's pull-up limit, on a kit whose sizes hold one."""
    return devices if "pullup_limit" in size else ()


def gated(comparator):
    return GATED[comparator]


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
        # While switch_p is open GP is high, and the finger MNL3 pulls D2 harder, so IN must rise
        # further before comp1 closes the switch than it falls before comp1 opens it. GP, not W1,
        # switches the finger: W1 may stall short of its swing while W2 and GP flip, and the
        # switch then chatters with the finger still in (design review entry 58)
        *hysteresis(size, _device("MNL3", NHV, size.get("load_hysteresis"), "DH", "D1", "VSSC", "VSSQ"),
                    _device("MNH", NHV, size.get("hysteresis_switch"), "D2", "GP", "DH", "VSSQ")),
        _device("MPO1", PHV, size["starve_source"], "W1", "PB", "VDDC", "VDDC"),
        _device("MNO1", NHV, size["stage1"], "W1", "D2", "VSSC", "VSSQ"),
        _device("MPO2", PHV, size["stage2"], "W2", "W1", "VDDC", "VDDC"),
        _device("MNO2", NHV, size["starve_sink"], "W2", "IBIAS", "VSSC", "VSSQ"),
        # The driver lifts GP to VOUTP, where switch_p is off with no gate drive, from its own n-well
        # on VOUTP, and pulls it down only through a device gated by IN, so that switch_p cannot
        # close while IN rests far below VOUTP
        _device("MPO3", PHV, size["driver_p"], "GP", "W2", "VOUTP", "VOUTP"),
        _device("MNO3", NHV, size["driver_n"], "GP", "W2", "GX", "VSSQ"),
        _device("MNG", NHV, gated("comp1"), "GX", "IN", "VSSC", "VSSQ"),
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
        # The mirror image: while switch_n is open GN is low and MPL3 lifts D2 harder
        *hysteresis(size, _device("MPL3", PHV, size.get("load_hysteresis"), "DH", "D1", "VDDC", "VDDC"),
                    _device("MPH", PHV, size.get("hysteresis_switch"), "D2", "GN", "DH", "VDDC")),
        _device("MPO1", PHV, size["stage1"], "W1", "D2", "VDDC", "VDDC"),
        _device("MNO1", NHV, size["starve_sink"], "W1", "IBIAS", "VSSC", "VSSQ"),
        _device("MNO2", NHV, size["stage2"], "W2", "W1", "VSSC", "VSSQ"),
        _device("MPO2", PHV, size["starve_source"], "W2", "PB", "VDDC", "VDDC"),
        # The mirror image: GN falls to VOUTN, and rises only through a device gated by IN. GN's
        # pull-up draws from VDDC, so on a kit without hysteresis, where the loop chatters, MPS
        # also bounds it to a few units of bias (design review entry 58)
        *pullup(size, _device("MPS", PHV, size.get("pullup_limit"), "GS", "PB", "VDDC", "VDDC")),
        _device("MPO3", PHV, size["driver_p"], "GN", "W2", "GX", "VDDC"),
        _device("MPG", PHV, gated("comp2"), "GX", "IN", "GS" if "pullup_limit" in size else "VDDC", "VDDC"),
        _device("MNO3", NHV, size["driver_n"], "GN", "W2", "VOUTN", "VSSQ"),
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
NEGATIVE_PUMP = ("MD3", "MD4")


def quadrupler(sizes):
    """Two Greinacher pumps of diode-connected transistors; the flying and storage capacitors are outside."""
    found = sizes["quadrupler"]["devices"]
    devices = []
    for name, anode, cathode in PUMP_DIODES:
        # The negative pump's diodes may be narrower (Supply study, negative pump)
        size = found.get("diode_negative", found["diode"]) if name in NEGATIVE_PUMP else found["diode"]
        devices.append(pump_diode(name, size, anode, cathode, found["diode"]))
    return Cell("quadrupler", ("GND", "FLYP", "FLYN", "VDDQ", "VSSQ"), tuple(devices))


def pump_diode(name, size, anode, cathode, pump):
    """A diode-connected device of the pump diodes' kind: an NMOS has its gate on the anode, a PMOS
    on the cathode, and the body is VSSQ on the substrate or else the gate."""
    gate = anode if pump["polarity"] > 0 else cathode
    source = cathode if pump["polarity"] > 0 else anode
    body = "VSSQ" if pump["body"] == "substrate" else gate
    return _device(name, PUMP, size, gate, gate, source, body, pump["model"])


def reference(sizes):
    """Beta multiplier in weak inversion with a start-up native, and one PMOS output for each
    comparator's IBIAS. The resistor's body is the substrate, VSSQ."""
    size = sizes["reference"]["devices"]
    resistor = size["resistor"]
    items = (
        _device("MN1", NHV, size["core"], "NG", "NG", "VSSC", "VSSQ"),
        _device("MN2", NHV, size["core_wide"], "NP", "NG", "NR", "VSSQ"),
        Device("RR", RESISTOR, resistor["w"], resistor["l"], 1, "NR", "", "VSSC", "VSSQ"),
        _device("MP1", PHV, size["mirror"], "NG", "NP", "VDDC", "VDDC"),
        _device("MP2", PHV, size["mirror"], "NP", "NP", "VDDC", "VDDC"),
        _device("MP3", PHV, size["output"], "IBIAS1", "NP", "VDDC", "VDDC"),
        _device("MP4", PHV, size["output"], "IBIAS2", "NP", "VDDC", "VDDC"),
    )
    if "startup" in size:
        # Off once NG sits one VGS above VSSC; with no current it pulls NP down and NG up
        items += (_device("MS", NVT, size["startup"], "NP", "VSSC", "NG", "VSSQ"),)
    else:
        # SX rests on VSSC, so MS feeds NG until the mirror's copy MPS lifts SX to VDDC
        items += (
            _device("MS", PHV, size["startup_switch"], "NG", "SX", "VDDC", "VDDC"),
            _device("MPS", PHV, size["startup_sense"], "SX", "NP", "VDDC", "VDDC"),
            _device("MNS", NHV, size["startup_pull"], "SX", "VSSC", "VSSC", "VSSQ"),
            _device("MCS", NHV, size["startup_hold"], "VSSC", "SX", "VSSC", "VSSQ"),
        )
    return Cell("reference", ("VDDC", "VSSC", "VSSQ", "IBIAS1", "IBIAS2"), items)


def keepoff(sizes):
    """The keep-off path: a diode of the pump diodes' kind, with their body connection, from VOUTP
    into VDDQ and a thick NMOS from VSSQ into VOUTN, each diode-connected, and the pull devices that
    hold each switch's gate on its output while IN rests far from it, with no bias."""
    size = sizes["keepoff"]["devices"]
    items = (
        pump_diode("MKP", size["positive"], "VOUTP", "VDDQ", sizes["quadrupler"]["devices"]["diode"]),
        _device("MKN", NHV, size["negative"], "VSSQ", "VSSQ", "VOUTN", "VSSQ"),
        _device("MPU", PHV, PULL["pull_up"], "GP", "IN", "VOUTP", "VOUTP"),
        _device("MPD", NHV, PULL["pull_down"], "GN", "IN", "VOUTN", "VSSQ"),
    )
    return Cell("keepoff", ("IN", "VOUTP", "VOUTN", "GP", "GN", "VDDQ", "VSSQ"), items)


def clamp(sizes):
    """A stack of diode-connected PMOS from VDDQ to VSSQ, each in its own n-well on its source."""
    size = sizes["clamp"]["devices"]
    count = size["count"]
    nodes = ["VDDQ"] + [f"C{index}" for index in range(1, count)] + ["VSSQ"]
    items = tuple(_device(f"MC{index}", PHV, size["diode"], nodes[index + 1], nodes[index + 1], nodes[index],
                          nodes[index]) for index in range(count))
    return Cell("clamp", ("VDDQ", "VSSQ"), items)


CELLS = {"comp1": comp1, "comp2": comp2, "switch_p": switch_p, "switch_n": switch_n, "quadrupler": quadrupler,
         "reference": reference, "keepoff": keepoff, "clamp": clamp}
