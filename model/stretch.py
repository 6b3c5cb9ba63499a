"""What the 2 uV stretch row would take: the model's noise with the sampler, the charge current and
the count changed from what the corner measured."""

import dataclasses

from . import oscillator

# name, Cs and Cint factor, charge-current noise factor, Ich factor, count clock factor
OPTIONS = [
    ("as built", 1, 1.0, 1, 1),
    ("charge-current noise halved", 1, 0.5, 1, 1),
    ("20 MHz count", 1, 1.0, 1, 2),
    ("Cs and Cint x2", 2, 1.0, 1, 1),
    ("Cs and Cint x2, Ich x2", 2, 1.0, 2, 1),
    ("Cs and Cint x3, Ich x3", 3, 1.0, 3, 1),
    ("Cs and Cint x3, Ich x3, 40 MHz count", 3, 1.0, 3, 4),
    ("Cs and Cint x4, Ich x4, 40 MHz count", 4, 1.0, 4, 4),
]


def scaled(parameters, spectra, capacitance=1, pump_noise=1.0, current=1, clock=1):
    """Parameters and spectra with Cs and Cint (and with them the plate and vg) scaled by capacitance,
    Ich by current and the count clock by clock. The charge current's noise density scales with
    the current, as shot noise does, and by pump_noise on top. The plate's time constants follow
    Cs + Cp. Coff, CL, the OTA and the comparator stay as built."""
    p = parameters
    grown = (capacitance - 1) * (p.c_s + p.c_int)
    c_plate = p.c_plate + (capacitance - 1) * p.c_s
    p = dataclasses.replace(
        p, c_s=p.c_s * capacitance, c_plate=c_plate,
        plate_tau={key: value * c_plate / p.c_plate for key, value in p.plate_tau.items()},
        c_int=p.c_int * capacitance, c_vg=p.c_vg + grown,
        i_sink=p.i_sink * current, i_source=p.i_source * current, clock=p.clock * clock)
    density = pump_noise * current
    s = dataclasses.replace(spectra, pump_sink=spectra.pump_sink * density,
                            pump_source=spectra.pump_source * density)
    return p, s


def options(parameters, spectra, periods, cycles_of):
    """Total noise of each option at segment length P, with K from cycles_of(parameters), the most
    cycles that fit in a measurement at that option's own slowest period."""
    results = []
    for name, capacitance, pump_noise, current, clock in OPTIONS:
        p, s = scaled(parameters, spectra, capacitance, pump_noise, current, clock)
        cycles = cycles_of(p)
        terms, _ = oscillator.worst_noise(p, s, periods, cycles)
        results.append({"option": name, "cycles": cycles, "noise_uv": terms["total"] * 1e6,
                        "terms_uv": {key: value * 1e6 for key, value in terms.items()}})
    return results
