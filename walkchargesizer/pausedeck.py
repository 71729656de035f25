# Pause bench parameters

# Import nothing outside the standard library here: signoff runs its command bench, which reads
# this module, with the system's Python

# Pause levels: the specification's peak and the reference paper's waist peak (section III,
# jogger test), with the outputs stored 20 mV short of each
PAUSE_LEVELS_V = (0.7, 1.58)
PAUSE_SHORT_V = 0.02
# Counts of the bench, fixed so that CI's CPU time is known
PAUSE_REST_S = 2.0
PAUSE_CYCLES = 3
# The cells that the bench instantiates
CELLS = ("quadrupler", "clamp", "keepoff", "reference", "comp1", "switch_p", "comp2", "switch_n")


def presets(sizes, corner):
    """.ic lines of both pause copies: outputs 20 mV short of each peak, the pump rails at the
    keep-off's predicted pause values, and each flying node at its peak less its clamp drop at
    the specification's peak."""
    drops = sizes["rails"][corner][f"{PAUSE_LEVELS_V[0]:g}"]["predicted"]["drops_v"]
    lines = []
    for copy, level in zip("ab", PAUSE_LEVELS_V):
        predicted = sizes["pause"]["levels"][corner][f"{level:g}"]
        output = level - PAUSE_SHORT_V
        lines.append(f".ic v(voutp{copy})={output:.4f} v(voutn{copy})={-output:.4f} "
                     f"v(cp{copy})={output:.4f} v(cn{copy})={-output:.4f} "
                     f"v(vddq{copy})={predicted['vddq_v']:.4f} v(vssq{copy})={predicted['vssq_v']:.4f} "
                     f"v(flyp{copy})={level - drops['D1']:.4f} v(flyn{copy})={drops['D3'] - level:.4f}")
    return lines


def parameters(sizes, corner):
    """The .param and .ic lines of the pause bench at one corner."""
    return [f".param peak_a={PAUSE_LEVELS_V[0]} peak_b={PAUSE_LEVELS_V[1]} rest={PAUSE_REST_S} "
            f"cycles={PAUSE_CYCLES}", *presets(sizes, corner)]
