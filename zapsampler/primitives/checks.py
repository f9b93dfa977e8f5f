# ============================================================================
# checks.py                       Parameter checks shared by the primitives
# ============================================================================

GRID_NM = 5


def fail(parameter, text):
    raise ValueError(f"{parameter}: {text}")


def nm(value):
    return round(value * 1000)


def length(parameter, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(parameter, f"{value!r} is not a length in um")


def on_grid(parameter, value, grid_nm=GRID_NM):
    if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % grid_nm:
        fail(parameter, f"{value:g} um is off the {grid_nm} nm grid")


def within(parameter, value, low, high, unit="um"):
    if value < low - 1e-9:
        fail(parameter, f"{value:g} {unit} is under the minimum of {low:g} {unit}")
    if value > high + 1e-9:
        fail(parameter, f"{value:g} {unit} is over the maximum of {high:g} {unit}")


def count(parameter, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        fail(parameter, f"{value!r} is not a whole number")
    within(parameter, value, low, high, unit="")


def spice_length(value):
    """0.13 -> '0.13u', 2.0 -> '2u'."""
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"
