"""Input-referred noise of one measurement, term by term.

A measurement is K cycles of six segments of P periods, in the order offset, reference, signal,
signal, reference, offset. The converted value is Vx = Vref*(Tx - Toff)/(Tref - Toff), so a time
error dL = dTx - (1 - a)*dToff - a*dTref of the phase sums (a = Vx/Vref) gives
dV = Ich/(2*Cs*N)*dL, with N = 2*P*K periods a phase. Every term below is the variance of dL from
its own mechanism, through the transfer of that segment sequence.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SEQUENCE = ("offset", "reference", "signal", "signal", "reference", "offset")


def phase_weights(alpha):
    """Weight of each phase's time in dL, for an input of alpha times the reference."""
    return {"signal": 1.0, "offset": -(1.0 - alpha), "reference": -alpha}


def cycle_halves(halves, periods):
    """Half periods of one cycle as (start, end, phase, high), from halves[phase] = (t_high, t_low)."""
    result, time = [], 0.0
    for phase in SEQUENCE:
        t_high, t_low = halves[phase]
        for _ in range(periods):
            result.append((time, time + t_high, phase, True))
            time += t_high
            result.append((time, time + t_low, phase, False))
            time += t_low
    return result


def crossing_weights(cycle, weights):
    """Times and weights of the crossings of one cycle for noise sampled at the crossings.

    A sample n at crossing j moves the two halves beside it the same way, and the ramp direction
    alternates, so its weight is (-1)^j*(c[j-1] + c[j]). The cycle repeats, so the first crossing
    takes the last half of the cycle as its predecessor."""
    c = [weights[phase] for _, _, phase, _ in cycle]
    times = np.array([start for start, _, _, _ in cycle])
    signs = np.array([1.0 if high else -1.0 for _, _, _, high in cycle])
    return times, signs * (np.array(c) + np.roll(c, 1))


def boundary_weights(cycle, weights, periods):
    """Times and weights of the segment boundaries of one cycle, c(before) - c(after)."""
    c = [weights[phase] for phase in SEQUENCE]
    times = np.array([cycle[2 * periods * k][0] for k in range(len(SEQUENCE))])
    return times, np.roll(c, 1) - np.array(c)


def active_halves(cycle, weights, high):
    """(start, end, weight) of the halves in which one side of the pump runs: the sink while osc_hv is
    high, the source while it is low."""
    return [(start, end, weights[phase]) for start, end, phase, is_high in cycle if is_high == high]


def _interpolate(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def phasors(grid, times):
    """exp(-j*2*pi*f*t) for every t (rows) and every f of a uniform grid (columns).

    The columns come from a running product along the grid, which costs a multiply where exp costs
    a sine and a cosine; over 10^4 columns the rounding stays near 1e-12."""
    times = np.asarray(times, float)
    table = np.empty((times.size, grid.size), complex)
    if grid.size == 0:
        return table
    table[:, 0] = np.exp(-2j * np.pi * grid[0] * times)
    if grid.size > 1:
        table[:, 1:] = np.exp(-2j * np.pi * (grid[1] - grid[0]) * times)[:, None]
        np.cumprod(table, axis=1, out=table)
    return table


def weighted_sum(table, weights):
    """Sum of the rows of table times their weights. A matrix product would hand this to BLAS, whose
    threads break the one-thread rule of the benches."""
    table *= np.asarray(weights, float)[:, None]
    return table.sum(axis=0)


def _array_factor(grid, cycle_time, cycles):
    """|sum over K cycles of exp(-j*2*pi*f*k*Tc)|^2, the Fejer kernel."""
    x = np.pi * grid * cycle_time
    numerator = np.sin(cycles * x) ** 2
    denominator = np.sin(x) ** 2
    small = denominator < 1e-20
    return np.where(small, float(cycles) ** 2, numerator / np.where(small, 1.0, denominator))


def sequence_variance(frequency, density, items, cycle_time, cycles, kind, f_split):
    """Integral of S(f)*|G(f)|^2 for K repeats of one cycle, S one-sided.

    items are (time, weight) impulses for noise sampled at instants, or (start, end, weight)
    rectangles for a current integrated over intervals. Below f_split G is summed exactly on a grid
    fine enough for the K-cycle kernel; above it the cross terms average out, leaving K*sum(w^2)
    for impulses and K*sum(w^2)/(2*pi^2*f^2) for rectangles. The spectrum is not extended below its
    first frequency."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the spectrum's frequencies must rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the spectrum has a negative or non-finite density")
    f_split = min(f_split, frequency[-1])
    step = 1.0 / (4.0 * cycles * cycle_time)
    grid = np.arange(frequency[0], f_split, step)
    omega = 2j * np.pi * grid
    if kind == "impulse":
        times = [time for time, _ in items]
        weights = np.array([weight for _, weight in items])
        g = weighted_sum(phasors(grid, times), weights)
        high_weight = float(np.sum(weights ** 2))
    elif kind == "rectangle":
        starts = [start for start, _, _ in items]
        ends = [end for _, end, _ in items]
        weights = np.array([weight for _, _, weight in items])
        g = (weighted_sum(phasors(grid, starts), weights) - weighted_sum(phasors(grid, ends), weights)) / omega
        high_weight = float(np.sum(weights ** 2)) / (2 * np.pi ** 2)
    else:
        raise ValueError(f"unknown kind {kind}")
    low = np.trapezoid(_interpolate(frequency, density, grid) * np.abs(g) ** 2
                       * _array_factor(grid, cycle_time, cycles), grid)

    above = frequency > f_split
    f_high = np.concatenate(([f_split], frequency[above]))
    s_high = np.concatenate((_interpolate(frequency, density, np.array([f_split])), density[above]))
    if kind == "rectangle":
        s_high = s_high / f_high ** 2
    high = cycles * high_weight * np.trapezoid(s_high, f_high) if f_high.size > 1 else 0.0
    return float(low + high)


def to_input(variance, i_charge, c_s, periods, cycles):
    """Input-referred rms of a phase-sum time variance, Ich/(2*Cs*N)*sqrt(var), N = 2*P*K."""
    return i_charge / (2 * c_s * 2 * periods * cycles) * math.sqrt(variance)


def plate_variance(temperature, resistance, capacitance):
    """Noise of a plate fed through R, 4kTR times the noise bandwidth 1/(4RC) of its pole, kT/C."""
    return 4 * BOLTZMANN * temperature * resistance / (4 * resistance * capacitance)


def kt_c(temperature, r_source, c_plate, c_s, i_charge, cycle, weights, cycles):
    """kT/C sampling noise, source included, as the variance of dL.

    The plate sits on a source through Rsource + Ron at every crossing, so its noise there is
    4kTR integrated through the RC pole, kT/(Cs + Cp) whatever R is, and the thermopile's 100 kOhm
    thermal noise is part of it in the signal phase. Cs carries Cs*v into vg, so a crossing weighs
    Cs/Ich. Samples half a period apart are independent (tau_s is 2 us), and a phase of N periods
    gives sqrt(kT/C)*sqrt(2/N) of input noise."""
    variance = plate_variance(temperature, r_source, c_plate)
    _, w = crossing_weights(cycle, weights)
    return cycles * float(np.sum(w ** 2)) * variance * (c_s / i_charge) ** 2


def crossing_noise(frequency, density, c_int, i_charge, cycle, weights, cycle_time, cycles, f_split):
    """Noise referred to vint and sampled at the crossings (OTA output noise, comparator input
    noise), as the variance of dL. A crossing moves by n/S with S = Ich/Cint, so it weighs Cint/Ich.
    For white samples a phase of N periods gives Cint*sigma/Cs*sqrt(2/N) of input noise."""
    times, w = crossing_weights(cycle, weights)
    items = list(zip(times, w * c_int / i_charge))
    return sequence_variance(frequency, density, items, cycle_time, cycles, "impulse", f_split)


def comparator_density(frequency, density, delay):
    """Comparator input noise as the crossing sees it: the decision averages over about its own
    delay, so the density is weighted by sinc^2(f*td)."""
    return density * np.sinc(np.asarray(frequency) * delay) ** 2


def pump_white(kappa, i_charge, cycle, weights, cycles, high):
    """White charge-current noise kappa*2q*Ich of one side of the pump, as the variance of dL.

    Each half integrates the current for t_half, so its time error has variance
    kappa*q*Ich*t_half/Ich^2, and a phase of N periods gives
    sqrt(kappa*q*Ich*t_half)/(Cs*sqrt(2N)) of input noise from both sides together."""
    total = sum(weight ** 2 * (end - start) for start, end, weight in active_halves(cycle, weights, high))
    return cycles * kappa * CHARGE * i_charge * total / i_charge ** 2


def pump_excess(frequency, density, kappa, i_charge, cycle, weights, cycle_time, cycles, high, f_split):
    """Charge-current noise above the white floor kappa*2q*Ich (flicker, and the rise above some
    10 kHz), from the .noise spectrum through the segment sequence's transfer, as the variance of dL."""
    excess = np.maximum(np.asarray(density) - kappa * 2 * CHARGE * i_charge, 0.0)
    items = [(start, end, weight / i_charge) for start, end, weight in active_halves(cycle, weights, high)]
    return sequence_variance(frequency, excess, items, cycle_time, cycles, "rectangle", f_split)


def count_step_variance(clock, edges=2, duty=0.5):
    """Variance of one boundary's count error. Counting both edges splits each clock period into steps
    of duty*T and (1 - duty)*T; a boundary falls into each with its share of T and is then uniform
    over it, which gives (d^3 + (1 - d)^3)*T^2/12, a quarter of T^2/12 at 50% and 3% more at 45/55."""
    if edges == 1:
        return 1 / (12 * clock ** 2)
    if edges != 2 or not 0 < duty < 1:
        raise ValueError(f"a count on {edges} edges with a duty cycle of {duty}")
    return (duty ** 3 + (1 - duty) ** 3) / (12 * clock ** 2)


def quantisation(clock, cycle, weights, periods, cycles, edges=2, duty=0.5):
    """Quantisation of the clock count, as the variance of dL.

    Every segment boundary is counted with an error uniform over one count step, and a boundary
    shared by two phases counts in both, so it weighs c(before) - c(after). Boundaries inside a
    phase (signal to signal, offset to offset) cancel."""
    _, w = boundary_weights(cycle, weights, periods)
    return cycles * float(np.sum(w ** 2)) * count_step_variance(clock, edges, duty)


def kappa(frequency, density, i_charge, band=(1e3, 10e3)):
    """White level of a charge-current spectrum over its shot noise, mean over 1 to 10 kHz / (2q*Ich)."""
    frequency = np.asarray(frequency)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points in the white band")
    return float(np.mean(np.asarray(density)[inside])) / (2 * CHARGE * i_charge)
