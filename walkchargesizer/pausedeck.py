# Pause bench parameters

# Import nothing outside the standard library here: signoff runs its command bench, which reads
# this module, with the system's Python

# The reference paper's waist peak (section III, jogger test), the most that any kit's largest
# input may be. The pause levels are the specification's peak and the kit's largest input, with
# the outputs stored 20 mV short of each.
WAIST_PEAK_V = 1.58
PAUSE_SHORT_V = 0.02
# Counts of the bench, fixed so that CI's CPU time is known
PAUSE_REST_S = 2.0
PAUSE_CYCLES = 3
# The bench's own largest step
PAUSE_STEP_S = 200e-6
# The cells that the bench instantiates
CELLS = ("quadrupler", "clamp", "keepoff", "reference", "comp1", "switch_p", "comp2", "switch_n")


def levels(sizes):
    """The pause levels of a sized block: the specification's peak and the kit's largest input."""
    ratings = sizes["ratings"]
    return ratings["peak_v"], ratings["largest_input_v"]


def presets(sizes, corner):
    """.ic lines of both pause copies: outputs 20 mV short of each peak, the pump rails at the
    keep-off's predicted pause values, and each flying node at its peak less its clamp drop at
    the specification's peak."""
    low, high = levels(sizes)
    drops = sizes["rails"][corner][f"{low:g}"]["predicted"]["drops_v"]
    lines = []
    for copy, level in zip("ab", (low, high)):
        predicted = sizes["pause"]["levels"][corner][f"{level:g}"]
        output = level - PAUSE_SHORT_V
        lines.append(f".ic v(voutp{copy})={output:.4f} v(voutn{copy})={-output:.4f} "
                     f"v(cp{copy})={output:.4f} v(cn{copy})={-output:.4f} "
                     f"v(vddq{copy})={predicted['vddq_v']:.4f} v(vssq{copy})={predicted['vssq_v']:.4f} "
                     f"v(flyp{copy})={level - drops['D1']:.4f} v(flyn{copy})={drops['D3'] - level:.4f}")
    return lines


def parameters(sizes, corner):
    """The .param and .ic lines of the pause bench at one corner, with its largest step."""
    low, high = levels(sizes)
    return [f".param peak_a={low} peak_b={high} rest={PAUSE_REST_S} "
            f"cycles={PAUSE_CYCLES} tmax={PAUSE_STEP_S:g}", *presets(sizes, corner)]
