# ==========================================================================
# equations.py   hand equations of the pixel figures
# ==========================================================================

import math

K    = 1.380649e-23       # J/K
Q    = 1.602176634e-19    # C
EPS0 = 8.8541878128e-3    # fF/um

# Silicon dioxide around the top metals
EPS_R_OXIDE = 3.9

FEMTO = 1e-15
PICO  = 1e-12
NANO  = 1e-9
MICRO = 1e-6
MILLI = 1e-3
KILO  = 1e3

BAND_LOW_HZ  = 1e3
BAND_HIGH_HZ = 1e9


# ==========================================================================
# Guards
# ==========================================================================

# Written as "not value > 0" so that a NaN is refused as well.
def _positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value}")


def _not_negative(name, value):
    if not value >= 0:
        raise ValueError(f"{name} must not be negative, got {value}")


def _fraction(name, value):
    if not 0 <= value <= 1:
        raise ValueError(f"{name} must lie in 0..1, got {value}")


# ==========================================================================
# Charge-sensitive amplifier
# ==========================================================================

def charge_gain_mv_fc(cf_ff, cin_ff, a0):
    _positive("cf_ff", cf_ff)
    _positive("cin_ff", cin_ff)
    _positive("a0", a0)
    return 1000 / (cf_ff + (cin_ff + cf_ff) / a0)


def closed_loop_tau_ns(cl_ff, cf_ff, cin_ff, gm_us):
    _positive("cl_ff", cl_ff)
    _positive("cf_ff", cf_ff)
    _positive("cin_ff", cin_ff)
    _positive("gm_us", gm_us)

    # fF / uS is ns, so no scale factor is needed
    return (cl_ff + cf_ff) * (cin_ff + cf_ff) / (gm_us * cf_ff)


def rise_ns(cl_ff, cf_ff, cin_ff, gm_us):
    """10-90 % rise of OUT."""
    return 2.2 * closed_loop_tau_ns(cl_ff, cf_ff, cin_ff, gm_us)


def pixel_current_ua(csa_ua, comparator_ua):
    _positive("csa_ua", csa_ua)
    _positive("comparator_ua", comparator_ua)
    return csa_ua + comparator_ua


# ==========================================================================
# Linear range
# ==========================================================================

def load_saturation_v(vdd_v, vsg_v, vth_v, n, temp_k):
    """OUT at which the PMOS load leaves saturation and the open-loop gain collapses.

    The saturation voltage of the load is its overdrive over n in strong
    inversion, and never less than 4 kT/q, where a load in weak inversion
    saturates.
    """
    _positive("vdd_v", vdd_v)
    _positive("vsg_v", vsg_v)
    _positive("vth_v", vth_v)
    if not n >= 1:
        raise ValueError(f"slope factor n must be at least 1, got {n}")
    _positive("temp_k", temp_k)
    return vdd_v - max((vsg_v - vth_v) / n, 4 * K * temp_k / Q)


def linear_range_fc(baseline_v, edge_v, gain_mv_fc):
    """Charge that takes OUT from its baseline to the saturation edge of the load.

    It is negative when the edge lies below the baseline.
    """
    _positive("baseline_v", baseline_v)
    _positive("edge_v", edge_v)
    _positive("gain_mv_fc", gain_mv_fc)
    return 1000 * (edge_v - baseline_v) / gain_mv_fc


# ==========================================================================
# Noise
# ==========================================================================

def noise_band_high_hz(tau_ns, band_high_hz=BAND_HIGH_HZ):
    """Top of the flicker integral, the closed-loop corner or the band top."""
    _positive("tau_ns", tau_ns)
    _positive("band_high_hz", band_high_hz)
    return min(band_high_hz, 1 / (2 * math.pi * tau_ns * NANO))


def enc_white_e(cin_ff, cf_ff, gm_us, tau_ns, gamma, temp_k):
    """Series white noise of the input device, in electrons.

    The noise bandwidth 1/(4 tau) is not clipped at 1 GHz. Below tau = 0.25 ns
    it reaches past the band top, and the term is then pessimistic.
    """
    _positive("cin_ff", cin_ff)
    _positive("cf_ff", cf_ff)
    _positive("gm_us", gm_us)
    _positive("tau_ns", tau_ns)
    _positive("gamma", gamma)
    _positive("temp_k", temp_k)

    variance_v2 = K * temp_k * gamma / (gm_us * MICRO * tau_ns * NANO)
    return (cin_ff + cf_ff) * FEMTO * math.sqrt(variance_v2) / Q


def enc_reset_e(cf_ff, n, temp_k):
    """Noise of Mf in weak inversion, in electrons. n is the slope factor."""
    _positive("cf_ff", cf_ff)
    if not n >= 1:
        raise ValueError(f"slope factor n must be at least 1, got {n}")
    _positive("temp_k", temp_k)
    return math.sqrt(K * temp_k * cf_ff * FEMTO * n / 2) / Q


def enc_flicker_e(cin_ff, cf_ff, gm_us, flicker_a2_hz_at_1khz, low_hz, high_hz):
    """Flicker noise of the input device, in electrons.

    flicker_a2_hz_at_1khz is the drain current density at 1 kHz in A^2/Hz.
    The density is integrated flat from low_hz to high_hz, with no weighting
    by the loop response.
    """
    _positive("cin_ff", cin_ff)
    _positive("cf_ff", cf_ff)
    _positive("gm_us", gm_us)
    _not_negative("flicker_a2_hz_at_1khz", flicker_a2_hz_at_1khz)
    _positive("low_hz", low_hz)
    if not high_hz > low_hz:
        raise ValueError(f"high_hz must exceed low_hz, got {low_hz} to {high_hz}")

    gm_s = gm_us * MICRO
    coefficient_v2 = flicker_a2_hz_at_1khz * 1e3 / gm_s ** 2
    variance_v2 = coefficient_v2 * math.log(high_hz / low_hz)
    return (cin_ff + cf_ff) * FEMTO * math.sqrt(variance_v2) / Q


def enc_total_e(*terms):
    if not terms:
        raise ValueError("enc_total_e needs at least one term")
    for term in terms:
        _not_negative("ENC term", term)
    return math.sqrt(sum(term * term for term in terms))


# ==========================================================================
# Comparator and bus
# ==========================================================================

def comparator_delay_ns(c1_ff, v_trip_v, gm1_us, overdrive_mv, output_stage_ns):
    """Delay from a step of overdrive_mv at the input to the comparator output.

    The first stage is taken as linear. Once gm1 times the overdrive exceeds
    its tail current it slews, and the real delay is longer.
    """
    _positive("c1_ff", c1_ff)
    _positive("v_trip_v", v_trip_v)
    _positive("gm1_us", gm1_us)
    _positive("overdrive_mv", overdrive_mv)
    _not_negative("output_stage_ns", output_stage_ns)

    first_stage_ns = c1_ff * v_trip_v / (gm1_us * overdrive_mv * MILLI)
    return first_stage_ns + output_stage_ns


def bus_discharge_ns(bus_pf, dvdd_v, pulldown_ua):
    """Time for a net pull-down current to take a bus line down by 0.7 DVDD."""
    _positive("bus_pf", bus_pf)
    _positive("dvdd_v", dvdd_v)
    _positive("pulldown_ua", pulldown_ua)
    return bus_pf * PICO * 0.7 * dvdd_v / (pulldown_ua * MICRO) / NANO


def bus_wire_ns(bus_kohm, bus_pf):
    """Lag of the far end of a distributed RC line."""
    _not_negative("bus_kohm", bus_kohm)
    _positive("bus_pf", bus_pf)
    return 0.4 * bus_kohm * KILO * bus_pf * PICO / NANO


def bus_valid_ns(logic_ns, bus_pf, dvdd_v, pulldown_ua, bus_kohm):
    """Time for a bus line to fall by 0.7 DVDD after the hit reaches the logic.

    pulldown_ua is the net current into the line, so the pull-up current must
    be subtracted by the caller.
    """
    _not_negative("logic_ns", logic_ns)
    return (logic_ns + bus_discharge_ns(bus_pf, dvdd_v, pulldown_ua)
            + bus_wire_ns(bus_kohm, bus_pf))


def discharge_current_ua(drain_v, net_ua):
    """Constant current that takes a fixed capacitance over the same swing in the same time.

    drain_v must rise strictly and net_ua holds the current at each voltage.
    The time is C times the integral of dV / I, taken by the trapezoid rule, so
    the result is the harmonic mean of the current over the swing. A current
    that is not positive somewhere never finishes the swing and is refused.
    """
    if len(drain_v) != len(net_ua) or len(drain_v) < 2:
        raise ValueError(f"need two or more voltages with a current each, got "
                         f"{len(drain_v)} voltages and {len(net_ua)} currents")
    for volt in drain_v:
        if not math.isfinite(volt):
            raise ValueError(f"drain_v must be finite, got {volt}")
    for current in net_ua:
        _positive("net_ua", current)
    steps = [high - low for low, high in zip(drain_v, drain_v[1:])]
    if not all(step > 0 for step in steps):
        raise ValueError("drain_v must rise strictly")
    inverse = sum(step * (1 / first + 1 / second) / 2
                  for step, first, second in zip(steps, net_ua, net_ua[1:]))
    return (drain_v[-1] - drain_v[0]) / inverse


# ==========================================================================
# Reset pedestal
# ==========================================================================

def channel_charge_fc(w_um, l_um, cox_ff_um2, vgs_v, vth_v):
    _positive("w_um", w_um)
    _positive("l_um", l_um)
    _positive("cox_ff_um2", cox_ff_um2)
    return cox_ff_um2 * w_um * l_um * max(vgs_v - vth_v, 0.0)


def reset_pedestal_fc(channel_fc, overlap_ff, vrst_v, vfb_v, share):
    """Charge left at IN by the release of Mf.

    share is the part of the released charge that reaches IN after the
    release ramp. It is applied to the overlap term as well as to the channel.
    """
    _not_negative("channel_fc", channel_fc)
    _positive("overlap_ff", overlap_ff)
    _fraction("share", share)
    return (channel_fc + overlap_ff * (vrst_v - vfb_v)) * share


def reset_pedestal_mv(channel_fc, overlap_ff, vrst_v, vfb_v, share, cf_ff):
    """Step of OUT caused by the reset pedestal."""
    _positive("cf_ff", cf_ff)
    return 1000 * reset_pedestal_fc(channel_fc, overlap_ff, vrst_v, vfb_v, share) / cf_ff


# ==========================================================================
# Test injection
# ==========================================================================

def sidewall_plate_ff(thickness_um, perimeter_um, gap_um, eps_r=EPS_R_OXIDE):
    """Facing sidewalls as a parallel plate."""
    _positive("thickness_um", thickness_um)
    _positive("perimeter_um", perimeter_um)
    _positive("gap_um", gap_um)
    _positive("eps_r", eps_r)
    return EPS0 * eps_r * thickness_um * perimeter_um / gap_um


def sidewall_fringe_ff(perimeter_um, gap_um, ring_width_um, eps_r=EPS_R_OXIDE):
    """Fringe over one face (top or bottom) of two metals side by side.

    The field lines are taken as semicircles centred in the gap, from the
    edge of the electrode (radius gap/2) out to the far edge of the ring
    (radius gap/2 + ring_width). A line of radius r is pi r long, so the
    fringe is eps0 eps_r (perimeter / pi) ln(1 + 2 ring_width / gap).
    """
    _positive("perimeter_um", perimeter_um)
    _positive("gap_um", gap_um)
    _positive("ring_width_um", ring_width_um)
    _positive("eps_r", eps_r)
    return EPS0 * eps_r * perimeter_um / math.pi * math.log(1 + 2 * ring_width_um / gap_um)


def injection_cap_ff(thickness_um, perimeter_um, gap_um, ring_width_um, eps_r=EPS_R_OXIDE):
    """Lateral capacitance from the electrode to the ring around it.

    C = eps0 eps_r (t P / g + 2 (P / pi) ln(1 + 2 w / g)), the plate of the
    facing sidewalls and the fringe of the top and the bottom face. Corners
    of the square are ignored. A shield under the gap takes part of the
    lower fringe, so the plate alone is the lower bound of the estimate.
    """
    return (sidewall_plate_ff(thickness_um, perimeter_um, gap_um, eps_r)
            + 2 * sidewall_fringe_ff(perimeter_um, gap_um, ring_width_um, eps_r))
