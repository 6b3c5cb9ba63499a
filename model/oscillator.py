"""The oscillator's half periods with every error term, the transfer curve and the noise budget."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import errors, noise
from .period import calibrate, half_period, three_signal

INPUTS = np.round(np.linspace(-2e-3, 50e-3, 53), 6)
PHASES = ("offset", "reference", "signal")


@dataclass
class Parameters:
    """Parameters of one corner, every one of them from a simulation at that corner."""
    avdd: float
    temperature: float          # K
    c_s: float                  # plate to vg
    c_plate: float              # everything on the plate, Cs included
    c_int: float
    q_offset: float             # charge that osc_hv dumps into vg at each edge, Coff*avdd
    c_load: float               # on vint
    i_sink: float               # osc_hv high
    i_source: float             # osc_hv low
    h: float                    # comparator hysteresis at zero ramp rate
    delay: float                # per half: overshoot past one threshold plus delay at the next
    r_on: float
    tau_integrator: float       # vint response to a dump, worse plate position
    slew_rate: float
    couplings: dict = field(default_factory=dict)   # phase -> capacitance to vg switching only there
    c_gate_n: float = 0.0
    c_gate_p: float = 0.0
    cs_coefficient: float = 0.0  # 1/V
    leak_plate: float = 0.0      # A into the plate at vcm
    leak_plate_slope: float = 0.0  # A/V
    leak_vg: float = 0.0
    c_vg: float = 0.0           # everything on vg, Cint, Coff and Cs included
    vg_error_bottom: float = 0.0  # vg - vcm as vint falls through the lower threshold
    vg_error_top: float = 0.0   # and as it rises through the upper one
    # the plate in the running loop, by the path that a phase's high half uses (offset is vcm)
    plate_tau: dict = field(default_factory=dict)
    plate_left: dict = field(default_factory=dict)   # what the kick leaves at the edge, see plate_start
    vg_share: float = 0.0       # vg's share of the plate's distance on the inp path
    r_source: float = 100e3
    r_reference: float = 1e3
    r_vcm: float = 1e3
    v_ref: float = 50e-3
    clock: float = 10e6
    clock_edges: int = 2        # the counter counts both edges
    clock_duty: float = 0.45    # worst of 50 +- 5%

    @property
    def i_charge(self):
        return 0.5 * (self.i_sink + self.i_source)


def source_resistance(parameters, phase):
    return {"signal": parameters.r_source, "reference": parameters.r_reference,
            "offset": parameters.r_vcm}[phase]


def plate_start(parameters, phase, step):
    """Distance the plate still has to settle, extrapolated back to the osc edge, in the direction of
    the step. On the 100 kOhm path it is the step plus what the kick leaves once vg has recovered. On
    the 1 kOhm paths the step settles within the switching (R*Cs is about 35 ns), so only vg's
    recovery is left, whatever the step."""
    left = parameters.plate_left[phase]
    return step + left if phase == "signal" else left


def half_charges(parameters, phase, v, t_guess):
    """Charge of the high and the low half for input v in phase, every error applied at t_guess.
    The high half runs on the phase's own path, the low half on vcm."""
    p = parameters
    if set(p.plate_tau) != set(PHASES) or set(p.plate_left) != set(PHASES):
        raise ValueError("the plate's time constants and starts are needed for every phase")
    step = 0.0 if phase == "offset" else v
    q_couple = errors.coupling_charge(p.couplings.get(phase, 0.0), p.avdd)
    q_vg = errors.virtual_ground_charge(p.c_vg, p.vg_error_bottom, p.vg_error_top)

    result = []
    for path in (phase, "offset"):
        tau_s = p.plate_tau[path]
        left = errors.sampler_settling(plate_start(p, path, step), t_guess, tau_s)
        plate = step - left
        plate += errors.charge_injection(step, p.c_gate_n, p.c_gate_p, p.c_s, p.c_plate - p.c_s, t_guess, tau_s)
        if step:
            plate += errors.leakage_plate(p.leak_plate_slope * step, source_resistance(p, phase), p.r_on)
        q_plate = p.c_s * plate + errors.voltage_coefficient_charge(p.c_s, p.cs_coefficient, step)
        if path == "signal":
            q_plate -= p.vg_share * p.c_vg * left
        delta_v = (p.q_offset + q_plate) / p.c_int
        q_lost = p.c_int * errors.integrator_settling(delta_v, t_guess, p.tau_integrator, p.slew_rate)
        result.append(p.q_offset + q_plate + q_couple + q_vg - q_lost)
    return result


def halves(parameters, phase, v):
    """(t_high, t_low) for input v in phase."""
    p = parameters
    step = 0.0 if phase == "offset" else v
    q_couple = errors.coupling_charge(p.couplings.get(phase, 0.0), p.avdd)
    q_vg = errors.virtual_ground_charge(p.c_vg, p.vg_error_bottom, p.vg_error_top)
    t_guess = half_period(p.q_offset, p.c_s, step, p.c_int, p.h, p.i_charge, p.delay, q_couple + q_vg)
    q_high, q_low = half_charges(p, phase, v, t_guess)
    extra = p.c_int * 2 * p.h
    t_high, _ = errors.leakage_vg_halves(q_high + extra, p.i_sink, p.i_source, p.leak_vg)
    _, t_low = errors.leakage_vg_halves(q_low + extra, p.i_sink, p.i_source, p.leak_vg)
    return t_high + p.delay, t_low + p.delay


def period(parameters, phase, v):
    return sum(halves(parameters, phase, v))


def transfer(parameters, inputs=INPUTS):
    """Converted values before calibration and the deviation after two-point calibration (ppm of
    full scale) over inputs."""
    t_off = period(parameters, "offset", 0.0)
    t_ref = period(parameters, "reference", parameters.v_ref)
    readings = [three_signal(period(parameters, "signal", v), t_off, t_ref, parameters.v_ref) for v in inputs]
    calibrated = calibrate(inputs, readings, inputs[0], inputs[-1])
    deviation = [(c - v) / parameters.v_ref * 1e6 for c, v in zip(calibrated, inputs)]
    return readings, deviation


def worst(values):
    """Largest magnitude, so that a worst pick does not depend on the order or the sign."""
    return max(abs(value) for value in values)


@dataclass
class Spectra:
    """Noise densities, one-sided, against frequency in Hz."""
    pump_frequency: np.ndarray
    pump_sink: np.ndarray        # A^2/Hz
    pump_source: np.ndarray
    vint_frequency: np.ndarray
    vint_ota: np.ndarray         # V^2/Hz at vint, the OTA's own share
    comparator_frequency: np.ndarray
    comparator_input: np.ndarray  # V^2/Hz at the comparator input


def cycle_of(parameters, periods, v):
    half = {"offset": halves(parameters, "offset", 0.0),
            "reference": halves(parameters, "reference", parameters.v_ref),
            "signal": halves(parameters, "signal", v)}
    cycle = noise.cycle_halves(half, periods)
    return cycle, cycle[-1][1]


def noise_terms(parameters, spectra, periods, cycles, v, weights=None):
    """Input-referred rms of each noise term, in V, for a measurement of K cycles at input v."""
    p = parameters
    weights = weights or noise.phase_weights(v / p.v_ref)
    cycle, cycle_time = cycle_of(p, periods, v)
    f_split = 2.0 / min(end - start for start, end, _, _ in cycle)
    kappa_sink = noise.kappa(spectra.pump_frequency, spectra.pump_sink, p.i_sink)
    kappa_source = noise.kappa(spectra.pump_frequency, spectra.pump_source, p.i_source)
    comparator = noise.comparator_density(spectra.comparator_frequency, spectra.comparator_input, p.delay / 2)

    variances = {
        "kt_c": noise.kt_c(p.temperature, p.r_source + p.r_on, p.c_plate, p.c_s, p.i_charge, cycle, weights, cycles),
        "ota": noise.crossing_noise(spectra.vint_frequency, spectra.vint_ota, p.c_int, p.i_charge, cycle, weights,
                                    cycle_time, cycles, f_split),
        "comparator": noise.crossing_noise(spectra.comparator_frequency, comparator, p.c_int, p.i_charge, cycle,
                                           weights, cycle_time, cycles, f_split),
        "pump_white": noise.pump_white(kappa_sink, p.i_sink, cycle, weights, cycles, True)
        + noise.pump_white(kappa_source, p.i_source, cycle, weights, cycles, False),
        "pump_flicker": noise.pump_excess(spectra.pump_frequency, spectra.pump_sink, kappa_sink, p.i_sink, cycle,
                                          weights, cycle_time, cycles, True, f_split)
        + noise.pump_excess(spectra.pump_frequency, spectra.pump_source, kappa_source, p.i_source, cycle,
                            weights, cycle_time, cycles, False, f_split),
        "quantisation": noise.quantisation(p.clock, cycle, weights, periods, cycles, p.clock_edges, p.clock_duty),
    }
    terms = {name: noise.to_input(variance, p.i_charge, p.c_s, periods, cycles) for name, variance in variances.items()}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def worst_noise(parameters, spectra, periods, cycles, inputs=(INPUTS[0], INPUTS[-1])):
    """Noise terms at the input whose total is largest. The variance is quadratic in the input, so
    the worst lies at an end of the range."""
    results = [(noise_terms(parameters, spectra, periods, cycles, v), v) for v in inputs]
    return max(results, key=lambda item: item[0]["total"])

