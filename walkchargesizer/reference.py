# Sizing of the four-transistor subthreshold reference
import math

from . import tables
from .errors import ToolError
from .physics import thermal_voltage_v
from .tables import clip

# Roles of the reference's devices
NMOS = "nmos"
PMOS = "pmos"
NATIVE = "native"

# The wide device is K fingers of the diode's size, so that the two match finger for finger
K = 8
CORE = {"w": 5.0, "l": 5.0, "nf": 1}
# The PMOS mirror is wide for a small VSG, since the reference must run on the narrowest span
# that the pumps give at ss_cold, and long enough to match its outputs within a few percent
MIRROR = {"w": 20.0, "l": 10.0, "nf": 2}
# The start-up native is narrow and long, so that it passes a nanoamp or so at VGS = 0
STARTUP = {"w": 1.0, "l": 20.0, "nf": 1}
# A kit without a native starts the reference through a thick PMOS from VDDC into the diode's
# gate. Its gate, SX, rests on VSSC through a MOS capacitor and a pull-down at VGS = 0, and a
# narrow copy of the mirror lifts it to VDDC once the reference runs. The capacitor outweighs the
# start-up device's own gate, which would otherwise drag SX up with VDDC as the pumps ramp.
THICK_STARTUP = {"startup_switch": {"w": 1.0, "l": 10.0, "nf": 1}, "startup_sense": {"w": 1.0, "l": 10.0, "nf": 1},
                 "startup_pull": {"w": 3.0, "l": 0.45, "nf": 1}, "startup_hold": {"w": 10.0, "l": 5.0, "nf": 1}}
# VDS at which the wide NMOS and the mirror devices are read: in saturation in weak inversion
SATURATED_V = 0.4
MARGIN_V = 0.1
LOWEST_A, HIGHEST_A = 1e-10, 1e-6


def hand_current_a(temp_c, k, resistance_ohm):
    """Current of a weak-inversion beta multiplier whose wide device has its body on the rail:
    I R = (kT/q) ln K, since the slope factor drops out when the source moves against the body."""
    if k <= 1 or resistance_ohm <= 0:
        raise ToolError("the reference needs K above one and a positive resistance")
    return thermal_voltage_v(temp_c) * math.log(k) / resistance_ohm


def core_drop_v(nmos, current_a, resistance_ohm, k=K, core=CORE):
    """VGS of the diode less VGS of the wide device and the drop across the resistor: zero at
    the reference's operating point. The wide device's source sits I R above its body."""
    vgs_diode = nmos.vgs_at(current_a, core["w"], core["l"], vds=None)
    vgs_wide = nmos.vgs_at(current_a, core["w"] * k, core["l"], vds=SATURATED_V, vsb=current_a * resistance_ohm,
                           fingers=k)
    return vgs_diode - vgs_wide - current_a * resistance_ohm


def current_at_a(nmos, resistance_ohm, k=K, core=CORE):
    """The operating current for a resistance, found by bisection in log current."""
    # The wide device's body bias, I R, stays inside the table
    highest = min(HIGHEST_A, float(nmos.vsb[-1]) / resistance_ohm)
    low, high = math.log(LOWEST_A), math.log(highest)
    if core_drop_v(nmos, math.exp(low), resistance_ohm, k, core) <= 0:
        raise ToolError(f"the reference has no operating point above {LOWEST_A:g} A with {resistance_ohm:.4g} ohm")
    if core_drop_v(nmos, math.exp(high), resistance_ohm, k, core) >= 0:
        raise ToolError(f"the reference has no operating point below {highest:g} A with {resistance_ohm:.4g} ohm")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if core_drop_v(nmos, math.exp(middle), resistance_ohm, k, core) > 0:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def resistance_for_ohm(nmos, current_a, k=K, core=CORE):
    """The resistance that sets a current: R = (VGS1 - VGS2) / I, with VSB2 = I R in a fixed point."""
    resistance = hand_current_a(nmos.temp, k, 1.0) / current_a
    for _ in range(50):
        new = resistance + core_drop_v(nmos, current_a, resistance, k, core) / current_a
        if new <= 0:
            raise ToolError(f"the reference's core gives no drop for the resistor at {current_a:g} A")
        if abs(new - resistance) < 1e-6 * resistance:
            return new
        resistance = new
    raise ToolError("the reference's resistance did not settle")


def resistor_length_um(folder, corner, resistance_ohm):
    """Length of the kit's resistor, at its drawn width, for a resistance at one corner."""
    fixed = tables.resistor_ohm(folder, corner, 0.0)
    per_um = tables.resistor_ohm(folder, corner, 1.0) - fixed
    return (resistance_ohm - fixed) / per_um


def span_needed_v(nmos, pmos, current_a, resistance_ohm, k=K, core=CORE, mirror=MIRROR):
    """Least VDDC - VSSC at which both branches keep MARGIN_V across their current sources: the
    PMOS diode over the wide device and the resistor, and the NMOS diode under the PMOS source."""
    vsg = pmos.vgs_at(current_a, mirror["w"], mirror["l"], vds=None, fingers=mirror["nf"])
    vgs = nmos.vgs_at(current_a, core["w"], core["l"], vds=None)
    return max(vsg + MARGIN_V + current_a * resistance_ohm, vgs + MARGIN_V)


def startup_leak_a(native, vgs_diode_v, vds_v, size=STARTUP):
    """Current of the start-up native once the reference runs: its gate on VSSC, its source on the
    NMOS diode's gate, so VGS = -VGS1 and VSB = VGS1. The table's lowest VGS bounds it from above."""
    return native.point(size["w"], size["l"], clip(-vgs_diode_v, native.vgs), clip(vds_v, native.vds),
                        vsb=clip(vgs_diode_v, native.vsb))["id"]


def thick_startup_leak_a(nmos, pmos, vgs_diode_v, span_v, sizes=THICK_STARTUP):
    """Current of the thick-oxide start-up once the reference runs: the PMOS switch at VSG = 0 with
    the span less the diode's VGS across it, and the pull-down at VGS = 0 across the whole span."""
    switch, pull = sizes["startup_switch"], sizes["startup_pull"]
    switch_a = pmos.point(switch["w"], switch["l"], 0.0, clip(span_v - vgs_diode_v, pmos.vds), fingers=switch["nf"])["id"]
    pull_a = nmos.point(pull["w"], pull["l"], 0.0, clip(span_v, nmos.vds), fingers=pull["nf"])["id"]
    return switch_a + pull_a


def operating_points(limits, devices, folder, unit_a):
    """The resistance and resistor length that set unit_a at tt, and at every corner that corner's
    resistance, the current there and the span that the reference needs."""
    resistance = resistance_for_ohm(devices["tt"][NMOS], unit_a)
    length = resistor_length_um(folder, "tt", resistance)
    points = {}
    for corner in limits.corners:
        r_corner = tables.resistor_ohm(folder, corner, length)
        found = current_at_a(devices[corner][NMOS], r_corner)
        points[corner] = {"resistance_ohm": r_corner, "current_a": found,
                          "span_v": span_needed_v(devices[corner][NMOS], devices[corner][PMOS], found, r_corner)}
    return resistance, length, points


def spans_needed_v(limits, devices, folder, unit_a):
    """The span that the reference needs at every corner, for the supply study's choice of the
    negative pump, at the largest unit current that the sizing step may give it."""
    _, _, points = operating_points(limits, devices, folder, unit_a)
    return {corner: point["span_v"] for corner, point in points.items()}


def size_reference(limits, devices, folder, unit_a, rails, width_um):
    """The reference for a current of unit_a at tt, with its current and needed span at every corner."""
    resistance, length, points = operating_points(limits, devices, folder, unit_a)
    peak = f"{limits.vdd('tt'):g}"
    native = devices["tt"].kit.has(NATIVE)
    current, need, headroom, hand, leak = {}, {}, {}, {}, {}
    for corner, spec_corner in limits.corners.items():
        nmos, pmos = devices[corner][NMOS], devices[corner][PMOS]
        point = points[corner]
        found = current[corner] = point["current_a"]
        hand[corner] = hand_current_a(spec_corner["temp"], K, point["resistance_ohm"])
        need[corner] = point["span_v"]
        rail = rails[corner][peak]["predicted"]
        span = rail["vddq_v"] - rail["vssq_v"]
        headroom[corner] = span - need[corner]
        vgs1 = nmos.vgs_at(found, CORE["w"], CORE["l"], vds=None)
        vsg = pmos.vgs_at(found, MIRROR["w"], MIRROR["l"], vds=None, fingers=MIRROR["nf"])
        if native:
            leak[corner] = startup_leak_a(devices[corner][NATIVE], vgs1, span - vsg - vgs1)
        else:
            leak[corner] = thick_startup_leak_a(nmos, pmos, vgs1, span)
    startup = {"startup": dict(STARTUP)} if native else {name: dict(size) for name, size in THICK_STARTUP.items()}
    return {
        "devices": {"core": dict(CORE), "core_wide": {"w": CORE["w"] * K, "l": CORE["l"], "nf": K},
                    "mirror": dict(MIRROR), "output": dict(MIRROR), **startup,
                    "resistor": {"w": width_um, "l": round(length, 2)}},
        "resistance_ohm": {"tt": round(resistance)},
        "predictions": {
            "current_na": {corner: round(value * 1e9, 3) for corner, value in current.items()},
            "hand_current_na": {corner: round(value * 1e9, 3) for corner, value in hand.items()},
            "span_needed_v": {corner: round(value, 4) for corner, value in need.items()},
            "headroom_v": {corner: round(value, 4) for corner, value in headroom.items()},
            "startup_leak_na": {corner: round(value * 1e9, 5) for corner, value in leak.items()},
            "supply_units": 2,
        },
        "equations": {
            "resistor": "resistance_for_ohm: (VGS1 - VGS2) / I from the tables, the wide device's body on VSSQ",
            "current_na": "current_at_a: the operating point at each corner's resistance, from the tables",
            "hand_current_na": "hand_current_a: (kT/q) ln K / R",
            "span_needed_v": "span_needed_v: the PMOS diode, the wide device's margin and I R in one branch",
            "others": "fixed choices: K = 8 fingers of the diode's size, long PMOS mirrors, and a narrow long start-up "
                      "native or, on a kit without one, a thick PMOS start-up switch held on by a MOS capacitor "
                      "until a copy of the mirror lifts its gate",
        },
    }
