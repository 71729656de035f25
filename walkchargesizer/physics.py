# Weak-inversion helpers

# Nothing of the package is imported here, so that every sizing module can use these helpers
# without an import circle

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


def thermal_voltage_v(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def slope_factor(gm_over_id, temp_c):
    """Subthreshold slope factor n of a device from its gm/ID."""
    if gm_over_id <= 0:
        raise ValueError("the slope factor needs a positive gm/ID")
    return 1 / (gm_over_id * thermal_voltage_v(temp_c))
