# ============================================================================
# budget.py                       The design worked at every corner
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from . import design as designs
from . import physics

VCM = 0.6
VREF = 0.6
INPUTS = np.array([-0.3, 0.3, -0.25, 0.25, -0.2, 0.2, -0.16, 0.16, -0.14, 0.14, -0.1, 0.1, 0.0])
UNIT_CAP_UM2 = 5.72 * 5.72   # the array's 50 fF unit


@dataclass(frozen=True)
class CornerFigures:
    corner: designs.Corner
    beta: float
    c_out: float
    transconductance: float
    tau: float
    bandwidth: float             # G beta / C_out, rad/s
    output_pole: float           # at the trip current, rad/s
    vx_pole: float
    delay: float                 # crossing to OFF at VCM input, s
    trip_slope: float            # VX slope at the crossing, VCM input, V/s
    trip_current: float          # largest over the inputs, A
    off_current: float           # MI at OFF, VCM input, A
    off_vx: float                # VX at OFF, VCM input, V
    overshoot: float             # at VCM input, V at the output
    overshoot_spread: float      # largest less least over the inputs
    settling: float              # latest end of MI's current, s
    tripped: bool
    systematic: float            # V at the output before trim
    trim_step: float             # V at the output per code
    sampled_noise: float
    transfer_noise: float
    detector_noise: float
    noise: float
    power: float                 # W


def corner_values(point, corner, cap_factors):
    """Capacitances, and the control block's transconductance at MI and its null, at one corner."""
    factor = cap_factors[corner.cap]
    c1 = point["capacitors.c1_pf"] * 1e-12 * factor
    c2 = point["capacitors.c2_pf"] * 1e-12 * factor
    cp = point["capacitors.cp_pf"] * 1e-12
    load = point["capacitors.load_pf"] * 1e-12 * factor
    wiring = point["capacitors.wiring_pf"] * 1e-12
    transconductance = designs.corner_value(point, "ccb.gain_ua_mv", corner) * 1e-3 * point["loop.k"]
    null = designs.corner_value(point, "ccb.null_mv", corner) * 1e-3
    return c1, c2, cp, load, wiring, transconductance, null


def detector_at(point, corner):
    """The detector's overshoot against slope at one corner, in V/s and V."""
    overshoots = designs.corner_value(point, "detector.overshoot_mv", corner)
    slopes = point["detector.slopes_mv_ns"]
    return physics.Detector(tuple(slope * 1e6 for slope in slopes), tuple(value * 1e-3 for value in overshoots))


def make_loop(point, corner, cap_factors, k=None):
    """The loop at a corner with the trim at its centre code, and MI's ratio k if given.

    Id/gm of both mirrors is given at 27 C and taken to scale with absolute
    temperature, as in weak inversion.
    """
    c1, c2, cp, load, wiring, transconductance, null = corner_values(point, corner, cap_factors)
    k_design = point["loop.k"]
    k = k_design if k is None else k
    transconductance *= k / k_design
    standing = point["loop.standing_ua"] * 1e-6
    tail = point["loop.tail_ua"] * 1e-6
    ut = physics.thermal_voltage(corner.temp)
    warming = (corner.temp + physics.KELVIN) / physics.REFERENCE_K
    vx_id_over_gm = point["loop.vx_mirror_id_over_gm_mv"] * 1e-3 * warming
    vx_pole = point["loop.vx_mirror_bias_ua"] * 1e-6 / vx_id_over_gm / (point["loop.vx_mirror_gate_ff"] * 1e-15)
    slope = point["loop.mirror_id_over_gm_mv"] * 1e-3 / physics.thermal_voltage(physics.REFERENCE_K - physics.KELVIN)
    beta = physics.feedback_factor(c1, c2, cp)
    c_out = physics.output_capacitance(c1, c2, cp, load, wiring)
    return physics.Loop(
        transconductance=transconductance, beta=beta, c_out=c_out, null=null, trip=0.0, delay=0.0,
        slew_current=k * tail, vx_pole=vx_pole,
        mirror_gate=point["loop.mirror_gate_ff"] * 1e-15 * (1 + k) / (1 + k_design), mirror_ratio=k,
        diode_bias=standing / k_design, sink=standing, thermal_voltage=ut, slope_factor=slope,
        output_conductance=(standing * k / k_design + standing) / point["loop.early_v"], balance=0.0, preset=-VCM,
        window=point["timing.transfer_window_ns"] * 1e-9, detector=detector_at(point, corner),
        switch_off=point["loop.switch_off_ns"] * 1e-9, early_v=point["loop.early_v"],
        early_reference=point["power.supply_v"] - VCM - point["loop.mirror_vsg_v"],
        # the control block drives M32 at its slew current through the preset
        diode_start=standing / k_design + tail)


def residues():
    decisions = physics.decision(INPUTS, VREF)
    return physics.ideal_residue(INPUTS, decisions, VREF)


def systematic_offset(point, overshoot):
    """The systematic output offset: switch charges, turn-off kick and overshoot."""
    total = overshoot
    for name in ("top_plate", "autozero", "turn_off_kick"):
        total += point[f"systematic.{name}_mv"] * 1e-3
    return total


def trim_step_at_output(point, corner, cap_factors, code_step, delay):
    """Output move of one code: the whole shift over beta when both references move, else only the overshoot's share.

    delay is the time from the trip to the end of MI's current; a step
    that no trip ends is taken as unbounded.
    """
    loop = make_loop(point, corner, cap_factors)
    if point["trim.mechanism"] == "both":
        return code_step / loop.beta
    if not math.isfinite(delay):
        return math.inf
    tau = physics.loop_time_constant(loop.transconductance, loop.beta, loop.c_out, loop.output_conductance)
    return code_step / loop.beta * (1 - math.exp(-delay / tau))


def code_step_at_vx(point, cap_factors, corners):
    """The VX shift of one code, set by resistor and capacitor ratios so that it is the same at every corner."""
    typical = next(corner for corner in corners if corner.name == "tt")
    c1, c2, cp, *_ = corner_values(point, typical, cap_factors)
    return point["trim.step_mv"] * 1e-3 * physics.feedback_factor(c1, c2, cp)


def power(point, c_out, final_outputs):
    supply = point["power.supply_v"]
    rate = 1 / (point["timing.period_ns"] * 1e-9)
    tail = point["loop.tail_ua"] * 1e-6 * supply
    charge = c_out * float(np.mean(final_outputs + VCM)) * supply * rate
    # MI's standing bias, and its share over k in M32, for the transfer window
    standing = (1 + 1 / point["loop.k"]) * point["loop.standing_ua"] * 1e-6 * supply * point["timing.transfer_window_ns"] / point["timing.period_ns"]
    others = sum(point[f"power.{name}_uw"] for name in ("comparators", "clocks", "detector", "strings")) * 1e-6
    return tail + charge + standing + others


def evaluate(point, corner, cap_factors, code_step):
    loop = make_loop(point, corner, cap_factors)
    ideal = residues()
    runs = physics.step_transfer(loop, ideal)
    c1, c2, cp, *_ = corner_values(point, corner, cap_factors)
    tau = physics.loop_time_constant(loop.transconductance, loop.beta, loop.c_out, loop.output_conductance)
    middle = int(np.argmin(np.abs(INPUTS)))
    trip_current = float(np.nanmax(runs.trip_current)) if runs.tripped.any() else math.nan
    output_pole = float(physics.output_mirror_pole(loop, np.array([trip_current if math.isfinite(trip_current) else 0.0]))[0])
    settling = float(np.nanmax(runs.trip_time + runs.delay)) + loop.switch_off if runs.tripped.all() else math.inf
    delay = float(runs.delay[middle])
    overshoot = float(runs.overshoot[middle])
    excess = physics.excess_factor(point["loop.gamma"], point["loop.mirror_gm_ratio"], point["loop.k"])
    sampled = physics.sampled_noise(c1, c2, cp, corner.temp)
    transfer = physics.transfer_noise(excess, loop.beta, loop.c_out, corner.temp, gain=(c1 + c2) / c2)
    detector = physics.detector_noise(point["detector.noise_uv_at_vx"] * 1e-6, loop.beta, gain=(c1 + c2) / c2)
    return CornerFigures(
        corner=corner, beta=loop.beta, c_out=loop.c_out, transconductance=loop.transconductance, tau=tau,
        bandwidth=1 / tau, output_pole=output_pole, vx_pole=loop.vx_pole, delay=delay,
        trip_slope=float(runs.trip_slope[middle]), trip_current=trip_current,
        off_current=float(runs.off_current[middle]), off_vx=float(runs.off_vx[middle]), overshoot=overshoot,
        overshoot_spread=float(np.nanmax(runs.error) - np.nanmin(runs.error)) if runs.tripped.all() else math.inf,
        settling=settling, tripped=bool(runs.tripped.all()),
        systematic=systematic_offset(point, overshoot),
        trim_step=trim_step_at_output(point, corner, cap_factors, code_step, delay + loop.switch_off),
        sampled_noise=sampled, transfer_noise=transfer, detector_noise=detector,
        noise=physics.rss(sampled, transfer, detector),
        power=power(point, loop.c_out, runs.error + ideal))


@dataclass(frozen=True)
class Budget:
    corners: list
    code_step: float              # V at VX
    centre: float                 # systematic offset the trim centres on, V
    range_needed: float           # half-range the trim must reach, V
    range_given: float            # half-range it reaches at the worst corner, V
    capacitor_mismatch: float     # three sigma at the largest |Vin - D Vref|, V
    drift: float                  # largest change of the systematic offset with temperature, one process
    input_dependent: float        # largest spread of the error over the inputs
    residual: float               # half the largest step
    residue_error: float          # the error after trim that the budget allows for, V
    noise: float
    power: float
    settling: float
    all_trip: bool


def capacitor_mismatch(point, mismatch, units_area=UNIT_CAP_UM2):
    """Three sigma of C1 against C2 times the largest |Vin - D Vref| (0.3 V)."""
    units = round(point["capacitors.c1_pf"] * 1e-12 / (1.5e-15 * units_area + 0.04e-15 * 4 * math.sqrt(units_area)))
    units = max(units, 1)
    sigma = mismatch * math.sqrt(2 / (units * units_area))
    return 3 * sigma * 0.3


def drift(figures):
    """Largest change of the systematic offset between temperatures of one process."""
    largest = 0.0
    for process in {item.corner.process for item in figures}:
        values = [item.systematic for item in figures if item.corner.process == process]
        largest = max(largest, max(values) - min(values))
    return largest


def work(point=None, corners=None, cap_factors=None, mismatch=None):
    point = point or designs.load_design()
    corners = corners or designs.load_corners()
    cap_factors = cap_factors or designs.kit_capacitor_corners()
    mismatch = designs.kit_capacitor_mismatch() if mismatch is None else mismatch
    code_step = code_step_at_vx(point, cap_factors, corners)
    figures = [evaluate(point, corner, cap_factors, code_step) for corner in corners]
    offsets = {item.corner.name: item.systematic for item in figures}
    centre = (max(offsets.values()) + min(offsets.values())) / 2
    spread = max(abs(value - centre) for value in offsets.values())
    random = point["random.offset_3sigma_mv"] * 1e-3
    steps = int(point["trim.steps"])
    _, smallest_step = physics.least({item.corner.name: item.trim_step for item in figures})
    _, largest_step = physics.worst({item.corner.name: item.trim_step for item in figures})
    mismatch_term = capacitor_mismatch(point, mismatch)
    drift_term = drift(figures)
    input_term = max(item.overshoot_spread for item in figures)
    residual = largest_step / 2
    return Budget(
        corners=figures, code_step=code_step, centre=centre, range_needed=spread + random,
        range_given=smallest_step * steps / 2, capacitor_mismatch=mismatch_term, drift=drift_term,
        input_dependent=input_term, residual=residual,
        residue_error=residual + mismatch_term + input_term + drift_term,
        noise=physics.worst({item.corner.name: item.noise for item in figures})[1],
        power=physics.worst({item.corner.name: item.power for item in figures})[1],
        settling=physics.worst({item.corner.name: item.settling for item in figures})[1],
        all_trip=all(item.tripped for item in figures))


def faulted_mirror(point, corners, cap_factors):
    """MI doubled in W with the clean design's trim: the change of the output offset at each corner, V."""
    shifts = {}
    ideal = residues()
    for corner in corners:
        clean = physics.step_transfer(make_loop(point, corner, cap_factors), ideal)
        faulted = physics.step_transfer(make_loop(point, corner, cap_factors, k=2 * point["loop.k"]), ideal)
        if not faulted.tripped.all():
            shifts[corner.name] = math.inf
        else:
            shifts[corner.name] = float(np.max(np.abs(faulted.error - clean.error)))
    return shifts


def with_changes(point, **changes):
    """A copy of the design point with 'section.name' values replaced (keys written section__name)."""
    updated = dict(point)
    for key, value in changes.items():
        name = key.replace("__", ".")
        if name not in updated:
            raise designs.ModelError(f"{name} is not a design value")
        updated[name] = value
    return updated
