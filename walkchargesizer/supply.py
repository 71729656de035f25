# Supply study and quadrupler sizing
import math

from .errors import ToolError
from .kits import ROLES
from .pausedeck import PAUSE_SHORT_V
from .tables import Table, clip

# Pump load and conduction: 200 nA delivered in about a tenth of each cycle
PUMP_LOAD_A = 200e-9
CONDUCTION_FRACTION = 0.1

# The loaded bench's sink, and the share of its power that diode leakage may cost
LOAD_A = 22e-6
LEAKAGE_SHARE = 0.05

# Comparator bias and the drain-source margin that every device in the input stage keeps
UNIT_BIAS_A = 10e-9
SATURATION_MARGIN_V = 0.1
START_PEAK_V = 0.4

FINGER_UM = 10.0
DIODE_WIDTHS_UM = (10.0, 20.0, 50.0, 100.0, 200.0, 400.0)
RAIL_ITERATIONS = 200
RAIL_TOLERANCE_V = 1e-4


# Pump diodes: anode, cathode, and the node that moves with IN
DIODES = (("D1", "GND", "FLYP"), ("D2", "FLYP", "VDDQ"), ("D3", "FLYN", "GND"), ("D4", "VSSQ", "FLYN"))


def peak_current_a(load_a, conduction_fraction):
    """Pump current while a diode conducts."""
    return load_a / conduction_fraction


def pump_rail_v(peak_v, first_drop_v, second_drop_v):
    """Output of one Greinacher pump: the flying node swings 2 Vpk, less the two drops."""
    return max(0.0, 2 * peak_v - first_drop_v - second_drop_v)


def leakage_limit_a(load_a, output_v, share, peak_v):
    """Reverse leakage of one diode whose four copies cost share of the load power (4 I0 Vpk)."""
    return share * load_a * output_v / (4 * peak_v)


class Devices:
    """The kit's tables at one corner, read once, by device or by role."""

    def __init__(self, folder, corner, kit):
        self.folder, self.corner, self.kit, self.found = folder, corner, kit, {}

    def __getitem__(self, name):
        device = self.kit.device(name) if name in ROLES else name
        if device not in self.found:
            self.found[device] = Table.load(self.folder, device, self.corner)
        return self.found[device]

    def part(self, name):
        return self.kit.part(self.kit.device(name) if name in ROLES else name)


def conducting_vsb(role, body, vddq, vssq, drops):
    """Body bias of a pump diode while it conducts; a body on the gate is forward-biased by the drop."""
    if body == "gate":
        return -drops[role]
    source = {"D1": -drops["D1"], "D2": vddq, "D3": 0.0, "D4": vssq - drops["D4"]}[role]
    return max(0.0, source - vssq)


def diode_vgs_at_most(table, current_a, width, length, vsb=0.0, fingers=1):
    """VGS of a diode-connected device, or the table's first VGS where the current lies below it.

    The first point is an upper bound there, so a headroom read from it errs on the safe side.
    """
    first = table.diode(width, length, float(table.diode_vgs[0]), vsb=vsb, fingers=fingers)["id"]
    if current_a < first:
        return float(table.diode_vgs[0])
    return table.vgs_at(current_a, width, length, vsb=vsb, fingers=fingers)


def diode_drop_v(table, size, current_a, vsb):
    width, length = size
    return table.vgs_at(current_a, width, length, vsb=vsb, fingers=int(round(width / FINGER_UM)))


def reverse_bias(role, body, peak_v, vddq, vssq, drops):
    """Largest reverse voltage of a pump diode over a cycle, and its body bias then.

    Reversed, the anode is the source of an NMOS, so a substrate diode's VSB is its anode
    above VSSQ at that moment.
    """
    anode, reverse = {
        "D1": (0.0, 2 * peak_v - drops["D1"]),
        "D2": (-drops["D1"], vddq + drops["D1"]),
        "D3": (vssq - drops["D4"], drops["D4"] - vssq),
        "D4": (vssq, drops["D3"] - vssq),
    }[role]
    return reverse, (max(0.0, anode - vssq) if body == "substrate" else 0.0)


def reverse_leakage_a(way, table, size, role, reverse_v, vsb):
    """Leakage of a reversed pump diode: VGS = 0 at the reverse voltage."""
    width, length = size
    reverse_v = clip(reverse_v, table.vds)
    return table.point(width, length, 0.0, reverse_v, vsb=vsb, fingers=int(round(width / FINGER_UM)))["id"]


def role_sizes(size):
    """Each pump diode's (W, L): one size for all four, or a size for each role."""
    if isinstance(size, dict):
        if set(size) != {"D1", "D2", "D3", "D4"}:
            raise ToolError(f"pump diode sizes need the roles D1 to D4, not {', '.join(sorted(size))}")
        return size
    return dict.fromkeys(("D1", "D2", "D3", "D4"), tuple(size))


def rails(way, devices, peak_v, size, load_a=PUMP_LOAD_A):
    """VDDQ, VSSQ and the four drops at the pump's peak current, with each diode at its real body bias.

    size is one (W, L) for all four diodes, or a dict of one for each role.

    Each pump carries the load and the leakage of its two reversed diodes, read at half their
    largest reverse voltage, in a tenth of the cycle.
    """
    table = devices[way.diode]
    sizes = role_sizes(size)
    vddq, vssq = pump_rail_v(peak_v, 0.1, 0.1), -pump_rail_v(peak_v, 0.1, 0.1)
    drops = dict.fromkeys(("D1", "D2", "D3", "D4"), 0.1)
    for _ in range(RAIL_ITERATIONS):
        leakage = {}
        for role in drops:
            reverse, vsb = reverse_bias(role, way.body, peak_v, vddq, vssq, drops)
            leakage[role] = reverse_leakage_a(way, table, sizes[role], role, reverse / 2, vsb)
        positive = peak_current_a(load_a + leakage["D1"] + leakage["D2"], CONDUCTION_FRACTION)
        negative = peak_current_a(load_a + leakage["D3"] + leakage["D4"], CONDUCTION_FRACTION)
        current = {"D1": positive, "D2": positive, "D3": negative, "D4": negative}
        # Early steps may pass through body biases beyond the table; the settled point may not
        low, high = float(table.vsb[0]), float(table.vsb[-1])
        new = {role: diode_drop_v(table, sizes[role], current[role],
                                  min(high, max(low, conducting_vsb(role, way.body, vddq, vssq, drops))))
               for role in drops}
        next_vddq = pump_rail_v(peak_v, new["D1"], new["D2"])
        next_vssq = -pump_rail_v(peak_v, new["D3"], new["D4"])
        settled = abs(next_vddq - vddq) < RAIL_TOLERANCE_V and abs(next_vssq - vssq) < RAIL_TOLERANCE_V
        vddq, vssq, drops = 0.5 * (vddq + next_vddq), 0.5 * (vssq + next_vssq), new
        if settled:
            for role in drops:
                vsb = conducting_vsb(role, way.body, vddq, vssq, drops)
                if vsb > high:
                    raise ToolError(f"{way.diode}: VSB = {vsb:.3g} of {role} at {peak_v:g} V peak is outside the "
                                    f"table ({low:g} to {high:g})")
            return {"vddq_v": vddq, "vssq_v": vssq, "drops_v": drops, "leakage_a": leakage}
    raise ToolError(f"the rails of way {way.name} did not settle in {RAIL_ITERATIONS} steps at {peak_v} V peak")


def comp1_headroom_v(stage, devices, peak_v, vddq, vssq):
    """Margin of comp1's input stage below VDDQ at a common mode of the peak."""
    common = peak_v
    margin = math.inf
    if stage.follower_n:
        follower = devices[stage.follower_n]
        shift = follower.vgs_at(UNIT_BIAS_A, FINGER_UM, 3.0, vds=SATURATION_MARGIN_V * 2, vsb=max(0.0, common - 0.4 - vssq))
        common -= shift
        margin = vddq - common - SATURATION_MARGIN_V
    width, length = stage.comp1_size
    table = devices[stage.comp1]
    fingers = int(round(width / FINGER_UM))
    if stage.common_gate:
        vgs = diode_vgs_at_most(table, UNIT_BIAS_A, width, length, vsb=max(0.0, common - vssq), fingers=fingers)
        need = vgs + SATURATION_MARGIN_V
    else:
        vgs = table.vgs_at(UNIT_BIAS_A / 2, width, length, vds=2 * SATURATION_MARGIN_V, vsb=max(0.0, common - 0.5 - vssq),
                           fingers=fingers)
        need = 2 * SATURATION_MARGIN_V - vgs
    return min(margin, vddq - common - need)


def comp2_headroom_v(stage, devices, peak_v, vddq, vssq):
    """Margin of comp2's PMOS pair and its diode loads above VSSQ at a common mode of minus the peak."""
    common = -peak_v
    margin = math.inf
    if stage.follower_p:
        shift = devices[stage.follower_p].vgs_at(UNIT_BIAS_A, FINGER_UM, 3.0, vds=SATURATION_MARGIN_V * 2)
        common += shift
        margin = common - vssq - SATURATION_MARGIN_V
    width, length = stage.comp2_size
    fingers = int(round(width / FINGER_UM))
    vsg = devices[stage.comp2_pair].vgs_at(UNIT_BIAS_A / 2, width, length, vds=2 * SATURATION_MARGIN_V, fingers=fingers)
    load_width, load_length = stage.comp2_load_size
    load = diode_vgs_at_most(devices[stage.comp2_load], UNIT_BIAS_A / 2, load_width, load_length)
    below = (common + vsg - SATURATION_MARGIN_V) - (vssq + load)
    above = vddq - (common + vsg) - SATURATION_MARGIN_V
    return min(margin, below, above)


def terminal_voltages(kit, way, peak_v, result):
    """Largest voltage across two terminals of a pump diode over a cycle, and where."""
    vddq, vssq, drops = result["vddq_v"], result["vssq_v"], result["drops_v"]
    swings = {"FLYP": (-drops["D1"], 2 * peak_v - drops["D1"]), "FLYN": (drops["D3"] - 2 * peak_v, drops["D3"])}
    fixed = {"GND": 0.0, "VDDQ": vddq, "VSSQ": vssq}
    polarity = kit.part(way.diode).polarity
    largest, where = 0.0, ""
    for role, anode, cathode in DIODES:
        moving = anode if anode in swings else cathode
        for position in swings[moving]:
            nodes = dict(fixed, **{moving: position})
            gate = nodes[anode] if polarity > 0 else nodes[cathode]
            source = nodes[cathode] if polarity > 0 else nodes[anode]
            body = vssq if way.body == "substrate" else gate
            terminals = (gate, source, body)
            spread = max(terminals) - min(terminals)
            if spread > largest:
                largest, where = spread, f"{role} ({way.diode})"
    return largest, where


def stage_rating_v(kit, stage):
    """The input stages sit between the rails, so the span across them meets their lowest rating."""
    return min(kit.part(device).rating_v for device in (stage.comp1, stage.comp2_pair, stage.comp2_load,
                                               stage.follower_n or stage.comp1, stage.follower_p or stage.comp2_pair))


def leakage_a(way, devices, peak_v, size, result):
    """Worst reverse leakage of the four diodes at their largest reverse voltage."""
    table = devices[way.diode]
    sizes = role_sizes(size)
    worst_leak = 0.0
    for role in result["drops_v"]:
        reverse, vsb = reverse_bias(role, way.body, peak_v, result["vddq_v"], result["vssq_v"], result["drops_v"])
        worst_leak = max(worst_leak, reverse_leakage_a(way, table, sizes[role], role, reverse, vsb))
    return worst_leak


def evaluate(kit, way, tables, peak_v, size):
    """Every figure of one way at one diode size: corners by peak."""
    figures = {}
    for corner, devices in tables.items():
        for peak in (peak_v, START_PEAK_V):
            result = rails(way, devices, peak, size)
            comp1 = comp1_headroom_v(way.stage, devices, peak, result["vddq_v"], result["vssq_v"])
            comp2 = comp2_headroom_v(way.stage, devices, peak, result["vddq_v"], result["vssq_v"])
            largest, where = terminal_voltages(kit, way, peak, result)
            figures.setdefault(corner, {})[f"{peak:g}"] = {
                "vddq_v": round(result["vddq_v"], 4), "vssq_v": round(result["vssq_v"], 4),
                "drops_v": {role: round(value, 4) for role, value in result["drops_v"].items()},
                "comp1_headroom_v": round(comp1, 4), "comp2_headroom_v": round(comp2, 4),
                "largest_terminal_v": round(largest, 4), "largest_at": where,
                "span_v": round(result["vddq_v"] - result["vssq_v"], 4),
            }
    return figures


def window(way, tables, peak_v, output_v):
    """Diode sizes whose leakage at ff_hot fits the budget and whose rails close headroom at ss_cold."""
    limit = leakage_limit_a(LOAD_A, output_v, LEAKAGE_SHARE, peak_v)
    table = tables["tt"][way.diode]
    candidates = []
    for length in table.lengths_um:
        for width in DIODE_WIDTHS_UM:
            size = (width, float(length))
            try:
                hot = rails(way, tables["ff_hot"], peak_v, size)
                leak = leakage_a(way, tables["ff_hot"], peak_v, size, hot)
                if leak > limit:
                    candidates.append({"w_um": width, "l_um": float(length), "leakage_a": leak,
                                       "headroom_ss_cold_v": -math.inf, "inside": False})
                    continue
                cold = rails(way, tables["ss_cold"], peak_v, size)
                headroom = min(comp1_headroom_v(way.stage, tables["ss_cold"], peak_v, cold["vddq_v"], cold["vssq_v"]),
                               comp2_headroom_v(way.stage, tables["ss_cold"], peak_v, cold["vddq_v"], cold["vssq_v"]))
            except ToolError:
                # A size whose bias points leave the tables is outside the window
                continue
            candidates.append({"w_um": width, "l_um": float(length), "leakage_a": leak, "headroom_ss_cold_v": headroom,
                               "inside": leak <= limit and headroom >= 0})
    if not candidates:
        raise ToolError(f"no diode size of way {way.name} stays inside the device tables")
    return limit, candidates


def choose_size(candidates):
    """Inside the window, the size with the most headroom at ss_cold; outside it, the least leakage."""
    inside = [candidate for candidate in candidates if candidate["inside"]]
    if inside:
        return max(inside, key=lambda candidate: (candidate["headroom_ss_cold_v"], -candidate["leakage_a"]))
    return min(candidates, key=lambda candidate: candidate["leakage_a"])


def pause_leakage_a(table, size, vssq_v):
    """Reverse leakage of the negative pump while motion pauses, from GND through D3 and D4 into VSSQ.

    Both diodes sit at VGS = 0. FLYN settles where their currents match, near VSSQ, since D4's
    source is VSSQ and it has no body bias; D3 then takes nearly the whole span with little body
    bias. One diode at VGS = 0, VSB = 0 across the whole span bounds the chain from above.
    """
    width, length = size
    return table.point(width, length, 0.0, clip(abs(vssq_v), table.vds), vsb=0.0, fingers=int(round(width / FINGER_UM)))["id"]


def narrow_negative_pump(kit, way, tables, peak_v, size, spans_needed=None):
    """The narrowest negative-pump diode, at the chosen length, whose rails keep both comparators'
    headroom, and the span that the reference needs (spans_needed, by corner), at every corner at
    the specification's peak.

    The negative pump's diodes leak from GND into VSSQ for as long as motion pauses, and the
    keep-off path passes that current on from VOUTN, so they are made as narrow as the headroom
    allows. D4 has no body bias while it conducts, so the negative pump has drop to spare.
    """
    for width in sorted(w for w in DIODE_WIDTHS_UM if w <= size[0]):
        sizes = {"D1": tuple(size), "D2": tuple(size), "D3": (width, size[1]), "D4": (width, size[1])}
        try:
            figures = evaluate(kit, way, tables, peak_v, sizes)
        except ToolError:
            continue
        peak = f"{peak_v:g}"
        if all(min(figures[corner][peak]["comp1_headroom_v"], figures[corner][peak]["comp2_headroom_v"]) >= 0
               and figures[corner][peak]["span_v"] >= (spans_needed or {}).get(corner, 0.0)
               for corner in figures):
            return (width, size[1]), figures
    raise ToolError(f"no negative-pump diode of way {way.name} keeps the comparators' headroom and the "
                    f"reference's span")


def worst(figures, peak, key):
    """Least value of a figure over the corners at one peak, with its corner."""
    corner = min(figures, key=lambda name: figures[name][peak][key])
    return figures[corner][peak][key], corner


def judge(kit, way, figures, peak_v, window_open):
    """The study's rules: headroom at every corner, ratings at every corner, and a diode window."""
    peak = f"{peak_v:g}"
    comp1, corner1 = worst(figures, peak, "comp1_headroom_v")
    comp2, corner2 = worst(figures, peak, "comp2_headroom_v")
    hottest = max(figures, key=lambda name: figures[name][peak]["largest_terminal_v"])
    largest = figures[hottest][peak]["largest_terminal_v"]
    widest = max(figures, key=lambda name: figures[name][peak]["span_v"])
    span = figures[widest][peak]["span_v"]
    rating, stage_rating = kit.part(way.diode).rating_v, stage_rating_v(kit, way.stage)
    reasons = []
    if comp1 < 0:
        reasons.append(f"comp1 lacks {-comp1 * 1000:.0f} mV of headroom at {corner1}")
    if comp2 < 0:
        reasons.append(f"comp2 lacks {-comp2 * 1000:.0f} mV of headroom at {corner2}")
    if largest > rating:
        reasons.append(f"{largest:.3f} V across {figures[hottest][peak]['largest_at']} at {hottest} exceeds {rating} V")
    if span > stage_rating:
        reasons.append(f"the {span:.3f} V span at {widest} exceeds the input stage's {stage_rating} V")
    if not window_open:
        reasons.append("the diode window is empty")
    start = f"{START_PEAK_V:g}"
    start_span = min(figures[name][start]["span_v"] for name in figures)
    return {"passes": not reasons, "reasons": reasons, "least_headroom_v": round(min(comp1, comp2), 4),
            "start_span_v": round(start_span, 4),
            "largest_terminal_v": round(largest, 4), "rating_v": rating, "span_v": round(span, 4),
            "stage_rating_v": stage_rating}


def study(kit, folder, limits, spans_needed=None):
    """Every way of the kit, sized and judged, and the choice. spans_needed, by corner, is the
    span that the reference needs, where the kit's reference is sized."""
    peak_v = limits.vdd("tt")
    output_v = float(limits.rows["loaded_output"]["min"])
    tables = {corner: Devices(folder, corner, kit) for corner in limits.corners}
    if not {"tt", "ss_cold", "ff_hot"} <= set(tables):
        raise ToolError("the supply study needs the corners tt, ss_cold and ff_hot")
    ways = {}
    for way in kit.ways:
        limit, candidates = window(way, tables, peak_v, output_v)
        chosen = choose_size(candidates)
        size = (chosen["w_um"], chosen["l_um"])
        try:
            figures = evaluate(kit, way, tables, peak_v, size)
        except ToolError as error:
            ways[way.name] = {"summary": way.summary, "diode": way.diode, "verdict": {
                "passes": False, "reasons": [f"a bias point leaves the tables: {error}"]}}
            continue
        verdict = judge(kit, way, figures, peak_v, any(candidate["inside"] for candidate in candidates))
        ways[way.name] = {
            "summary": way.summary, "diode": way.diode, "body": way.body, "stage": way.stage.name,
            "isolated": way.isolated,
            "size": {"w_um": size[0], "l_um": size[1], "nf": int(round(size[0] / FINGER_UM))},
            "leakage_ff_hot_a": chosen["leakage_a"], "leakage_limit_a": limit,
            "window": [{key: candidate[key] for key in ("w_um", "l_um", "inside")} for candidate in candidates
                       if candidate["inside"]],
            "figures": figures, "verdict": verdict,
        }
    choice = choose_way(ways)
    chosen = ways[choice["chosen"]]
    if choice["chosen_passes"]:
        way = next(way for way in kit.ways if way.name == choice["chosen"])
        size = (chosen["size"]["w_um"], chosen["size"]["l_um"])
        negative, figures = narrow_negative_pump(kit, way, tables, peak_v, size, spans_needed)
        chosen["negative_size"] = {"w_um": negative[0], "l_um": negative[1], "nf": int(round(negative[0] / FINGER_UM))}
        chosen["figures_equal_widths"] = chosen["figures"]
        chosen["figures"] = figures
        # The choice was made on equal widths; the record's verdict is the narrowed quadrupler's
        chosen["verdict_equal_widths"] = chosen["verdict"]
        chosen["verdict"] = judge(kit, way, figures, peak_v, True)
        chosen["pause_leakage_ff_hot_a"] = {
            f"{peak_v:g}": pause_leakage_a(tables["ff_hot"][way.diode], negative, -(peak_v - PAUSE_SHORT_V))}
    return {"peak_v": peak_v, "ways": ways, **choice}


def choose_way(ways):
    """The passing way with the widest span at the start peak, one without an isolated well first.

    The rules already hold every passing way at 0.7 V, and the block must also start at
    0.4 V, where the comparators have least room, so the span that the pumps give there at
    their worst corner decides. An isolated well costs area and a layout that signoff's LVS
    must accept, so it is taken only when no other way passes. With none passing, the way
    with the most headroom at 0.7 V is carried on.
    """
    passing = [name for name, way in ways.items() if way["verdict"]["passes"]]
    plain = [name for name in passing if not ways[name]["isolated"]]
    if passing:
        pool = plain or passing
        best = max(pool, key=lambda name: (ways[name]["verdict"]["start_span_v"],
                                           ways[name]["verdict"]["least_headroom_v"]))
        return {"chosen": best, "chosen_passes": True}
    pool = [name for name, way in ways.items() if "figures" in way]
    if not pool:
        raise ToolError("no way of powering the comparators could be evaluated")
    best = max(pool, key=lambda name: ways[name]["verdict"]["least_headroom_v"])
    return {"chosen": best, "chosen_passes": False}


def quadrupler_sizes(kit, study):
    """The chosen way's diode size, and the table of predicted rails that later benches read."""
    name = study["chosen"]
    way = study["ways"][name]
    if not way["window"]:
        raise ToolError(f"the diode window of the chosen way {name} is empty: no size meets both the leakage "
                        f"limit of {way['leakage_limit_a'] * 1e9:.0f} nA at ff_hot and the headroom at ss_cold")
    diode = dict(way["size"], model=way["diode"], body=way["body"],
                 polarity=kit.part(way["diode"]).polarity)
    diode = {"w": diode.pop("w_um"), "l": diode.pop("l_um"), **diode}
    devices = {"diode": diode}
    if "negative_size" in way:
        negative = way["negative_size"]
        devices["diode_negative"] = dict(diode, w=negative["w_um"], l=negative["l_um"], nf=negative["nf"])
    rails = {corner: {peak: {"predicted": {"vddq_v": figure["vddq_v"], "vssq_v": figure["vssq_v"],
                                           "drops_v": figure["drops_v"]}}
                      for peak, figure in peaks.items()}
             for corner, peaks in way["figures"].items()}
    return {"supply": study, "quadrupler": {"way": name, "devices": devices}, "rails": rails}


def chosen_pumps(kit, quadrupler):
    """The chosen way and each pump diode's (W, L) from the quadrupler's sizes."""
    way = next((way for way in kit.ways if way.name == quadrupler["way"]), None)
    if way is None:
        raise ToolError(f"kit {kit.name} has no supply way {quadrupler['way']!r}")
    found = quadrupler["devices"]
    negative = found.get("diode_negative", found["diode"])
    positive = (found["diode"]["w"], found["diode"]["l"])
    return way, {"D1": positive, "D2": positive, "D3": (negative["w"], negative["l"]),
                 "D4": (negative["w"], negative["l"])}
