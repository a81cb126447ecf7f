"""aac_osc amplitude, start-up and phase-noise model"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
F0_HZ = 260e6
TANK_L_H = 120e-9
TANK_C_F = 3.1e-12
OFFSET_HZ = 100e3


class ModelError(Exception):
    pass


def checked(name, values, count=2):
    """Finite float array of at least count entries."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not numbers") from None
    if array.ndim != 1 or array.size < count:
        raise ModelError(f"{name}: fewer than {count} values")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: non-finite value")
    return array


def increasing(name, values):
    array = checked(name, values)
    if np.any(np.diff(array) <= 0):
        raise ModelError(f"{name}: not strictly increasing")
    return array


# Tank

# Design of a CMOS IF VCO with Automatic Amplitude Control, section 2-1
def tank_resistance(q, f0=F0_HZ, inductance=TANK_L_H):
    """Parallel loss of the tank, R_p = Q w0 L."""
    return q * 2 * math.pi * f0 * inductance


def signal_power(swing, rp):
    """Power in R_p at a peak differential swing, S^2 / (2 R_p)."""
    return swing ** 2 / (2 * rp)


# Detector and loop

def samples(x, xs, ys, name):
    """Checked samples of y against increasing x, with x inside their range."""
    xs = increasing(f"{name} abscissa", xs)
    ys = checked(name, ys, xs.size)
    if ys.size != xs.size:
        raise ModelError(f"{name}: {ys.size} values for {xs.size} points")
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{name}: {x:.4g} outside {xs[0]:.4g} to {xs[-1]:.4g}")
    return xs, ys


def interpolate(x, xs, ys, name="value"):
    """Linear interpolation inside the sampled range only."""
    xs, ys = samples(x, xs, ys, name)
    return float(np.interp(x, xs, ys))


def local_slope(x, xs, ys, name="value"):
    """Slope of the sampled segment that holds x."""
    xs, ys = samples(x, xs, ys, name)
    i = min(max(int(np.searchsorted(xs, x)) - 1, 0), xs.size - 2)
    return float((ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]))


# Design of a CMOS IF VCO with Automatic Amplitude Control, section 2-2
def invert_detector(amplitudes, errors):
    """Swing S0 where VDET - VREF crosses zero, and the detector slope there.

    Only one rising crossing is accepted, because a falling one would make the
    loop's feedback positive.
    """
    amplitudes = increasing("detector amplitudes", amplitudes)
    errors = checked("detector errors", errors, amplitudes.size)
    if errors.size != amplitudes.size:
        raise ModelError("detector: amplitudes and errors differ in length")
    crossings = [i for i in range(errors.size - 1)
                 if errors[i] < 0 <= errors[i + 1] or errors[i] > 0 >= errors[i + 1]]
    if len(crossings) != 1:
        raise ModelError(f"detector: {len(crossings)} zero crossings of VDET - VREF")
    i = crossings[0]
    slope = (errors[i + 1] - errors[i]) / (amplitudes[i + 1] - amplitudes[i])
    if slope <= 0:
        raise ModelError("detector: VDET - VREF falls with the swing")
    return float(amplitudes[i] - errors[i] / slope), float(slope)


def loop_gain(amp_gain, detector_slope, envelope_gain):
    """DC loop gain T = A k_d dS/dV_TAIL."""
    return amp_gain * detector_slope * envelope_gain


# Design of a CMOS IF VCO with Automatic Amplitude Control, section 2-2
def regulated_swing(s0, detector_slope, amp_gain, amp_input_error, envelope_gain):
    """Swing held by a loop of finite DC gain.

    The amplifier needs amp_input_error = VREF - VDET to hold its output at the
    tail gate that gives S0, so the detector settles at -amp_input_error, and
    S = S0 - (e / k_d) T / (1 + T).
    """
    if detector_slope <= 0 or amp_gain <= 0 or envelope_gain <= 0:
        raise ModelError("loop: detector slope, amplifier gain and envelope gain must be positive")
    gain = loop_gain(amp_gain, detector_slope, envelope_gain)
    return s0 - amp_input_error / detector_slope * gain / (1 + gain)


# Start-up envelope

# Design of a CMOS IF VCO with Automatic Amplitude Control, section 2-2
def growth_rate(gm, rp, c=TANK_C_F):
    """Envelope growth rate of an LC tank with a cross-coupled pair, (G_m/2 - 1/R_p) / (2 C)."""
    return (gm / 2 - 1 / rp) / (2 * c)


def crossover(amp_gm, amp_cout, detector_slope, envelope_gain):
    """Loop crossover (rad/s) of an integrating amplifier, gm / C_out k_d dS/dV_TAIL."""
    return amp_gm / amp_cout * detector_slope * envelope_gain


def model_envelope(time, start, park_swing, final, rate, omega):
    """Envelope from start at rate until the park swing, then first-order settling to final."""
    if rate <= 0 or omega <= 0 or start <= 0:
        raise ModelError("envelope: growth rate, crossover and start must be positive")
    time = np.asarray(time, dtype=float)
    grow_end = math.log(max(park_swing, start) / start) / rate
    growing = start * np.exp(rate * np.minimum(time, grow_end))
    settling = final - (final - park_swing) * np.exp(-omega * (time - grow_end))
    return np.where(time < grow_end, growing, settling)


def model_time_to(level, start, park_swing, final, rate, omega):
    """Time from start to level on the model envelope."""
    if not start < level < final:
        raise ModelError("envelope: level must lie between start and final")
    if rate <= 0 or omega <= 0:
        raise ModelError("envelope: growth rate and crossover must be positive")
    if level <= park_swing:
        return math.log(level / start) / rate
    grow = math.log(park_swing / start) / rate if park_swing > start else 0.0
    return grow + math.log((final - park_swing) / (final - level)) / omega


def envelope_rate(times, heights, low, high):
    """Growth rate from a log-linear fit of the envelope between two heights."""
    times = checked("envelope times", times)
    heights = checked("envelope heights", heights, times.size)
    inside = (heights >= low) & (heights <= high)
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"envelope: fewer than 3 peaks between {low:.3g} and {high:.3g} V")
    return float(np.polyfit(times[inside], np.log(heights[inside]), 1)[0])


def first_time_at(times, heights, level):
    """First time the envelope reaches level, interpolated between peaks."""
    times = checked("envelope times", times)
    heights = checked("envelope heights", heights, times.size)
    above = np.nonzero(heights >= level)[0]
    if above.size == 0:
        raise ModelError(f"envelope never reaches {level:.3g} V")
    i = int(above[0])
    if i == 0:
        return float(times[0])
    share = (level - heights[i - 1]) / (heights[i] - heights[i - 1])
    return float(times[i - 1] + share * (times[i] - times[i - 1]))


# Phase noise
# ngspice's devices make no noise in a transient, so the noise comes from .noise
# at operating points, and the phase noise is an estimate.

# A general theory of phase noise in electrical oscillators, sections III and IV
def tank_sensitivity(slopes):
    """Weight of each instant in one period, the tank's phase sensitivity squared.

    For a tank voltage A cos(w t) the impulse sensitivity is -sin(w t), that is
    -dV/dt / (w A): charge put on the tank at a peak moves only the amplitude,
    and charge at a zero crossing moves the phase most. The weights are
    (dV/dt)^2 over their mean, so a flat sensitivity gives one at every instant.
    """
    slopes = checked("tank slopes", slopes)
    weights = slopes ** 2
    if not np.any(weights > 0):
        raise ModelError("tank slopes: all zero")
    return weights / np.mean(weights)


# A general theory of phase noise in electrical oscillators, section IV
def cyclostationary_noise_factor(weights, groups, rp_power):
    """F = 1 + sum over groups of sum_k w_k i_g(t_k)^2 / sum_k w_k i_Rp^2.

    Each group gives the power density (A^2/Hz) that it drives into the shorted
    tank at each sampled instant, from .noise at that instant's operating point.
    R_p's own density is the reference. Returns F and each group's share of F - 1.
    """
    weights = checked("weights", weights)
    rp_power = checked("R_p noise", rp_power, weights.size)
    if rp_power.size != weights.size or np.any(rp_power <= 0):
        raise ModelError("R_p noise: one positive value per instant needed")
    if not groups:
        raise ModelError("noise: no device groups")
    reference = float(np.sum(weights * rp_power))
    shares = {}
    for name, power in groups.items():
        power = checked(f"{name} noise", power, weights.size)
        if power.size != weights.size or np.any(power < 0):
            raise ModelError(f"{name} noise: one non-negative value per instant needed")
        shares[name] = float(np.sum(weights * power)) / reference
    return 1 + sum(shares.values()), shares


# A simple model of feedback oscillator noise spectrum
def leeson_dbc(f_factor, temperature_k, p_sig, f0=F0_HZ, q=10, offset=OFFSET_HZ):
    """L(offset) = 10 log(2 F k T / P_sig (f0 / (2 Q offset))^2), above the flicker corner."""
    if f_factor < 1 or temperature_k <= 0 or p_sig <= 0:
        raise ModelError("leeson: F below 1, or a non-positive temperature or power")
    return 10 * math.log10(2 * f_factor * BOLTZMANN * temperature_k / p_sig
                           * (f0 / (2 * q * offset)) ** 2)


# Loop dynamics

def envelope_pole(rp, c=TANK_C_F):
    """Envelope pole (rad/s) of a tank fed a limited current, 1 / (2 R_p C)."""
    if rp <= 0 or c <= 0:
        raise ModelError("envelope pole: R_p and C must be positive")
    return 1 / (2 * rp * c)


def mirror_pole(omega, ratio):
    """Mirror pole (rad/s) from the transconductance at omega over its low-frequency value.

    A mirrored pair gives gm (1 + s / (2 w_m)) / (1 + s / w_m), so
    w / w_m = (G - 1) / (j (1/2 - G)) for the measured ratio G.
    """
    ratio = complex(ratio)
    if omega <= 0 or not math.isfinite(abs(ratio)) or abs(ratio - 0.5) == 0:
        raise ModelError("mirror pole: bad frequency or transconductance ratio")
    share = (ratio - 1) / (1j * (0.5 - ratio))
    if share.real <= 0 or abs(share.imag) > share.real:
        raise ModelError(f"mirror pole: ratio {ratio:.4g} is no mirror doublet")
    return omega / share.real


def compensation(omega, admittance, conductance, capacitance):
    """Compensation capacitor C_C and zero time constant R_Z C_C from the output admittance.

    Y = G + s C_L + s C_C / (1 + s R_Z C_C) with C_L + C_C = capacitance, so the rest
    Y - G - j w C is w^2 C_C tau / (1 + j w tau).
    """
    if omega <= 0 or conductance < 0 or capacitance <= 0:
        raise ModelError("compensation: bad frequency, conductance or capacitance")
    rest = complex(admittance) - conductance - 1j * omega * capacitance
    if not rest.real > 0 or not rest.imag < 0:
        raise ModelError(f"compensation: admittance {admittance:.4g} shows no series RC")
    tau = -rest.imag / (omega * rest.real)
    c_comp = rest.real * (1 + (omega * tau) ** 2) / (omega ** 2 * tau)
    if not 0 < c_comp < capacitance:
        raise ModelError(f"compensation: C_C {c_comp:.4g} F outside 0 to {capacitance:.4g} F")
    return c_comp, tau


def amp_response(s, gm, r_out, c_load, c_comp, tau_zero, omega_mirror):
    """Amplifier gain from INN to its output, magnitude sign left out.

    A = gm (1 + s / (2 w_m)) / (1 + s / w_m) / (1 / r_out + s C_L + s C_C / (1 + s tau_z))
    """
    if min(gm, r_out, c_comp, tau_zero, omega_mirror) <= 0 or c_load < 0:
        raise ModelError("amplifier: every parameter must be positive")
    s = np.asarray(s, dtype=complex)
    current = gm * (1 + s / (2 * omega_mirror)) / (1 + s / omega_mirror)
    admittance = 1 / r_out + s * c_load + s * c_comp / (1 + s * tau_zero)
    return current / admittance


def ladder_terms(omega, response):
    """b1 and b2 of a two-pole RC ladder 1 / (1 + b1 s + b2 s^2) from its normalised response."""
    response = complex(response)
    if omega <= 0 or response == 0:
        raise ModelError("ladder: bad frequency or response")
    inverse = 1 / response
    b1 = inverse.imag / omega
    b2 = (1 - inverse.real) / omega ** 2
    if b1 <= 0 or b2 <= 0 or b1 ** 2 <= 4 * b2:
        raise ModelError(f"ladder: response {response:.4g} is no two-pole RC ladder")
    return b1, b2


def ladder_poles(b1, b2):
    """The ladder's two real poles (rad/s), lower first."""
    if b1 <= 0 or b2 <= 0 or b1 ** 2 <= 4 * b2:
        raise ModelError("ladder: b1 and b2 give no two real poles")
    root = math.sqrt(b1 ** 2 - 4 * b2)
    return (b1 - root) / (2 * b2), (b1 + root) / (2 * b2)


def loop_response(s, amp, envelope_gain, omega_envelope, detector_slope, b1, b2):
    """Loop gain T(s) broken at VDET: amplifier, envelope pole, detector slope, filter."""
    if envelope_gain <= 0 or omega_envelope <= 0 or detector_slope <= 0:
        raise ModelError("loop: envelope gain, envelope pole and detector slope must be positive")
    s = np.asarray(s, dtype=complex)
    return (amp * envelope_gain / (1 + s / omega_envelope) * detector_slope
            / (1 + b1 * s + b2 * s ** 2))


def crossover_margin(frequency, loop):
    """Crossover frequency and phase margin (degrees) of T(s) falling through one.

    T is the gain around the loop less the inversion that makes it negative feedback,
    so the margin is 180 degrees plus its phase at the crossover.
    """
    frequency = increasing("loop frequencies", frequency)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != frequency.shape or not np.all(np.isfinite(loop)):
        raise ModelError("loop: response missing or not finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ModelError("loop: gain below one at the lowest frequency")
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) >= math.pi / 2:
        raise ModelError("loop: not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ModelError("loop: gain never falls below one")
    i = int(below[0])

    # interpolate in log frequency and log magnitude
    weight = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    crossing = math.exp(math.log(frequency[i - 1]) + weight * math.log(frequency[i] / frequency[i - 1]))
    at_crossing = phase[i - 1] + weight * (phase[i] - phase[i - 1])
    return crossing, 180 + math.degrees(at_crossing)


# Noise of the amplitude loop

def local_derivative(x, xs, ys, span, name="value"):
    """dy/dx at x from a least-squares parabola through the samples within span of x.

    The oscillator's frequency can pass through a turning point against the swing,
    where the slope of one segment or a chord across a step says little about the
    slope at x itself.
    """
    xs, ys = samples(x, xs, ys, name)
    near = np.abs(xs - x) <= span
    if np.count_nonzero(near) < 3:
        raise ModelError(f"{name}: fewer than 3 samples within {span:.3g} of {x:.4g}")
    curve = np.polyfit(xs[near] - x, ys[near], 2)
    return float(curve[1])


def integrator_loop(omega_crossover, offset=OFFSET_HZ):
    """Loop gain T(j w) = w_c / (j w) of an integrating amplifier at the offset."""
    if omega_crossover <= 0 or offset <= 0:
        raise ModelError("loop: crossover and offset must be positive")
    return omega_crossover / (1j * 2 * math.pi * offset)


# Design of a CMOS IF VCO with Automatic Amplitude Control, section 2-2
def swing_noise(compare_noise, detector_slope, tail_noise, swing_per_amp, loop):
    """Swing noise density (V/sqrt(Hz)) that the amplitude loop leaves.

    Noise at the comparison of VDET with VREF (detector, setting lines, filter and
    the amplifier's input) is followed by the loop: the swing moves by v / k_d
    times T / (1 + T). Noise of the tail current moves the swing by dS/dI, and the
    loop cuts that by 1 / (1 + T).
    """
    if compare_noise < 0 or tail_noise < 0:
        raise ModelError("swing noise: negative density")
    if detector_slope <= 0 or swing_per_amp < 0:
        raise ModelError("swing noise: detector slope must be positive")
    loop = complex(loop)
    follow = abs(loop / (1 + loop))
    cut = abs(1 / (1 + loop))
    return math.hypot(compare_noise / detector_slope * follow, tail_noise * swing_per_amp * cut)


def fm_phase_noise(swing_density, slope_hz_per_v, offset=OFFSET_HZ):
    """L(offset) = S_f / (2 offset^2) with S_f = (K_s dS)^2, as a power ratio per Hz.

    The swing's noise dS turns into frequency noise through the swing-to-frequency
    slope K_s; small frequency noise gives two sidebands of S_f / (2 f^2) each.
    """
    if swing_density < 0 or offset <= 0:
        raise ModelError("FM noise: negative density or offset")
    return (slope_hz_per_v * swing_density) ** 2 / (2 * offset ** 2)


def to_dbc(power):
    if not power > 0:
        raise ModelError("phase noise: power must be positive for dBc")
    return 10 * math.log10(power)


def total_dbc(thermal_dbc, loop_power):
    """Thermal term in dBc/Hz and the loop's term as a power ratio, added in power."""
    if not math.isfinite(thermal_dbc) or loop_power < 0:
        raise ModelError("phase noise: bad thermal term or negative loop term")
    return to_dbc(10 ** (thermal_dbc / 10) + loop_power)
