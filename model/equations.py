"""Comparator-level model of the chain: switch points, test trip and switch-point noise."""
import math
from dataclasses import dataclass

from model.switch import decide, test_field_mt

# bench plate
SI_V_PER_AT = 310.0
SI_TC_PER_K = 800e-6
SI_TNOM_C = 27.0

# The evaluate phase runs from ph0's rise, T_d (120-190 ns) after CLK's, to the strobe, so it
# lasts at least 4.8 us. The clamp phase is a little longer, and 4.8 us serves for both.
PHASE_S = 4.8e-6

# the tester reads the trip code at the design LSB
LSB_READ_MT = 0.1
CODES = 64


@dataclass
class Parameters:
    """Block figures of one corner and sample, in volts, amperes, hertz and degrees C."""
    gain: float
    f3db_closed_hz: float
    f3db_open_hz: float
    bn_closed_hz: float
    bn_open_hz: float
    k: float
    vth_high_v: float
    vth_low_v: float
    comparator_offset_v: float
    clamp_step_v: float
    ip_a: float
    temp_c: float
    en_v: float
    lsb_v: float


def sensitivity_v_per_mt(ip_a, temp_c):
    """S_I I_p: the plate's Hall voltage per mT."""
    return SI_V_PER_AT * (1 + SI_TC_PER_K * (temp_c - SI_TNOM_C)) * ip_a * 1e-3


def settled_fraction(f_closed_hz, f_open_hz, phase_s=PHASE_S):
    """Share of the Hall step that the amplifier passes in steady chopping.

    Each phase settles with its own pole for phase_s; solving the two phases' recursion for the
    evaluate-minus-clamp difference gives (1 - e_c)(1 - e_o) / (1 - e_c e_o).
    """
    closed = math.exp(-2 * math.pi * f_closed_hz * phase_s)
    opened = math.exp(-2 * math.pi * f_open_hz * phase_s)
    return (1 - closed) * (1 - opened) / (1 - closed * opened)


def slope_v_per_mt(k, gain, settled, sensitivity):
    """d(V(a) - V(b))/dB at the strobe: 2 k A S_I I_p, the amplifier's settling included."""
    return 2 * k * gain * settled * sensitivity


def offset_at_ab_v(comparator_offset_v, clamp_step_v):
    """V_os: the clamp's step adds to V(a) - V(b); the comparator decides high above its offset."""
    return clamp_step_v - comparator_offset_v


def vab_v(field_mt, vth_v, vos_v, slope):
    """V(a) - V(b) at the strobe in evaluate; the latch decides high when it is positive."""
    return vth_v + vos_v + slope * field_mt


def switch_point_mt(vth_v, vos_v, slope):
    """Field at which vab_v crosses zero."""
    return -(vth_v + vos_v) / slope


def noise_mt(en_v, bn_closed_hz, bn_open_hz, k, gain, slope):
    """Switch-point noise: the difference of two phase samples, uncorrelated, over the slope."""
    return k * gain * en_v * math.sqrt(bn_closed_hz + bn_open_hz) / slope


def trip_code(b_op_mt, b_rp_mt, lsb_mt):
    """First code of the released DAC ramp that operates the switch; None when none does."""
    for code in range(CODES):
        if decide(False, test_field_mt(code, 0, lsb_mt), b_op_mt, b_rp_mt):
            return code
    return None


def predict(p):
    """The model's figures from one set of parameters."""
    sensitivity = sensitivity_v_per_mt(p.ip_a, p.temp_c)
    settled = settled_fraction(p.f3db_closed_hz, p.f3db_open_hz)
    slope = slope_v_per_mt(p.k, p.gain, settled, sensitivity)
    vos = offset_at_ab_v(p.comparator_offset_v, p.clamp_step_v)
    bop = switch_point_mt(p.vth_low_v, vos, slope)
    brp = switch_point_mt(p.vth_high_v, vos, slope)
    lsb_mt = p.lsb_v / sensitivity
    code = trip_code(bop, brp, lsb_mt)
    figures = {
        "bop_mt": bop,
        "brp_mt": brp,
        "bsum_mt": abs(bop + brp),
        "hyst_mt": bop - brp,
        "noise_mt": noise_mt(p.en_v, p.bn_closed_hz, p.bn_open_hz, p.k, p.gain, slope),
        "sensitivity_v_per_mt": sensitivity,
        "settled": settled,
        "slope_v_per_mt": slope,
        "vos_v": vos,
        "lsb_mt": lsb_mt,
        "trip_code": code,
    }
    if code is not None:
        figures["test_trip_mt"] = (code - 0.5) * LSB_READ_MT
    return figures
