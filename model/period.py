"""Period equation of the oscillator and the three-signal ratio."""


def half_period(q_offset, c_s, v, c_int, h, i_charge, delay, q_extra=0.0):
    """Half period, t_half = (Coff*avdd + Cs*V + Cint*2h + q_extra)/Ich + td.

    q_offset is the charge that osc_hv dumps through Coff (Coff*avdd), V the plate step, h the
    comparator's hysteresis at zero ramp rate and td the delay that each half carries (the overshoot
    past the threshold it started from, plus the delay to the threshold that ends it).
    """
    return (q_offset + c_s * v + c_int * 2 * h + q_extra) / i_charge + delay


def three_signal(t_x, t_off, t_ref, v_ref):
    """Converted input, Vx = Vref*(Tx - Toff)/(Tref - Toff)."""
    span = t_ref - t_off
    if span == 0:
        raise ValueError("reference period equals the offset period")
    return v_ref * (t_x - t_off) / span


def calibrate(inputs, readings, low, high):
    """Readings after two-point calibration at the inputs low and high (both must be in inputs)."""
    index_low, index_high = list(inputs).index(low), list(inputs).index(high)
    gain = (readings[index_high] - readings[index_low]) / (high - low)
    return [low + (reading - readings[index_low]) / gain for reading in readings]
