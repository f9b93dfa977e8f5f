# ============================================================================
# __main__.py                     Design table of the stage at every corner
# ============================================================================

import argparse
import math
import os
import sys

from . import budget as budgets
from . import design as designs

POLE_RULE = 3.0  # mirror poles over the loop bandwidth, down to the trip current

ROWS = [
    ("beta", "", lambda item: item.beta, "{:.4f}"),
    ("C_out", "pF", lambda item: item.c_out * 1e12, "{:.3f}"),
    ("G", "mA/V", lambda item: item.transconductance * 1e3, "{:.3f}"),
    ("loop bandwidth G beta / C_out", "Mrad/s", lambda item: item.bandwidth * 1e-6, "{:.0f}"),
    ("time constant", "ns", lambda item: item.tau * 1e9, "{:.3f}"),
    ("VX slope at the crossing, VCM input", "mV/ns", lambda item: item.trip_slope * 1e-6, "{:.2f}"),
    ("detector delay, VCM input", "ns", lambda item: item.delay * 1e9, "{:.3f}"),
    ("current at the trip, largest", "uA", lambda item: item.trip_current * 1e6, "{:.2f}"),
    ("MI current at OFF, VCM input", "uA", lambda item: item.off_current * 1e6, "{:.2f}"),
    ("VX at OFF, VCM input", "mV", lambda item: item.off_vx * 1e3, "{:.2f}"),
    ("output mirror pole at that current", "Mrad/s", lambda item: item.output_pole * 1e-6, "{:.0f}"),
    ("output pole over bandwidth", "", lambda item: item.output_pole / item.bandwidth, "{:.2f}"),
    ("VX-side pole over bandwidth", "", lambda item: item.vx_pole / item.bandwidth, "{:.2f}"),
    ("overshoot at VCM input", "mV", lambda item: item.overshoot * 1e3, "{:.3f}"),
    ("error spread over the input", "mV", lambda item: item.overshoot_spread * 1e3, "{:.3f}"),
    ("cut-off after the preset, latest", "ns", lambda item: item.settling * 1e9, "{:.2f}"),
    ("systematic offset before trim", "mV", lambda item: item.systematic * 1e3, "{:.3f}"),
    ("trim step at the output", "mV", lambda item: item.trim_step * 1e3, "{:.3f}"),
    ("sampled noise, input", "uV", lambda item: item.sampled_noise * 1e6, "{:.1f}"),
    ("transfer noise, input", "uV", lambda item: item.transfer_noise * 1e6, "{:.1f}"),
    ("detector noise, input", "uV", lambda item: item.detector_noise * 1e6, "{:.1f}"),
    ("noise, total", "uV", lambda item: item.noise * 1e6, "{:.1f}"),
    ("power", "uW", lambda item: item.power * 1e6, "{:.1f}"),
]


def verdict(ok):
    return "closes" if ok else "DOES NOT CLOSE"


def checks(result, point, limits):
    """(budget, figure, bound, closes) lines of the design."""
    _, residue_max = limits["residue_error"]
    _, power_max = limits["power"]
    _, noise_max = limits["noise"]
    _, step_max = limits["trim_step"]
    window = point["timing.transfer_window_ns"] * 1e-9
    largest_step = max(item.trim_step for item in result.corners)
    smallest_ratio = min(item.output_pole / item.bandwidth for item in result.corners)
    return [
        ("detector fires at every input and corner", "yes" if result.all_trip else "no", "yes", result.all_trip),
        ("transfer ends inside the window", f"{result.settling * 1e9:.2f} ns", f"{window * 1e9:.1f} ns", result.settling <= window),
        ("output mirror pole over bandwidth, least", f"{smallest_ratio:.2f}", f"{POLE_RULE:.0f}", smallest_ratio >= POLE_RULE),
        ("trim half-range against offsets to cover", f"{result.range_given * 1e3:.2f} mV", f"{result.range_needed * 1e3:.2f} mV",
         result.range_given >= result.range_needed),
        ("largest trim step (trim_step)", f"{largest_step * 1e3:.3f} mV", f"{step_max:g} mV", largest_step * 1e3 <= step_max),
        ("residue error after trim (residue_error)", f"{result.residue_error * 1e3:.3f} mV", f"{residue_max:g} mV",
         result.residue_error * 1e3 <= residue_max),
        ("noise, worst corner (noise)", f"{result.noise * 1e6:.1f} uV", f"{noise_max:g} uV", result.noise * 1e6 <= noise_max),
        ("noise against the design target", f"{result.noise * 1e6:.1f} uV", f"{point['targets.noise_uv']:g} uV",
         result.noise * 1e6 <= point["targets.noise_uv"]),
        ("power, worst corner (power)", f"{result.power * 1e6:.1f} uW", f"{power_max:g} uW", result.power * 1e6 <= power_max),
    ]


def parse_setting(text):
    name, _, value = text.partition("=")
    if not value:
        raise designs.ModelError(f"--set {text!r} is not NAME=VALUE")
    try:
        return name.strip(), float(value)
    except ValueError:
        return name.strip(), value.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zapsampler.model")
    parser.add_argument("--design", default=str(designs.DESIGN))
    parser.add_argument("--limits", default=str(designs.LIMITS))
    parser.add_argument("--set", action="append", default=[], metavar="SECTION.NAME=VALUE",
                        help="change one design value, such as trim.mechanism=both")
    arguments = parser.parse_args(argv)
    try:
        point = designs.load_design(arguments.design)
        for setting in arguments.set:
            name, value = parse_setting(setting)
            point = budgets.with_changes(point, **{name.replace(".", "__"): value})
        corners = designs.load_corners(arguments.limits)
        limits = designs.load_limits(arguments.limits)
        result = budgets.work(point, corners)
        faulted = budgets.faulted_mirror(point, corners, designs.kit_capacitor_corners())
    except (designs.ModelError, ValueError, KeyError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    names = [item.corner.name for item in result.corners]
    print(f"Design {os.path.relpath(arguments.design)}" + "".join(f", {setting}" for setting in arguments.set))
    print(f"{'':38s} {'unit':7s}" + "".join(f"{name:>9s}" for name in names))
    for label, unit, value, form in ROWS:
        cells = []
        for item in result.corners:
            number = value(item)
            cells.append(f"{form.format(number):>9s}" if math.isfinite(number) else f"{'-':>9s}")
        print(f"{label:38s} {unit:7s}" + "".join(cells))

    print()
    print("Error budget at the output")
    print(f"  trim centre (systematic sum)    {result.centre * 1e3:7.3f} mV")
    print(f"  residual after trim, half step  {result.residual * 1e3:7.3f} mV")
    print(f"  C1/C2 mismatch, three sigma     {result.capacitor_mismatch * 1e3:7.3f} mV")
    print(f"  spread over the input           {result.input_dependent * 1e3:7.3f} mV")
    print(f"  drift over temperature          {result.drift * 1e3:7.3f} mV")
    print()
    print("Budgets")
    for label, figure, bound, ok in checks(result, point, limits):
        print(f"  {label:44s} {figure:>12s} against {bound:>9s}  {verdict(ok)}")
    print()
    print("Charging mirror output device doubled in W, clean trim codes")
    residue_max = limits["residue_error"][1]
    for name, shift in faulted.items():
        total = result.residue_error + shift
        caught = not math.isfinite(shift) or total * 1e3 > residue_max
        shown = f"{shift * 1e3:7.3f} mV" if math.isfinite(shift) else "no trip"
        print(f"  {name:8s} offset moves {shown}, residue error up to {total * 1e3:7.3f} mV: "
              f"{'caught' if caught else 'NOT CAUGHT'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
