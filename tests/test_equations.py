# ==========================================================================
# test_equations.py   hand equations against worked numbers
# ==========================================================================

import math

import pytest

from kospixelsizer import equations

# Written out here rather than taken from the module, so a wrong constant shows
K = 1.380649e-23
Q = 1.602176634e-19

TIGHT = 1e-6


# ==========================================================================
# Worked points
# ==========================================================================

def test_constants():
    assert equations.K == K
    assert equations.Q == Q


def test_charge_gain():
    gain = equations.charge_gain_mv_fc(cf_ff=6.5, cin_ff=130, a0=500)
    assert gain == pytest.approx(1000 / (6.5 + 136.5 / 500), rel=TIGHT)   # 147.65


def test_closed_loop_tau():
    tau = equations.closed_loop_tau_ns(cl_ff=50, cf_ff=6.5, cin_ff=130, gm_us=100)
    assert tau == pytest.approx(56.5 * 136.5 / (100 * 6.5), rel=TIGHT)   # 11.865


def test_rise():
    rise = equations.rise_ns(cl_ff=50, cf_ff=6.5, cin_ff=130, gm_us=100)
    assert rise == pytest.approx(2.2 * 56.5 * 136.5 / (100 * 6.5), rel=TIGHT)   # 26.103


def test_enc_white():
    enc = equations.enc_white_e(cin_ff=130, cf_ff=6.5, gm_us=100, tau_ns=10, gamma=0.7,
                                temp_k=300)
    want = math.sqrt(K * 300 * 0.7 / (100e-6 * 10e-9)) * 136.5e-15 / Q   # 45.87
    assert enc == pytest.approx(want, rel=TIGHT)


def test_enc_reset():
    enc = equations.enc_reset_e(cf_ff=6.5, n=1.3, temp_k=300)
    want = math.sqrt(K * 300 * 6.5e-15 * 1.3 / 2) / Q   # 26.11
    assert enc == pytest.approx(want, rel=TIGHT)


def test_enc_flicker():
    enc = equations.enc_flicker_e(cin_ff=130, cf_ff=6.5, gm_us=100, flicker_a2_hz_at_1khz=1e-22,
                                  low_hz=1e3, high_hz=1e7)
    want = math.sqrt(1e-22 * 1e3 * math.log(1e7 / 1e3) / 100e-6 ** 2) * 136.5e-15 / Q   # 8.18
    assert enc == pytest.approx(want, rel=TIGHT)


def test_noise_band_ends_at_the_loop_corner():
    high = equations.noise_band_high_hz(tau_ns=10)
    assert high == pytest.approx(1 / (2 * math.pi * 10e-9), rel=TIGHT)   # 15.9 MHz


def test_noise_band_ends_at_1_ghz():
    # The loop corner of 0.1 ns lies at 1.59 GHz, above the band
    assert equations.noise_band_high_hz(tau_ns=0.1) == 1e9
    assert equations.noise_band_high_hz(tau_ns=0.1, band_high_hz=2e9) == pytest.approx(
        1 / (2 * math.pi * 0.1e-9), rel=TIGHT)


def test_enc_total():
    assert equations.enc_total_e(3, 4, 12) == pytest.approx(math.sqrt(9 + 16 + 144), rel=TIGHT)


def test_pixel_current():
    assert equations.pixel_current_ua(csa_ua=8, comparator_ua=2.5) == pytest.approx(8 + 2.5)


def test_load_saturation():
    # M3 at ss_hot: 3.0 V supply, VSG 1.531 V, |Vtp| 0.683 V
    edge = equations.load_saturation_v(vdd_v=3.0, vsg_v=1.531, vth_v=0.683, n=1.3,
                                       temp_k=358.15)
    assert edge == pytest.approx(3.0 - 0.848 / 1.3, rel=TIGHT)   # 2.3477


def test_load_saturation_in_weak_inversion():
    # 17 mV of overdrive over n is below 4 kT/q, which then sets the edge
    edge = equations.load_saturation_v(vdd_v=3.0, vsg_v=0.7, vth_v=0.683, n=1.3, temp_k=358.15)
    assert edge == pytest.approx(3.0 - 4 * K * 358.15 / Q, rel=TIGHT)   # 2.8765


def test_linear_range():
    charge = equations.linear_range_fc(baseline_v=0.6, edge_v=2.35, gain_mv_fc=156.5)
    assert charge == pytest.approx(1000 * 1.75 / 156.5, rel=TIGHT)   # 11.18


def test_linear_range_below_the_baseline():
    charge = equations.linear_range_fc(baseline_v=0.6, edge_v=0.5, gain_mv_fc=150)
    assert charge == pytest.approx(-100 / 150, rel=TIGHT)


def test_comparator_delay():
    delay = equations.comparator_delay_ns(c1_ff=20, v_trip_v=0.5, gm1_us=50, overdrive_mv=10,
                                          output_stage_ns=1.5)
    want = 20e-15 * 0.5 / (50e-6 * 10e-3) / 1e-9 + 1.5   # 21.5
    assert delay == pytest.approx(want, rel=TIGHT)


def test_bus_valid():
    valid = equations.bus_valid_ns(logic_ns=0.8, bus_pf=1.2, dvdd_v=3.3, pulldown_ua=200,
                                   bus_kohm=2)
    discharge = 1.2e-12 * 0.7 * 3.3 / 200e-6 / 1e-9   # 13.86
    wire = 0.4 * 2e3 * 1.2e-12 / 1e-9                 # 0.96
    assert valid == pytest.approx(0.8 + discharge + wire, rel=TIGHT)   # 15.62
    assert equations.bus_discharge_ns(bus_pf=1.2, dvdd_v=3.3, pulldown_ua=200) == \
        pytest.approx(discharge, rel=TIGHT)
    assert equations.bus_wire_ns(bus_kohm=2, bus_pf=1.2) == pytest.approx(wire, rel=TIGHT)


def test_discharge_current_of_a_constant_current():
    volts = [0.9, 1.5, 2.2, 3.0]
    assert equations.discharge_current_ua(volts, [120.0] * 4) == pytest.approx(120, rel=TIGHT)


def test_discharge_current_is_the_harmonic_mean():
    # I = a V takes a constant C from 3 V to 0.9 V in C ln(3 / 0.9) / a, so the
    # constant current of the same time is a (3 - 0.9) / ln(3 / 0.9)
    volts = [0.9 + 2.1 * step / 2000 for step in range(2001)]
    found = equations.discharge_current_ua(volts, [50 * volt for volt in volts])
    assert found == pytest.approx(50 * 2.1 / math.log(3 / 0.9), rel=1e-6)   # 87.22

    # two points: the trapezoid of 1 / I
    assert equations.discharge_current_ua([1.0, 2.0], [100.0, 300.0]) == \
        pytest.approx(1 / ((1 / 100 + 1 / 300) / 2), rel=TIGHT)   # 150


@pytest.mark.parametrize("current, ok", [(0.0, False), (-1e-9, False), (math.nan, False),
                                         (1e-9, True)])
def test_discharge_current_just_past_zero(current, ok):
    volts, currents = [0.9, 2.0, 3.0], [80.0, current, 120.0]
    if ok:
        assert equations.discharge_current_ua(volts, currents) > 0
    else:
        with pytest.raises(ValueError, match="net_ua"):
            equations.discharge_current_ua(volts, currents)


@pytest.mark.parametrize("volts, currents, message", [
    ([], [], "two or more"),
    ([3.0], [100.0], "two or more"),
    ([0.9, 3.0], [100.0], "two or more"),
    ([0.9, math.nan, 3.0], [100.0, 100.0, 100.0], "finite"),
    ([0.9, 0.9, 3.0], [100.0, 100.0, 100.0], "rise strictly"),
    ([3.0, 0.9], [100.0, 100.0], "rise strictly"),
])
def test_discharge_current_refuses_missing_and_garbled_swings(volts, currents, message):
    with pytest.raises(ValueError, match=message):
        equations.discharge_current_ua(volts, currents)


def test_channel_charge():
    charge = equations.channel_charge_fc(w_um=0.3, l_um=0.45, cox_ff_um2=4.9, vgs_v=2.0,
                                         vth_v=0.7)
    assert charge == pytest.approx(4.9 * 0.3 * 0.45 * (2.0 - 0.7), rel=TIGHT)   # 0.86


@pytest.mark.parametrize("vgs_v", [0.7, 0.5, -1.0])
def test_channel_charge_below_threshold(vgs_v):
    assert equations.channel_charge_fc(w_um=0.3, l_um=0.45, cox_ff_um2=4.9, vgs_v=vgs_v,
                                       vth_v=0.7) == 0


def test_reset_pedestal():
    charge = equations.reset_pedestal_fc(channel_fc=0.4, overlap_ff=0.15, vrst_v=2.0, vfb_v=0.6,
                                         share=0.1)
    assert charge == pytest.approx((0.4 + 0.15 * (2.0 - 0.6)) * 0.1, rel=TIGHT)   # 0.061


def test_reset_pedestal_at_out():
    step = equations.reset_pedestal_mv(channel_fc=0.4, overlap_ff=0.15, vrst_v=2.0, vfb_v=0.6,
                                       share=0.1, cf_ff=6.5)
    want = 1000 * (0.4 + 0.15 * (2.0 - 0.6)) * 0.1 / 6.5   # 9.38
    assert step == pytest.approx(want, rel=TIGHT)


# ==========================================================================
# Sense
# ==========================================================================

def test_rise_tells_cf_from_cin():
    rise = equations.rise_ns(cl_ff=50, cf_ff=6.5, cin_ff=130, gm_us=100)
    swapped = equations.rise_ns(cl_ff=50, cf_ff=130, cin_ff=6.5, gm_us=100)
    assert swapped == pytest.approx(2.2 * 180 * 136.5 / (100 * 130), rel=TIGHT)   # 4.158
    assert swapped != pytest.approx(rise, rel=0.01)


def test_charge_gain_tells_cf_from_cin():
    swapped = equations.charge_gain_mv_fc(cf_ff=130, cin_ff=6.5, a0=500)
    assert swapped == pytest.approx(1000 / (130 + 136.5 / 500), rel=TIGHT)   # 7.68


def test_enc_total_ignores_order():
    forward = equations.enc_total_e(3, 4, 12)
    backward = equations.enc_total_e(12, 4, 3)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert equations.enc_total_e(5) == 5


def test_pedestal_follows_the_reset_swing():
    # A reset level below VFB turns the overlap term around
    charge = equations.reset_pedestal_fc(channel_fc=0.4, overlap_ff=0.15, vrst_v=0.6, vfb_v=2.0,
                                         share=0.1)
    assert charge == pytest.approx((0.4 - 0.15 * 1.4) * 0.1, rel=TIGHT)   # 0.019


# ==========================================================================
# Guards
# ==========================================================================

VALID = {
    "charge_gain_mv_fc":   dict(cf_ff=6.5, cin_ff=130, a0=500),
    "closed_loop_tau_ns":  dict(cl_ff=50, cf_ff=6.5, cin_ff=130, gm_us=100),
    "rise_ns":             dict(cl_ff=50, cf_ff=6.5, cin_ff=130, gm_us=100),
    "enc_white_e":         dict(cin_ff=130, cf_ff=6.5, gm_us=100, tau_ns=10, gamma=0.7,
                                temp_k=300),
    "enc_reset_e":         dict(cf_ff=6.5, n=1.3, temp_k=300),
    "enc_flicker_e":       dict(cin_ff=130, cf_ff=6.5, gm_us=100, flicker_a2_hz_at_1khz=1e-22,
                                low_hz=1e3, high_hz=1e7),
    "noise_band_high_hz":  dict(tau_ns=10, band_high_hz=1e9),
    "pixel_current_ua":    dict(csa_ua=8, comparator_ua=2.5),
    "comparator_delay_ns": dict(c1_ff=20, v_trip_v=0.5, gm1_us=50, overdrive_mv=10,
                                output_stage_ns=1.5),
    "bus_valid_ns":        dict(logic_ns=0.8, bus_pf=1.2, dvdd_v=3.3, pulldown_ua=200,
                                bus_kohm=2),
    "bus_discharge_ns":    dict(bus_pf=1.2, dvdd_v=3.3, pulldown_ua=200),
    "bus_wire_ns":         dict(bus_kohm=2, bus_pf=1.2),
    "channel_charge_fc":   dict(w_um=0.3, l_um=0.45, cox_ff_um2=4.9, vgs_v=2.0, vth_v=0.7),
    "reset_pedestal_fc":   dict(channel_fc=0.4, overlap_ff=0.15, vrst_v=2.0, vfb_v=0.6,
                                share=0.1),
    "reset_pedestal_mv":   dict(channel_fc=0.4, overlap_ff=0.15, vrst_v=2.0, vfb_v=0.6,
                                share=0.1, cf_ff=6.5),
    "load_saturation_v":   dict(vdd_v=3.0, vsg_v=1.531, vth_v=0.683, n=1.3, temp_k=358.15),
    "linear_range_fc":     dict(baseline_v=0.6, edge_v=2.35, gain_mv_fc=156.5),
}

POSITIVE = [(function, argument)
            for function, arguments in VALID.items()
            for argument in arguments
            if argument not in ("vgs_v", "vth_v", "vrst_v", "vfb_v", "n", "channel_fc",
                                "flicker_a2_hz_at_1khz", "output_stage_ns", "logic_ns",
                                "bus_kohm", "share", "high_hz", "vdd_v", "edge_v")]

NOT_NEGATIVE = [("reset_pedestal_fc", "channel_fc"), ("reset_pedestal_mv", "channel_fc"),
                ("enc_flicker_e", "flicker_a2_hz_at_1khz"),
                ("comparator_delay_ns", "output_stage_ns"), ("bus_valid_ns", "logic_ns"),
                ("bus_valid_ns", "bus_kohm"), ("bus_wire_ns", "bus_kohm")]

SHARE = ["reset_pedestal_fc", "reset_pedestal_mv"]


def call(function, **changes):
    return getattr(equations, function)(**{**VALID[function], **changes})


@pytest.mark.parametrize("function, argument", POSITIVE)
def test_positive_guard(function, argument):
    with pytest.raises(ValueError, match=argument):
        call(function, **{argument: 0})
    with pytest.raises(ValueError, match=argument):
        call(function, **{argument: -1})
    with pytest.raises(ValueError, match=argument):
        call(function, **{argument: math.nan})
    assert call(function, **{argument: 1e-3}) >= 0


@pytest.mark.parametrize("function, argument", NOT_NEGATIVE)
def test_not_negative_guard(function, argument):
    with pytest.raises(ValueError, match=argument):
        call(function, **{argument: -1e-9})
    assert call(function, **{argument: 0}) >= 0


@pytest.mark.parametrize("function", SHARE)
@pytest.mark.parametrize("share, ok", [(1.0001, False), (-0.0001, False), (1.0, True),
                                       (0.0, True)])
def test_share_guard(function, share, ok):
    if ok:
        assert call(function, share=share) >= 0
    else:
        with pytest.raises(ValueError, match="share"):
            call(function, share=share)


@pytest.mark.parametrize("function", ["enc_reset_e", "load_saturation_v"])
@pytest.mark.parametrize("n, ok", [(0.9999, False), (0, False), (1.0, True)])
def test_slope_factor_guard(function, n, ok):
    if ok:
        assert call(function, n=n) > 0
    else:
        with pytest.raises(ValueError, match="slope factor"):
            call(function, n=n)


# The answer of these may be negative, so the guard is tested on its own
@pytest.mark.parametrize("function, argument", [("load_saturation_v", "vdd_v"),
                                                ("load_saturation_v", "vth_v"),
                                                ("linear_range_fc", "edge_v")])
def test_voltage_guard(function, argument):
    for value in (0, -1, math.nan):
        with pytest.raises(ValueError, match=argument):
            call(function, **{argument: value})
    assert math.isfinite(call(function, **{argument: 1e-3}))


@pytest.mark.parametrize("low_hz, high_hz, ok", [(1e7, 1e7, False), (1e7, 1e3, False),
                                                 (1e7 * (1 - 1e-9), 1e7, True)])
def test_band_guard(low_hz, high_hz, ok):
    if ok:
        assert call("enc_flicker_e", low_hz=low_hz, high_hz=high_hz) >= 0
    else:
        with pytest.raises(ValueError, match="high_hz"):
            call("enc_flicker_e", low_hz=low_hz, high_hz=high_hz)


@pytest.mark.parametrize("terms", [(), (3, -1e-9), (math.nan,)])
def test_enc_total_guard(terms):
    with pytest.raises(ValueError):
        equations.enc_total_e(*terms)


def test_enc_total_takes_a_zero_term():
    assert equations.enc_total_e(0, 4) == 4

