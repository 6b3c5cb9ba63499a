"""Conversion errors, each as a function of physical parameters.

Each function returns the charge error, or the plate voltage error, that one mechanism adds in one
half period. The oscillator model adds them into the half periods and the three-signal ratio."""

import math


def coupling_charge(c_couple, avdd):
    """Charge that a net switching rail to rail puts into vg through C_couple, Q = C_couple*avdd.

    Nets that switch only in the reference and signal phases add it there and not in the offset
    phase, which gives an offset and a gain error, Vx' = (Cs*Vx + Q)/(Cs*Vref + Q)*Vref.
    """
    return c_couple * avdd


def sampler_time_constant(r_source, r_on, c_s, c_plate):
    """Plate time constant, tau_s = (Rsource + Ron)*(Cs + Cp)."""
    return (r_source + r_on) * (c_s + c_plate)


def sampler_settling(v_step, t_half, tau_s):
    """Plate voltage still missing at the crossing, v_step*exp(-t_half/tau_s)."""
    return v_step * math.exp(-t_half / tau_s)


def integrator_settling(delta_v, t_half, tau, slew_rate):
    """vint still missing at the crossing after a dump that steps vint by delta_v.

    The OTA slews until the step left is the linear range SR*tau, then settles with tau:
    t_slew = (|delta_v| - SR*tau)/SR, error = min(|delta_v|, SR*tau)*exp(-(t_half - t_slew)/tau).
    The crossing moves by the equivalent charge Cint times this error.
    """
    linear = slew_rate * tau
    step = abs(delta_v)
    t_slew = max(0.0, (step - linear) / slew_rate)
    left = min(step, linear) * math.exp(-max(t_half - t_slew, 0.0) / tau)
    return math.copysign(left, delta_v)


def charge_injection(v, c_gate_n, c_gate_p, c_s, c_plate, t_half, tau_s):
    """Plate voltage error from the input switch's channel charge that varies with the input.

    The NMOS channel charge falls and the PMOS one rises with the input, so half of the difference,
    q = (Cgp - Cgn)*V/2, lands on the plate when the switch opens or closes. The source then takes
    it out with tau_s, which leaves q/(Cs + Cp)*exp(-t_half/tau_s) at the crossing.
    """
    q = 0.5 * (c_gate_p - c_gate_n) * v
    return q / (c_s + c_plate) * math.exp(-t_half / tau_s)


def voltage_coefficient_charge(c_s, coefficient, v):
    """Extra charge of Cs for a plate step v, with C(v) = Cs*(1 + k*v): Q - Cs*v = Cs*k*v^2/2."""
    return c_s * coefficient * v * v / 2


def leakage_plate(i_leak, r_source, r_on):
    """Plate voltage error from leakage into the plate through the source, I_leak*(Rsource + Ron)."""
    return i_leak * (r_source + r_on)


def leakage_vg_halves(q_half, i_sink, i_source, i_leak):
    """High and low half periods with a leakage I_leak into vg, which adds to one current and
    takes from the other: Q/(Isink - I_leak) + Q/(Isource + I_leak). To first order it cancels."""
    return q_half / (i_sink - i_leak), q_half / (i_source + i_leak)


def virtual_ground_charge(c_vg, error_bottom, error_top):
    """Charge that each half needs because vg is off vcm when vint crosses a threshold.

    While vint ramps, the OTA holds vg off vcm by the input that its output current needs: below vcm
    on the rising ramp (e_top at the upper threshold) and above it on the falling one (e_bottom at
    the lower threshold). A half runs from one crossing to the other, so vg moves by
    e_bottom - e_top in it, and every capacitance on vg (Cint, Coff, Cs and the wiring) takes
    Q = C_vg*(e_bottom - e_top) from the pump on top of the charge that moves vint. It is the same in
    every phase, so the three-signal ratio cancels it.
    """
    return c_vg * (error_bottom - error_top)
