# ============================================================================
# physics.py                      Hand relations of the controlled-current stage
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
REFERENCE_K = 300.15  # 27 C, where the mirrors' Id/gm is given


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ----------------------------------------------------------------------------
# Sampling network
# ----------------------------------------------------------------------------

def feedback_factor(c1, c2, cp):
    """beta at VX in the transfer phase."""
    return c2 / (c1 + c2 + cp)


def output_capacitance(c1, c2, cp, load, wiring):
    """Capacitance that the charging source drives: the load, C2 in series with C1 + Cp, and wiring."""
    return load + c2 * (c1 + cp) / (c1 + c2 + cp) + wiring


def ideal_residue(vin, decision, vref, c1=1.0, c2=1.0):
    """Vres = (1 + C1/C2) Vin - (C1/C2) D Vref, from VCM."""
    return (1 + c1 / c2) * vin - (c1 / c2) * decision * vref


def decision(vin, vref):
    return np.where(vin > vref / 4, 1, np.where(vin < -vref / 4, -1, 0))


def residue_from_vx(vx, vin, decision_, vref, c1, c2, cp):
    """Charge conservation at VX: the output for a final VX, all from VCM."""
    return ((c1 + c2) * vin - c1 * decision_ * vref + (c1 + c2 + cp) * vx) / c2


# ----------------------------------------------------------------------------
# Gain relation of a zero-crossing stage
# ----------------------------------------------------------------------------

def overshoot(slope, delay):
    """Output step past the crossing: the ramp's slope times the detector delay."""
    return slope * delay


def constant_current_output(ideal, overshoot_start, early_v):
    """Final output of a constant-current ZCBC stage, measured from the preset level.

    The source gives I0 (1 - v / VA) at an output v above the preset, so the
    ramp at the crossing (v = ideal) is I0 (1 - ideal / VA) / C and the
    overshoot is dV0 (1 - ideal / VA) with dV0 = I0 td / C. The output is then
    dV0 + ideal (1 - dV0 / VA), close to dV0 + ideal / (1 + dV0 / VA): the gain
    of 2 falls to 2 / (1 + dV0 / VA), as the reference paper's equation (1)
    states once its garbled term is read as dV0.
    """
    return overshoot_start + ideal * (1 - overshoot_start / early_v)


def constant_current_gain(overshoot_start, early_v, ideal_gain=2.0):
    return ideal_gain * (1 - overshoot_start / early_v)


# ----------------------------------------------------------------------------
# Controlled-current loop, closed form
# ----------------------------------------------------------------------------

def loop_time_constant(transconductance, beta, c_out, output_conductance=0.0):
    return c_out / (transconductance * beta + output_conductance)


@dataclass(frozen=True)
class Approach:
    """One transfer of the linear loop, no slewing and no mirror poles, all voltages from VCM."""

    trip_time: float
    final_output: float
    overshoot: float      # output step from the trip to the cut-off
    error: float          # final output less the ideal residue


def linear_transfer(ideal, null, trip, transconductance, beta, c_out, delay, preset,
                    output_conductance=0.0, balance=0.0):
    """The source gives G (null - VX) + go (balance - VOUT) until delay after VX reaches trip.

    With VX = beta (VOUT - ideal) the output approaches its equilibrium with the
    loop's time constant; the detector fires where VOUT = ideal + trip / beta.
    """
    tau = loop_time_constant(transconductance, beta, c_out, output_conductance)
    rate = transconductance * beta + output_conductance
    equilibrium = (transconductance * null + transconductance * beta * ideal + output_conductance * balance) / rate
    at_trip = ideal + trip / beta
    if not (preset < at_trip < equilibrium):
        raise ValueError(f"the loop never reaches the trip: it settles at {equilibrium:.4g} V, the trip is at {at_trip:.4g} V")
    trip_time = tau * math.log((equilibrium - preset) / (equilibrium - at_trip))
    final = equilibrium + (at_trip - equilibrium) * math.exp(-delay / tau)
    return Approach(trip_time, final, final - at_trip, final - ideal)


# ----------------------------------------------------------------------------
# Controlled-current loop, stepped in time
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Detector:
    """Overshoot at VX against the slope of a ramp through the trip, at one corner."""

    slopes: tuple                # V/s, increasing
    overshoots: tuple            # V

    def delay(self, slope):
        """Time from the crossing to OFF for a ramp of this slope.

        Inside the table the overshoot is interpolated in slope and divided by
        it. Outside, the delay of the nearest end of the table is held.
        """
        slopes = np.asarray(self.slopes, dtype=float)
        overshoots = np.asarray(self.overshoots, dtype=float)
        slope = np.clip(np.asarray(slope, dtype=float), slopes[0], slopes[-1])
        return np.interp(slope, slopes, overshoots) / slope


@dataclass(frozen=True)
class Loop:
    transconductance: float      # G, A/V
    beta: float
    c_out: float                 # F
    null: float                  # V at VX from VCM
    trip: float                  # V at VX from VCM
    delay: float                 # s
    slew_current: float = math.inf
    vx_pole: float = math.inf    # rad/s, VX-side mirror
    mirror_gate: float = 0.0     # F, output mirror gate node; 0 for no pole
    mirror_ratio: float = 2.0    # k
    diode_bias: float = 0.0      # A of standing bias in M32, so k times that in MI
    sink: float = 0.0            # A that the sink removes at VOUT, matched to MI's standing bias
    thermal_voltage: float = 0.0259
    slope_factor: float = 1.3
    output_conductance: float = 0.0
    balance: float = 0.0         # VOUT from VCM where MI and the sink cancel
    preset: float = -0.6         # VOUT from VCM in PHI2I
    window: float = 10.7e-9
    detector: Detector = None    # delay against slope; the fixed delay when none
    switch_off: float = 0.0      # s from OFF until MI stops
    early_v: float = math.inf    # MI's Early voltage on its signal current
    early_reference: float = 0.0  # VOUT from VCM where MI and M32 see the same drain voltage
    diode_start: float = 0.0     # A in M32 when the transfer starts; the floor when zero


@dataclass(frozen=True)
class Transfers:
    """One entry a residue, as numpy arrays."""

    ideal: np.ndarray
    tripped: np.ndarray
    trip_time: np.ndarray
    trip_current: np.ndarray
    overshoot: np.ndarray
    error: np.ndarray
    trip_slope: np.ndarray = None    # VX slope at the crossing, V/s
    delay: np.ndarray = None         # crossing to OFF, s
    off_current: np.ndarray = None   # MI at OFF, A
    off_vx: np.ndarray = None        # VX at OFF from VCM, V


DIODE_FLOOR = 1e-9  # A in M32 before the transfer starts, where no standing bias is set


def output_mirror_pole(loop, current):
    """gm of M32 over its gate node at an MI current; M32 carries the standing bias and the signal over k."""
    if loop.mirror_gate <= 0:
        return np.full_like(current, math.inf)
    diode = loop.diode_bias + np.maximum(current, 0.0) / loop.mirror_ratio
    return np.maximum(diode, DIODE_FLOOR) / (loop.slope_factor * loop.thermal_voltage) / loop.mirror_gate


def step_transfer(loop, ideal, steps=6000):
    """The charge transfer of each residue, stepped in time with a fixed count of steps.

    The control current G (null - VX), clipped to plus or minus the slew
    current, passes the VX-side pole and then the output mirror, whose diode
    M32 follows its input with a rate of its own current over n UT Cg (so a
    mirror without a standing bias is slow near zero current). A reversed
    control current pulls M32 towards zero faster, and neither M32 nor MI
    ever reverses. MI gives k times the diode current less the sink's
    current, its signal share scaled by its Early voltage, with the output
    conductance of the standing bias and the sink beside it. The detector
    fires where VX reaches the trip, OFF rises delay later (from the
    detector's table at the slope of the crossing when it has one), and MI
    stops switch_off after OFF.
    """
    ideal = np.atleast_1d(np.asarray(ideal, dtype=float))
    dt = loop.window / steps
    vout = np.full_like(ideal, loop.preset)
    diode = np.full_like(ideal, max(loop.diode_start, loop.diode_bias, DIODE_FLOOR))
    first = loop.mirror_ratio * (diode - loop.diode_bias) if loop.diode_start > 0 else np.zeros_like(ideal)
    tripped = np.zeros_like(ideal, dtype=bool)
    trip_time = np.full_like(ideal, np.nan)
    trip_current = np.full_like(ideal, np.nan)
    trip_output = np.full_like(ideal, np.nan)
    trip_slope = np.full_like(ideal, np.nan)
    delay = np.full_like(ideal, np.nan)
    off_time = np.full_like(ideal, np.inf)
    off_current = np.full_like(ideal, np.nan)
    off_vx = np.full_like(ideal, np.nan)
    cut_time = np.full_like(ideal, np.inf)
    previous = np.full_like(ideal, np.nan)
    rate = 1.0 / (loop.slope_factor * loop.thermal_voltage * loop.mirror_gate) if loop.mirror_gate > 0 else math.inf

    for step in range(steps):
        now = step * dt
        vx = loop.beta * (vout - ideal)
        command = np.clip(loop.transconductance * (loop.null - vx), -loop.slew_current, loop.slew_current)
        if math.isinf(loop.vx_pole):
            first = command
        else:
            first = first + dt * loop.vx_pole * (command - first)
        target = loop.diode_bias + first / loop.mirror_ratio
        if math.isinf(rate):
            diode = np.maximum(target, 0.0)
        else:
            diode = np.maximum(diode + np.minimum(dt * rate * diode, 1.0) * (target - diode), DIODE_FLOOR)
        signal = loop.mirror_ratio * (diode - loop.diode_bias) * (1 - (vout - loop.early_reference) / loop.early_v)
        source = signal + loop.mirror_ratio * loop.diode_bias - loop.sink
        current = source + loop.output_conductance * (loop.balance - vout)

        # the crossing, placed between steps by linear interpolation
        newly = ~tripped & (vx >= loop.trip) & (step > 0)
        if newly.any():
            change = np.maximum(vx[newly] - previous[newly], 1e-30)
            fraction = (loop.trip - previous[newly]) / change
            crossing = now - dt + np.maximum(fraction, 0.0) * dt
            tripped |= newly
            trip_time[newly] = crossing
            trip_current[newly] = current[newly]
            trip_output[newly] = ideal[newly] + loop.trip / loop.beta
            trip_slope[newly] = change / dt
            delay[newly] = loop.delay if loop.detector is None else loop.detector.delay(change / dt)
            off_time[newly] = crossing + delay[newly]
            cut_time[newly] = off_time[newly] + loop.switch_off
        share = np.clip((cut_time - now) / dt, 0.0, 1.0)
        move = share * dt * current / loop.c_out

        # current and VX at OFF, VX placed within the step
        at_off = np.isnan(off_current) & (off_time < now + dt)
        if at_off.any():
            inside = np.clip((off_time[at_off] - now) / dt, 0.0, 1.0)
            off_current[at_off] = current[at_off]
            off_vx[at_off] = vx[at_off] + inside * loop.beta * move[at_off]
        previous = vx
        vout = vout + move

    return Transfers(ideal, tripped & (cut_time <= loop.window), trip_time, trip_current,
                     vout - trip_output, vout - ideal, trip_slope, delay, off_current, off_vx)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def sampled_noise(c1, c2, cp, temp_c):
    """Input-referred rms of the sampled kT/C: sqrt(kT Ctot) / (C1 + C2)."""
    total = c1 + c2 + cp
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) * total) / (c1 + c2)


def excess_factor(gamma, mirror_gm_ratio, k):
    """n = 2 gamma (1 + r) k: the mirror raises the pair's noise current by k squared, the loop gain by k."""
    return 2 * gamma * (1 + mirror_gm_ratio) * k


def transfer_noise(excess, beta, c_out, temp_c, gain=2.0):
    """Input-referred rms of the transfer phase: n kT / (beta C_out) at the output, over the gain."""
    return math.sqrt(excess * BOLTZMANN * (temp_c + KELVIN) / (beta * c_out)) / gain


def detector_noise(noise_at_vx, beta, gain=2.0):
    return noise_at_vx / beta / gain


def estimate_spread(samples):
    """Relative spread (one sigma) of a standard deviation estimated from a count of samples."""
    if samples < 2:
        raise ValueError(f"a spread needs two samples or more, not {samples}")
    return 1 / math.sqrt(2 * (samples - 1))


def rss(*terms):
    return math.sqrt(sum(term * term for term in terms))


def capacitor_for_noise(target, cp, temp_c, ratio=1.0):
    """Smallest C1 (with C2 = ratio C1) whose sampled noise alone meets target."""
    low, high = 1e-15, 1e-9
    if sampled_noise(high, ratio * high, cp, temp_c) > target:
        raise ValueError(f"no capacitance up to 1 nF meets {target:.3g} V")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if sampled_noise(middle, ratio * middle, cp, temp_c) > target:
            low = middle
        else:
            high = middle
    return high


# ----------------------------------------------------------------------------
# Picking
# ----------------------------------------------------------------------------

def worst(values):
    """(key, value) of the largest value of a {key: value} table; the first such key on a tie."""
    if not values:
        raise ValueError("nothing to pick the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    if not values:
        raise ValueError("nothing to pick the least of")
    key = min(values, key=lambda name: values[name])
    return key, values[key]
