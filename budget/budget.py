#!/usr/bin/env python3
"""kokanee-quad error budget, from the kit's sigmas, single-device runs and short mixer runs."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches", ROOT / "budget"):
    sys.path.insert(0, str(folder))
import kit  # noqa: E402
import mixer  # noqa: E402
from iip2_yield import GM_STEP, LO_LOAD_STEP_OHM, LO_STEP  # noqa: E402
from measure import figures, im2, yield_fit  # noqa: E402

SCRATCH = ROOT / "build" / "budget"
MC_RECORD = ROOT / "doc" / "iip2_mc.rst"
JOBS = 4

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.2, temp=27),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=-20),
    "ss_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=85),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, temp=-20),
}
SLOW = ("ss_cold", "ss_hot")

# Currents
GM_SIDE = 1.5e-3
BLEED = 0.75e-3
SWITCH = GM_SIDE - BLEED
LO_TAIL = 3.7e-3
REFERENCE = 20e-6

# Fixed parts (um, fingers)
GM_DEVICE = dict(w=160, l=0.13, ng=16)
DEGENERATION = ("rsil", 2, 2)
TAIL_DEVICE = dict(w=750, l=0.3, ng=150)
BLEED_DEVICE = dict(w=27, l=0.3, ng=9)
RF_COUPLING = 44.7
LO_INPUT_COUPLING = 18.0
LO_OUTPUT_COUPLING = 36.5
BIAS_RESISTOR = (0.5, 10.0)
WIRE_GM_GATE = 10e-15
WIRE_CP = 15e-15
WIRE_LO_OUT = 15e-15
WIRE_QUAD_GATE = 20e-15
IF_ACROSS = 10e3

# Node levels the devices are characterised at, from the typical operating point
LEVEL_CP = 0.31
LEVEL_TAIL = 0.11
LEVEL_LS = 0.16
LEVEL_LO_OUT = 0.72
LEVEL_SR = 0.15
LEVEL_SI = 0.13
LEVEL_LICM = 0.68
LEVEL_XT = 0.12
LEVEL_GATE = 0.47

# Bias branches of km_bias: NMOS (w, l, ng, source, drain), PMOS (w, l, ng, source-drain),
# resistors (kind, w, l) and the branch currents from the 20 uA reference. The v_locm replica is
# a tenth of a switch, so its level is read off the quad's own curve, and the v_licm replica XMCR
# is a one-finger twentieth of the LO pair.
BIAS_NMOS = {"ref_diode": (20, 1.2, 4, 0.0, LEVEL_XT), "rfcm_diode": (10, 0.13, 1, LEVEL_SR, 0.73),
             "gate_diode": (75, 0.3, 15, 0.0, LEVEL_XT), "gate_cascode": (75, 0.3, 15, LEVEL_XT, LEVEL_GATE)}
# The PMOS copies are characterised at their Vsd in the ss_cold run, since their currents fall
# 5 to 10 % at the low Vsd of the feeds, and the headroom stack takes each branch at that current.
BIAS_PMOS = {"pf_diode": (40, 0.3, 8, 0.55), "bleed_diode": (3, 0.3, 1, 0.87), "locm_feed": (20, 0.3, 4, 0.26),
             "rfcm_feed": (45, 0.3, 9, 0.35), "licm_feed": (40, 0.3, 8, 0.35), "gate_feed": (140, 0.3, 28, 0.5),
             "lo_gate_feed": (160, 0.3, 32, 0.47)}
BIAS_RESISTORS = {"RSL": ("rppd", 0.5, 13.0), "RSR": ("rsil", 0.5, 12.1), "RTR": ("rppd", 0.5, 2.5),
                  "RSI": ("rppd", 0.5, 3.0), "RCT": ("rppd", 2.0, 2.6), "RCU": ("rppd", 2.0, 3.4),
                  "RC": ("rppd", 0.5, 19.0)}
BIAS_CURRENT = {"pf": 80e-6, "bleed": 80e-6, "locm": 40e-6, "rfcm": 90e-6, "licm": 80e-6, "gate": 280e-6,
                "lo_gate": 320e-6}
REPLICA_SCALE = 10
LO_REPLICA_SCALE = 20

# We hold the switches at Vds 0.4 V, as at the slow cold operating point (ifp less cp). At 0.1 V
# they sit in triode, since their Vdsat is near 0.2 V, and gm/Id falls by a third.
SWITCH_VDS = 0.4

# Benches and rows
LO_FREQUENCY = 2.44e9
RF_FREQUENCY = 2.445e9
LO_SOURCE = 0.2
SOURCE_RESISTANCE = 50.0
OFFSET_LIMIT = 25e-3
OFFSET_SAMPLES = 50
IIP2_STRETCH_DBM = 45.0
IIP2_OTHER_TERMS_DB = 6.0
ROOT_SUM_AIM_DBM = IIP2_STRETCH_DBM + IIP2_OTHER_TERMS_DB
# The product of Gm and switch mismatch is not in the budget, so the quad is held 3 dB above the
# stretch row and the transistor Monte Carlo checks the rest.
TOTAL_AIM_DBM = IIP2_STRETCH_DBM + 3.0
REDRAW_MARGIN_DB = 0.5
LO_SWING_MIN = 0.30
WINDOW_MIN = 20e-3
LEVEL_TOLERANCE = 20e-3
GAIN_AIM = 10 ** ((8.0 + 1.0) / 20)
GAIN_ROW_DB = 5.0
COMPRESSION_MIN = 125e-3
MARGIN = 0.02
FEED_MARGIN = 0.05
P95 = 1.959964
# 95th percentile of |x y| for independent standard normals x and y
P95_PRODUCT = 2.181949

# Each of the LO buffer's products with the Gm offset is held 10 dB above the untrimmed aim for the
# whole, where it moves the 95th percentile of the sum by about 0.4 dB, and 4 dB more for its tail:
# from the 95th to the 99.9th percentile a product of two normals grows 8.4 dB against 4.5 dB for a
# normal, and its coefficient is measured with 5 mV steps, well inside that tail.
LO_PRODUCT_AIM_DBM = TOTAL_AIM_DBM + 10.0 + 4.0

# The IF offset shift of a step on one switch over the hard-switching answer drop x step /
# (pi V_LO), from make offset-step on the drawn quad: 1.48 at tt, 1.58 at ss_cold and 1.54 at
# ff_cold. The excess comes from the capacitance on the quad sources, and the slow corners take
# the ss_cold figure.
OFFSET_STEP_RATIO = 1.58

# k_os against the cp level at ss_cold, forced-offset pairs on the first cut (V, uV/mV)
K_OS_TREND = ((0.35, 5.3), (0.28, 1.9), (0.20, 0.6))

# Compression on the schematic at ss_cold, where the Gm tail enters triode at the peak
COMPRESSION_SS_COLD_MV = 130.3
COMPRESSION_RUN = "signoff sim signoff/kokanee.toml compression --corner ss_cold, quad 60/0.18"

# Candidates
QUAD_L = (0.13, 0.15, 0.18, 0.20, 0.22, 0.25, 0.28, 0.30, 0.33, 0.36, 0.40, 0.45, 0.50)
QUAD_W = (10, 12, 14, 16, 18, 20, 22, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 64, 72, 80)
ROLL_OFF_W = 20
ROLL_OFF_STEP = 0.005
LO_PAIR_L = (0.13, 0.15, 0.18, 0.20, 0.22, 0.24, 0.26, 0.28, 0.30, 0.33, 0.36, 0.40)
LO_LOAD_W = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0)
LO_LOAD_SQUARES = (0.3, 1.3)
IF_LOAD_W = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)
IF_LOAD_SQUARES = tuple(np.round(np.arange(0.8, 2.51, 0.05), 2))

# Figures of the first cut (quad 40/0.18, IF load 1/1.3) from signoff run signoff/kokanee.toml
FIRST_CUT = {
    "gain_db_tt": 8.89,
    "ip1db_mv_tt": 163.9,
    "ip1db_mv_ss_cold": 129.9,
    "ip1db_mv_ff_cold": 151.5,
}

# Mismatch

def pair_vt_sigma(vt_v_um, w_um, l_um, roll_off, sigma_l):
    """Area and roll-off terms of the VT difference of a matched pair."""
    area = math.sqrt(2) * vt_v_um / math.sqrt(w_um * l_um)
    length = math.sqrt(2) * abs(roll_off) * sigma_l
    return area, length


def device_beta_sigma(beta_um, w_um, l_um, sigma_w, sigma_l):
    """Relative beta sigma of one device: mobility area term, 2 nm / L and 4 nm / W."""
    return math.sqrt((beta_um / math.sqrt(w_um * l_um)) ** 2
                     + (sigma_l / (l_um * 1e-6)) ** 2 + (sigma_w / (w_um * 1e-6)) ** 2)


def switch_offset_sigma(vt_area, vt_length, beta_device, drive):
    """sigma(Voff) of a pair, drive = Id/gm at the balanced point (Vov/2 in square law)."""
    beta = drive * math.sqrt(2) * beta_device
    return math.sqrt(vt_area ** 2 + vt_length ** 2 + beta ** 2), beta


def if_share(r_load, across=IF_ACROSS):
    """What is left of a differential offset at the pins with the bench's resistor across."""
    return across / (across + 2 * r_load)


def feedthrough_offset(drop, sigma_voff, v_lo, share, ratio=1.0):
    """IF offset sigma from the two pairs' offset difference, V_LO per gate (2 V_LO across a pair).

    ratio is the measured shift over the hard-switching answer. share equals R_eff / R_L, so
    share x drop is the switch current times R_eff.
    """
    return share * drop * math.sqrt(2) * sigma_voff * ratio / (math.pi * v_lo)


def load_offset(drop, sigma_resistor, share):
    return share * drop * math.sqrt(2) * sigma_resistor


def root_sum(*terms):
    return math.sqrt(sum(term * term for term in terms))


def gain_loss_from_offset(sigma_voff, v_lo):
    return sigma_voff ** 2 / (8 * v_lo ** 2)


def offset_limit_for_samples(limit, samples, quantile=1.645):
    """The 3 sigma a design may have so that a run of this many samples passes at 95%."""
    return limit / (1 + quantile / math.sqrt(2 * (samples - 1)))


# IIP2 from the switches' beta mismatch
#
# A pair's offset from beta mismatch is delta h(I), h = Id/gm of one switch at I/2, and the pair
# puts I h(I) / (pi V_LO) of current at the IF per unit delta (sine LO, 2 V_LO across the gates,
# switching fast against the LO swing). The RF moves I by i = gm_eff v / 2 a side, and the second
# order of I h(I) is (3/8) h / I times i^2 in square law, opposite in the two pairs, so
# i_IM2 = (3 / (8 pi V_LO)) (dk / I_sw) a^2 for two tones of a per side, dk = h (delta_A - delta_B).
# The wanted IF current is (4/pi) eta a, so the intercept is at a = (32/3) eta V_LO I_sw / dk, and
# at the pins A = 2 a / (d gm_eff). This is twice the plan's figure, because gm_eff is per device.
# It assumes the offset only matters at the LO crossings, a square-law h(I) corrected by the
# simulated curvature, beta tracking 1/L exactly, and a Gm that is linear at these levels.

def iip2_amplitude(eta, v_lo, i_sw, gm_eff, divider, dk, curvature=1.0):
    side = (32 / 3) * eta * v_lo * i_sw / (dk * curvature)
    return 2 * side / (gm_eff * divider)


def dk_percentile(drive, beta_device, quantile=P95):
    """|dk| that 95% of samples stay below: delta_A - delta_B has sigma 2 sigma(beta)."""
    return quantile * drive * 2 * beta_device


def curvature(curve, i_sw):
    """Second order of I h(I/2) against its square-law value (3/8) h / I."""
    currents = i_sw * np.linspace(0.7, 1.3, 13)
    product = np.array([current * (current / 2) / curve.gm_at(current / 2) for current in currents])
    second = 2 * np.polyfit(currents - i_sw, product, 2)[0]
    square_law = (3 / 4) * (i_sw / 2) / curve.gm_at(i_sw / 2) / i_sw
    return second / square_law


# IIP2 from the IF offset
#
# The seeds' IM2 lies on one axis and follows -k_os times their IF offset, so at the 95th
# percentile the IM2 is 1.96 sigma(V_os) k_os, a half-normal magnitude.

def offset_im2(k_os, sigma_offset, quantile=P95):
    return quantile * k_os * sigma_offset


def iip2_from_im2(amplitude, fundamental_out, im2_out):
    """IIP2 (dBm, 100 ohm) from the per-tone input, its IF fundamental and an IM2 at the IF."""
    return figures.iip2_dbm(amplitude, im2_out, fundamental_out)


def root_sum_iip2(*levels_dbm):
    """IIP2 of IM2 terms that add as a root sum, each given by its own IIP2."""
    if not levels_dbm:
        raise ValueError("no IIP2 terms to combine")
    return -10 * math.log10(sum(10 ** (-level / 10) for level in levels_dbm))


def common_mode_im2(k_cm, amplitude, r_eff, imbalance):
    """IF IM2 of the transconductor's common-mode IM2 current through a relative imbalance."""
    return k_cm * amplitude ** 2 * r_eff * imbalance


# IIP2 of the LO buffer's mismatch times the Gm offset
#
# c_lo_gm and c_lor_gm are the mixed second differences of the even IM2 over a step on the
# gate of M7 (or in series with the op load) and a step on the gate of M1, per A^2 of the
# per-tone input, as the iip2_yield bench takes them. Each polarity pair runs the whole
# mixer, matched, with the im2 variant's steps.

LO_STEP_PAIRS = {"base": {}, "lo": {"step7": LO_STEP}, "gm": {"stepgm": GM_STEP},
                 "lo_gm": {"step7": LO_STEP, "stepgm": GM_STEP}, "lo_load": {"rsteplo": LO_LOAD_STEP_OHM},
                 "lo_load_gm": {"rsteplo": LO_LOAD_STEP_OHM, "stepgm": GM_STEP}}


def lo_products(pairs, lo_share):
    """c_lo_gm (V/V^2 per V^2) and c_lor_gm (V/V^2 per V), with the baseline's gain and tone."""
    missing = [stem for stem in LO_STEP_PAIRS if stem not in pairs]
    if missing:
        raise ValueError(f"no step pair {', '.join(missing)}")
    base = pairs["base"]
    area = base.rf_vpk ** 2
    return {"c_lo_gm": yield_fit.product_coefficient(base.im2, pairs["lo"].im2, pairs["gm"].im2,
                                                     pairs["lo_gm"].im2, LO_STEP, GM_STEP) / area,
            "c_lor_gm": yield_fit.product_coefficient(base.im2, pairs["lo_load"].im2, pairs["gm"].im2,
                                                      pairs["lo_load_gm"].im2, lo_share, GM_STEP) / area,
            "gain": 10 ** (base.gain_db / 20), "a": base.rf_vpk, "lo_share": lo_share,
            "c0": base.im2 / area}


def product_iip2(coefficient, sigma_a, sigma_b, gain, quantile=P95_PRODUCT):
    """IIP2 (dBm) of an IM2 of c x_a x_b per A^2 at the 95th percentile of |x_a x_b|."""
    return figures.iip2_dbm(1.0, abs(coefficient) * quantile * sigma_a * sigma_b, gain)


def device_offset(vt_v_um, beta_um, sigma_l, sigma_w, w_um, l_um, drive, slope, resistor=0.0):
    """Gate-voltage sigma of one device at a constant current (V), with its parts.

    The kit draws one L a device, which moves VT and beta together, so the L term is the measured
    dVgs/dL at that current times the kit's L sigma, not a roll-off and a beta part summed apart.
    """
    area = math.sqrt(w_um * l_um)
    parts = {"vt": vt_v_um / area, "mobility": drive * beta_um / area, "length": abs(slope) * sigma_l,
             "width": drive * sigma_w / (w_um * 1e-6), "resistor": resistor}
    return root_sum(*parts.values()), parts


def length_slope(curve_short, curve_long, current, step=ROLL_OFF_STEP):
    """dVgs/dL (V/m) at a drain current, from devices step um shorter and longer."""
    return (curve_long.gate_at(current) - curve_short.gate_at(current)) / (2 * step * 1e-6)


# Large signal from a single-device curve

def pair_currents(curve, total, differential):
    """Currents of a pair of identical devices at a gate difference, tail held at total."""
    differential = np.asarray(differential, dtype=float)
    low = np.full(differential.shape, curve.gate[0] - 1.0)
    high = np.full(differential.shape, curve.gate[-1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        total_here = curve.current_at(middle + differential / 2) + curve.current_at(middle - differential / 2)
        high = np.where(total_here > total, middle, high)
        low = np.where(total_here > total, low, middle)
    common = 0.5 * (low + high)
    if np.any(common + np.abs(differential) / 2 >= curve.gate[-1]):
        raise kit.KitError("pair leaves the gate sweep")
    first = curve.current_at(common + differential / 2)
    return first, total - first


def fundamental(samples, phase):
    return 2 * np.mean(samples * np.cos(phase))


PHASE = np.linspace(0, 2 * np.pi, 720, endpoint=False)


def switching_efficiency(curve, i_sw, v_lo):
    """eta: the pair's fundamental against a hard switch's 4/pi, LO of V_LO per gate."""
    first, second = pair_currents(curve, i_sw, 2 * v_lo * np.cos(PHASE))
    return fundamental((first - second) / i_sw, PHASE) / (4 / math.pi)


def switch_current_gain(gm_curve, amplitude, pole):
    """Fundamental of the two switch currents' difference per volt at the Gm gates."""
    first, second = pair_currents(gm_curve, 2 * GM_SIDE, amplitude * np.cos(PHASE))
    first = np.maximum(SWITCH + pole * (first - GM_SIDE), 0)
    second = np.maximum(SWITCH + pole * (second - GM_SIDE), 0)
    return fundamental(first - second, PHASE) / amplitude


def one_db_point(gm_curve, pole):
    amplitudes = np.linspace(5e-3, 0.4, 80)
    small = switch_current_gain(gm_curve, 2e-3, pole)
    loss = np.array([20 * math.log10(switch_current_gain(gm_curve, amplitude, pole) / small)
                     for amplitude in amplitudes])
    below = np.nonzero(loss <= -1)[0]
    if len(below) == 0:
        raise kit.KitError("no 1 dB point below 0.4 V")
    index = below[0]
    return float(np.interp(-1, [loss[index], loss[index - 1]], [amplitudes[index], amplitudes[index - 1]]))


# Passive networks

def admittance_of_capacitor(capacitance, frequency):
    return 2j * math.pi * frequency * capacitance


def series_divider(upper, lower_admittance):
    """|V_lower / V_in| for an impedance above an admittance to ground."""
    lower = 1 / lower_admittance
    return abs(lower / (upper + lower))


def lo_amplitude(corner, cml_curve, r_lo_load, c_gate, r_bias):
    """V_LO per quad gate: CML fundamental into its load, then the output coupling divider."""
    w = 2 * math.pi * LO_FREQUENCY
    density = corner["cmim"]
    c_in = kit.cmim(density, LO_INPUT_COUPLING, LO_INPUT_COUPLING)
    c_out = kit.cmim(density, LO_OUTPUT_COUPLING, LO_OUTPUT_COUPLING)
    gm = cml_curve.gm_at(LO_TAIL / 2)
    miller = abs(cml_curve.at("cgd", LO_TAIL / 2)) * gm * r_lo_load
    gate_in = 1j * w * (cml_curve.at("cgg", LO_TAIL / 2) + miller) + 1 / r_bias
    drive = LO_SOURCE * series_divider(SOURCE_RESISTANCE + 1 / (1j * w * c_in), gate_in)
    first, second = pair_currents(cml_curve, LO_TAIL, 2 * drive * np.cos(PHASE))
    side = abs(fundamental(first, PHASE))
    gate_load = 1j * w * c_gate + 1 / r_bias
    coupled = 1 / (1 / (1j * w * c_out) + 1 / gate_load)
    node = 1 / r_lo_load + 1j * w * (WIRE_LO_OUT + cml_curve.at("cdd", LO_TAIL / 2)) + coupled
    swing = side * abs(1 / node)
    divider = series_divider(1 / (1j * w * c_out), gate_load)
    return swing * divider, swing, divider, drive


def worst(values, key=None):
    """The worst (least) of corner values, returned as (corner, value)."""
    items = list(values.items())
    if not items:
        raise ValueError("no values to compare")
    score = key or (lambda value: value)
    return min(items, key=lambda item: score(item[1]))


# Kit runs

def quad_name(w, l):
    return f"q{int(round(w * 10))}x{int(round(l * 1000))}"


def resistor_name(kind, w, l):
    return f"{kind}{int(round(w * 10))}x{int(round(l * 100))}"


def cml_name(w, l, suffix=""):
    return f"lo{int(round(w * 10))}x{int(round(l * 1000))}{suffix}"


def licm_name(w, l):
    return f"li{int(round(w * 100))}x{int(round(l * 1000))}"


def lo_pair_width(length, drawn, fingers):
    """Width at a length with the drawn W/L, in whole fingers of the drawn finger width."""
    finger = drawn.lo_pair_w / fingers
    return finger * max(1, round(length * drawn.lo_pair_w / drawn.lo_pair_l / finger))


def lo_pairs(drawn, fingers):
    """(w, l, ng) of each LO pair candidate and of the drawn pair."""
    finger = drawn.lo_pair_w / fingers
    pairs = {(lo_pair_width(l, drawn, fingers), l) for l in LO_PAIR_L} | {(drawn.lo_pair_w, drawn.lo_pair_l)}
    return sorted((w, l, int(round(w / finger))) for w, l in pairs)


def lo_load_lengths(width):
    low, high = LO_LOAD_SQUARES
    return tuple(float(l) for l in np.round(np.arange(max(0.5, round(low * width, 1)), high * width + 1e-9, 0.1), 2))


def lo_loads(drawn):
    loads = {(w, l) for w in LO_LOAD_W for l in lo_load_lengths(w)}
    return sorted(loads | {(drawn.lo_load_w, drawn.lo_load_l)})


def corner_devices(vdd, drawn, fingers):
    quads = {(w, l) for l in QUAD_L for w in QUAD_W} | {(drawn.quad_w, drawn.quad_l)}
    nmos = []
    for w, l in sorted(quads):
        nmos.append(dict(name=quad_name(w, l), model="sg13_lv_nmos", w=w, l=l, ng=max(2, math.ceil(w / 10)),
                         source=LEVEL_CP, drain=LEVEL_CP + SWITCH_VDS, degeneration=None,
                         vars=("vth", "vdss", "cgg", "gmb", "css")))
    for l in sorted({l for _, l in quads}):
        for step in (-ROLL_OFF_STEP, ROLL_OFF_STEP):
            nmos.append(dict(name=quad_name(ROLL_OFF_W, l + step), model="sg13_lv_nmos", w=ROLL_OFF_W, l=l + step,
                             ng=2, source=LEVEL_CP, drain=LEVEL_CP + SWITCH_VDS, degeneration=None, vars=("vth",)))
    nmos.append(dict(name="gm", model="sg13_lv_nmos", **GM_DEVICE, source=LEVEL_TAIL, drain=LEVEL_CP,
                     degeneration=DEGENERATION, vars=kit.NMOS_VARS))
    for suffix, step in (("_short", -ROLL_OFF_STEP), ("_long", ROLL_OFF_STEP)):
        nmos.append(dict(name=f"gm{suffix}", model="sg13_lv_nmos", **(GM_DEVICE | dict(l=GM_DEVICE["l"] + step)),
                         source=LEVEL_TAIL, drain=LEVEL_CP, degeneration=DEGENERATION, vars=()))
    nmos.append(dict(name="tail", model="sg13_lv_nmos", **TAIL_DEVICE, source=0.0, drain=LEVEL_TAIL,
                     degeneration=None, vars=("vdss",)))
    nmos.append(dict(name="lo_tail", model="sg13_lv_nmos", **TAIL_DEVICE, source=0.0, drain=LEVEL_LS,
                     degeneration=None, vars=("vdss",)))
    for w, l, ng in lo_pairs(drawn, fingers):
        nmos.append(dict(name=cml_name(w, l), model="sg13_lv_nmos", w=w, l=l, ng=ng, source=LEVEL_LS,
                         drain=LEVEL_LO_OUT, degeneration=None, vars=kit.NMOS_VARS))
        for suffix, step in (("_short", -ROLL_OFF_STEP), ("_long", ROLL_OFF_STEP)):
            nmos.append(dict(name=cml_name(w, l, suffix), model="sg13_lv_nmos", w=w, l=l + step, ng=ng,
                             source=LEVEL_LS, drain=LEVEL_LO_OUT, degeneration=None, vars=()))
        nmos.append(dict(name=licm_name(w / LO_REPLICA_SCALE, l), model="sg13_lv_nmos", w=w / LO_REPLICA_SCALE,
                         l=l, ng=1, source=LEVEL_SI, drain=LEVEL_LICM, degeneration=None, vars=("vdss",)))
    for name, (w, l, ng, source, drain) in BIAS_NMOS.items():
        nmos.append(dict(name=name, model="sg13_lv_nmos", w=w, l=l, ng=ng, source=source, drain=drain,
                         degeneration=None, vars=("vdss",)))

    pmos = [dict(name="bleed", **BLEED_DEVICE, vsd=vdd - LEVEL_CP, vars=("vdss", "cdd", "gds"))]
    for name, (w, l, ng, vsd) in BIAS_PMOS.items():
        pmos.append(dict(name=name, w=w, l=l, ng=ng, vsd=vsd, vars=("vdss",)))

    resistors = {(DEGENERATION[0], *DEGENERATION[1:]), ("rppd", *BIAS_RESISTOR), *BIAS_RESISTORS.values(),
                 ("rppd", drawn.if_w, drawn.if_l)}
    resistors |= {("rppd", w, l) for w, l in lo_loads(drawn)}
    resistors |= {("rppd", w, round(w * squares, 2)) for w in IF_LOAD_W for squares in IF_LOAD_SQUARES}
    resistors = [dict(name=resistor_name(kind, w, l), kind=kind, w=w, l=l) for kind, w, l in sorted(resistors)]
    return nmos, pmos, resistors


class Corner(dict):
    """Simulated curves and resistances of one corner, and the mixer runs made there."""

    def curve(self, name):
        return self["curves"][name]

    def resistance(self, kind, w, l):
        return self["resistors"][resistor_name(kind, w, l)]


def simulate_corner(name, settings, models, densities, drawn, fingers):
    corner = Corner(settings, name=name)
    nmos, pmos, resistors = corner_devices(settings["vdd"], drawn, fingers)
    text, chunks = kit.deck_text(corner, models, nmos, pmos, resistors, (0.0, 1.8, 0.002))
    gate, table = kit.run_deck(SCRATCH / name, text, chunks)

    curves = {}
    for device in nmos:
        current = -table[f"i(vd_{device['name']})"]
        values = {var: table[f"@n.x{device['name']}.nsg13_lv_nmos[{var}]"] for var in device["vars"]}
        if "vdss" in values and np.ptp(values["vdss"]) == 0:
            raise kit.KitError(f"{name}: {device['name']} operating-point vectors were not saved")
        curves[device["name"]] = kit.Curve(gate, current, values)
    for device in pmos:
        current = table[f"i(vd_{device['name']})"]
        values = {var: np.abs(table[f"@n.x{device['name']}.nsg13_lv_pmos[{var}]"]) for var in device["vars"]}
        curves[device["name"]] = kit.Curve(gate, current, values)
    corner["curves"] = curves
    corner["resistors"] = {}
    for resistor in resistors:
        current = -table[f"i(vr_{resistor['name']})"]
        if not np.all(current > 0) or np.ptp(current) > 1e-6 * np.mean(current):
            raise kit.KitError(f"{name}: resistor {resistor['name']} has no steady current")
        corner["resistors"][resistor["name"]] = 0.1 / float(np.mean(current))
    corner["cmim"] = densities[settings["cap"].split("_")[1]]
    return corner


# Kit and mixer runs, at most JOBS at once, each in its own folder

def run_parallel(tasks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in tasks.items()}
    return {key: future.result() for key, future in futures.items()}


def simulate(kitdata, models, densities, drawn, fingers):
    settings = {name: dict(values, name=name) for name, values in CORNERS.items()}
    stepped = mixer.stepped_cells(SCRATCH / "stepped_cells.spice")
    tasks = {}
    for name, values in CORNERS.items():
        tasks[("kit", name)] = (simulate_corner, (name, values, models, densities, drawn, fingers))
        tasks[("op", name)] = (mixer.operating_point, (SCRATCH / f"op_{name}", settings[name], models))
    for name in SLOW:
        tasks[("forced", name)] = (mixer.forced_offset, (SCRATCH / f"forced_{name}", settings[name], models))
    tasks[("gain", "tt")] = (mixer.conversion_gain, (SCRATCH / "gain_tt", settings["tt"], models))
    for name in SLOW:
        for stem, steps in LO_STEP_PAIRS.items():
            tasks[("step", name, stem)] = (mixer.step_pair, (SCRATCH / f"step_{stem}_{name}", settings[name],
                                                             models, stepped, steps))
    done = run_parallel(tasks)

    corners = {name: done[("kit", name)] for name in CORNERS}
    for name, corner in corners.items():
        corner["op"] = done[("op", name)]
        if name in SLOW:
            corner["forced"] = done[("forced", name)]
            pairs = {stem: done[("step", name, stem)] for stem in LO_STEP_PAIRS}
            share = LO_LOAD_STEP_OHM / corner.resistance("rppd", drawn.lo_load_w, drawn.lo_load_l)
            corner["lo_products"] = lo_products(pairs, share)
        # The kit's LO line is scaled to the simulated V_LO at the drawn sizes, because the
        # offset-step ratio was measured against the simulated V_LO.
        corner["lo_model"] = Design(corner, kitdata, drawn).v_lo
        corner["lo_scale"] = corner["op"]["v_lo"] / corner["lo_model"]

        # The gain line likewise, where a mixer run gives the gain
        measured = (done[("gain", name)] if name == "tt" else
                    corner["forced"]["gain_db"] if name in SLOW else None)
        if measured is not None:
            corner["gain_run_db"] = measured
            corner["gain_model_db"] = 20 * math.log10(Design(corner, kitdata, drawn).gain)
            corner["gain_scale"] = 10 ** ((measured - corner["gain_model_db"]) / 20)

    # The quad's input is a follower from v_locm: a source behind 1 / (gm + gmb) of a switch
    # at I_sw, set so that cp sits where the mixer puts it.
    tasks = {}
    for name in SLOW:
        corner, op = corners[name], corners[name]["op"]
        resistance = 1 / Design(corner, kitdata, drawn).g_cp
        level = (op["cp"] + op["cn"]) / 2 + 2 * op["switch_ids"] * resistance
        tasks[name] = (mixer.common_mode, (SCRATCH / f"common_{name}", settings[name], models, level, resistance))
        corner["quad_input"] = (level, resistance)
    for name, result in run_parallel(tasks).items():
        corners[name]["common"] = result
    return corners


# Budget of one design point

class Design:
    """Quantities of one choice of quad, LO buffer and IF load at one corner."""

    def __init__(self, corner, kitdata, sizes):
        self.corner = corner
        self.sizes = sizes
        quad_w, quad_l, if_w, if_l = sizes.quad_w, sizes.quad_l, sizes.if_w, sizes.if_l
        switch = corner.curve(quad_name(quad_w, quad_l))
        self.switch = switch
        gm = corner.curve("gm")
        half = SWITCH / 2

        # switch at the balanced point
        self.v_locm = switch.gate_at(half)
        self.vgs = self.v_locm - LEVEL_CP
        self.vth = switch.at("vth", half)
        self.vov = self.vgs - self.vth
        self.drive = half / switch.gm_at(half)
        self.gm_over_id = 1 / self.drive
        self.vdsat = switch.at("vdss", half)
        self.cgg = switch.at("cgg", half)
        shorter = corner.curve(quad_name(ROLL_OFF_W, quad_l - ROLL_OFF_STEP))
        longer = corner.curve(quad_name(ROLL_OFF_W, quad_l + ROLL_OFF_STEP))
        self.roll_off = (longer.at("vth", half) - shorter.at("vth", half)) / (2 * ROLL_OFF_STEP * 1e-6)

        # Gm with its rsil
        self.gm_eff = gm.gm_at(GM_SIDE)
        self.gm_intrinsic = gm.at("gm", GM_SIDE)
        self.gm_over_id_gm = self.gm_intrinsic / GM_SIDE
        self.r_rsil = corner.resistance("rsil", *DEGENERATION[1:])
        self.v_rfcm = gm.gate_at(GM_SIDE)

        # loads
        self.r_lo = corner.resistance("rppd", sizes.lo_load_w, sizes.lo_load_l)
        self.r_if = corner.resistance("rppd", if_w, if_l)
        self.r_bias = corner.resistance("rppd", *BIAS_RESISTOR)
        self.drop = SWITCH * self.r_if
        self.share = if_share(self.r_if)
        self.r_eff = 1 / (1 / self.r_if + 2 / IF_ACROSS)

        # LO drive, the kit's line scaled to the simulation at the drawn sizes
        self.c_gate = 2 * self.cgg + WIRE_QUAD_GATE
        self.cml = corner.curve(cml_name(sizes.lo_pair_w, sizes.lo_pair_l))
        self.v_lo_model, self.cml_swing, self.lo_divider, self.cml_drive = lo_amplitude(
            corner, self.cml, self.r_lo, self.c_gate, self.r_bias)
        self.v_lo = self.v_lo_model * corner.get("lo_scale", 1.0)
        self.eta = switching_efficiency(switch, SWITCH, self.v_lo)

        # RF coupling and the cp pole
        w = 2 * math.pi * RF_FREQUENCY
        c_cc = kit.cmim(corner["cmim"], RF_COUPLING, RF_COUPLING)
        self.c_in = (abs(gm.at("cgs", GM_SIDE)) * self.gm_eff / self.gm_intrinsic
                     + abs(gm.at("cgd", GM_SIDE)) + abs(gm.at("cgb", GM_SIDE)) + WIRE_GM_GATE)
        self.d_cc = series_divider(1 / (1j * w * c_cc), 1j * w * self.c_in + 1 / self.r_bias)
        self.c_cp = (abs(gm.at("cdd", GM_SIDE)) + 2 * abs(switch.at("css", half))
                     + corner.curve("bleed").at("cdd", BLEED) + WIRE_CP)
        # The RF current divides at cp between the quad's sources, the Gm drain (its gds raised by
        # the degeneration), the bleed drain and the node capacitance.
        self.g_cp = switch.gm_at(SWITCH) + abs(switch.at("gmb", SWITCH))
        self.g_lost = (abs(gm.at("gds", GM_SIDE)) * self.gm_eff / self.gm_intrinsic
                       + corner.curve("bleed").at("gds", BLEED))
        self.d_pole = abs(self.g_cp / (self.g_cp + self.g_lost + 1j * w * self.c_cp))
        self.divider = self.d_cc * self.d_pole
        self.gain_model = (2 / math.pi) * self.eta * self.divider * self.gm_eff * self.r_eff
        self.gain = self.gain_model * corner.get("gain_scale", 1.0)

        self.onset = 2 * SWITCH / self.gm_eff / self.d_cc

        # The blocks alone, as the gm_block and quad_block benches drive them: the Gm's
        # differential current into the quad per volt at the RF pins, and the quad's IF
        # voltage per ampere of that current with the least LO the buffer is sized for.
        self.gm_block = self.gm_eff * self.divider
        self.z_block = (2 / math.pi) * switching_efficiency(switch, SWITCH, LO_SWING_MIN) * self.r_eff

        # mismatch
        nmos = kitdata["nmos"]
        self.vt_area, self.vt_length = pair_vt_sigma(nmos["vt_v_um"], quad_w, quad_l,
                                                     self.roll_off, nmos["l_m"])
        self.pair_vt = root_sum(self.vt_area, self.vt_length)
        self.beta_device = device_beta_sigma(nmos["beta_um"], quad_w, quad_l, nmos["w_m"], nmos["l_m"])
        self.sigma_voff, self.beta_term = switch_offset_sigma(self.vt_area, self.vt_length,
                                                              self.beta_device, self.drive)
        self.gain_loss = gain_loss_from_offset(self.sigma_voff, self.v_lo)
        self.sigma_load, self.body_share = load_sigma(kitdata, if_w, if_l, self.r_if)

        # IF offset, 1 sigma: the two pairs' VT difference and the loads' mismatch
        self.switch_path = feedthrough_offset(self.drop, self.pair_vt, self.v_lo, self.share, OFFSET_STEP_RATIO)
        self.load_path = load_offset(self.drop, self.sigma_load, self.share)
        self.offset = root_sum(self.switch_path, self.load_path)

        # IIP2 through the offset, at the drawn quad's k_os and tones
        forced = corner.get("forced")
        if forced:
            tones = (forced["a"], forced["fundamental"])
            self.switch_path_iip2 = iip2_from_im2(*tones, offset_im2(forced["k_os"], self.switch_path))
            self.load_path_iip2 = iip2_from_im2(*tones, offset_im2(forced["k_os"], self.load_path))
            self.offset_iip2 = root_sum_iip2(self.switch_path_iip2, self.load_path_iip2)

        # IIP2 of the Gm's common-mode IM2 current through the load and switch imbalances
        common = corner.get("common")
        if forced and common:
            imbalance_load = P95 * math.sqrt(2) * self.sigma_load
            imbalance_switch = P95 * math.sqrt(2) * self.pair_vt * OFFSET_STEP_RATIO / (math.pi * self.v_lo)
            self.common_load_iip2 = iip2_from_im2(*tones, common_mode_im2(
                common["k_cm"], forced["a"], self.r_eff, imbalance_load))
            self.common_switch_iip2 = iip2_from_im2(*tones, common_mode_im2(
                common["k_cm"], forced["a"], self.r_eff, imbalance_switch))

        # IIP2 of the switches' beta mismatch
        self.curvature = curvature(switch, SWITCH)
        self.dk = dk_percentile(self.drive, self.beta_device)
        amplitude = iip2_amplitude(self.eta, self.v_lo, SWITCH, self.gm_eff, self.d_cc, self.dk, self.curvature)
        self.iip2_dbm = figures.dbm_100(amplitude)
        self.iip2_square_law_dbm = figures.dbm_100(
            iip2_amplitude(self.eta, self.v_lo, SWITCH, self.gm_eff, self.d_cc, self.dk))
        if forced and common:
            self.total_iip2 = root_sum_iip2(self.offset_iip2, self.iip2_dbm, self.common_load_iip2,
                                            self.common_switch_iip2)

        # LO buffer mismatch, and its products with the Gm offset at the drawn buffer's coefficients
        gm_drive = GM_SIDE / self.gm_intrinsic
        rsil_sigma, _ = load_sigma(kitdata, *DEGENERATION[1:], self.r_rsil, kind="rsil")
        gm_device, self.gm_parts = device_offset(
            nmos["vt_v_um"], nmos["beta_um"], nmos["l_m"], nmos["w_m"], GM_DEVICE["w"], GM_DEVICE["l"], gm_drive,
            length_slope(corner.curve("gm_short"), corner.curve("gm_long"), GM_SIDE),
            GM_SIDE * self.r_rsil * rsil_sigma)
        self.sigma_gm = math.sqrt(2) * gm_device
        lo_half = LO_TAIL / 2
        pair = sizes.lo_pair_w, sizes.lo_pair_l
        lo_device, self.lo_parts = device_offset(
            nmos["vt_v_um"], nmos["beta_um"], nmos["l_m"], nmos["w_m"], *pair, lo_half / self.cml.gm_at(lo_half),
            length_slope(corner.curve(cml_name(*pair, "_short")), corner.curve(cml_name(*pair, "_long")), lo_half))
        self.sigma_lo = math.sqrt(2) * lo_device
        lo_load, self.lo_load_share = load_sigma(kitdata, sizes.lo_load_w, sizes.lo_load_l, self.r_lo)
        self.sigma_lor = math.sqrt(2) * lo_load
        products = corner.get("lo_products")
        if products:
            self.lo_gm_iip2 = product_iip2(products["c_lo_gm"], self.sigma_lo, self.sigma_gm, products["gain"])
            self.lor_gm_iip2 = product_iip2(products["c_lor_gm"], self.sigma_lor, self.sigma_gm, products["gain"])
            if forced and common:
                self.with_lo_iip2 = root_sum_iip2(self.total_iip2, self.lo_gm_iip2, self.lor_gm_iip2)

        # headroom at the RF peak
        tail = corner.curve("tail")
        peak = GM_SIDE + SWITCH
        self.tail_vdsat = tail.at("vdss", 2 * GM_SIDE)
        self.rsil_drop = peak * self.r_rsil
        self.gm_vdsat = gm.at("vdss", peak)
        self.cp_dip = switch.gate_at(SWITCH) - switch.gate_at(half)
        self.cp_low = self.tail_vdsat + self.rsil_drop + self.gm_vdsat + self.cp_dip + MARGIN
        self.quad_vds = switch.at("vdss", SWITCH)

        self.supply = 2 * GM_SIDE + LO_TAIL + REFERENCE + sum(BIAS_CURRENT.values())

    @property
    def ip1db(self):
        key = (self.corner["name"], round(self.d_pole, 4))
        if key not in ONE_DB:
            ONE_DB[key] = one_db_point(self.corner.curve("gm"), self.d_pole)
        return ONE_DB[key] / self.d_cc

    @property
    def if_swing(self):
        return 0.5 * self.gain * self.ip1db * 10 ** (-1 / 20)

    @property
    def cp_high(self):
        return self.corner["vdd"] - self.drop - self.if_swing - self.quad_vds

    @property
    def window(self):
        return self.cp_high - self.cp_low


ONE_DB = {}


def load_sigma(kitdata, w, l, resistance, kind="rppd"):
    """Relative sigma of one resistor as the kit draws it, and the share of R its body carries."""
    if not kitdata[f"{kind}_mismatch"]:
        return 0.0, 1.0
    body, _ = kit.resistor_sigma(kitdata[f"{kind}_geometry"], kitdata[f"{kind}_mismatch"], w, l)
    share = max(0.0, 1 - kit.end_resistance(kitdata[f"{kind}_geometry"], w) / resistance)
    return body * share, share


def block_limits(designs):
    """Least Gm and quad figures: each block may spend half of the gain row's margin at its lowest corner."""
    margin_db = min(20 * math.log10(d.gain) for d in designs.values()) - GAIN_ROW_DB
    share = 10 ** (-margin_db / 40)
    return (min(d.gm_block for d in designs.values()) * share,
            min(d.z_block for d in designs.values()) * share, margin_db)


# Headroom at the slow cold corner, built from both rails

def copied(curve, gate, name):
    """Drain current of a copy at a gate level, from its own curve."""
    value = float(curve.current_at(gate))
    if not math.isfinite(value) or value <= 0:
        raise kit.KitError(f"the {name} copy's gate level {gate:.3f} V lies outside its sweep")
    return value


class Stack:
    """Node levels of every branch from the kit runs, and the room each device has."""

    def __init__(self, design):
        corner = design.corner
        vdd = corner["vdd"]
        curve = corner.curve
        switch = design.switch

        def resistor(name):
            return corner.resistance(*BIAS_RESISTORS[name])

        def rise(name, current, source):
            return curve(name).gate_at(current) - source

        # The benches' resistor from vdd to iref adds about 2 % to the reference, and every
        # branch follows it.
        reference = REFERENCE
        for _ in range(3):
            pin = curve("ref_diode").gate_at(reference) + reference * corner.resistance(*BIAS_RESISTORS["RC"])
            reference = REFERENCE + (vdd - pin) / mixer.reference_shunt()
        self.reference = reference
        scale = reference / REFERENCE

        # branch currents from the reference, each copy at its own Vds
        vsg = curve("pf_diode").gate_at(BIAS_CURRENT["pf"] * scale)
        current = {name: copied(curve(f"{name}_feed"), vsg, name)
                   for name in ("locm", "rfcm", "licm", "gate", "lo_gate")}
        current["bleed"] = BIAS_CURRENT["bleed"] * scale
        pb_bleed = vdd - curve("bleed_diode").gate_at(current["bleed"])
        current["bleed_pair"] = copied(curve("bleed"), vdd - pb_bleed, "bleed")
        gate = curve("gate_diode").gate_at(current["gate"])
        lo_gate = curve("gate_diode").gate_at(current["lo_gate"])
        current["tail"] = copied(curve("tail"), gate, "tail")
        current["lo_tail"] = copied(curve("lo_tail"), lo_gate, "lo_tail")
        side = current["tail"] / 2
        current["switch_pair"] = side - current["bleed_pair"]
        self.current = current

        sl = current["locm"] * resistor("RSL")
        v_locm = sl + switch.gate_at(REPLICA_SCALE * current["locm"]) - LEVEL_CP
        cp = v_locm - (switch.gate_at(current["switch_pair"] / 2) - LEVEL_CP)
        tr = current["rfcm"] * resistor("RTR")
        sr = tr + current["rfcm"] * resistor("RSR")
        v_rfcm = sr + rise("rfcm_diode", current["rfcm"], LEVEL_SR)
        tail = v_rfcm - rise("gm", side, LEVEL_TAIL)
        s1 = tail + side * design.r_rsil
        ifp = vdd - current["switch_pair"] * design.r_if
        si = current["licm"] * resistor("RSI")
        pair = design.sizes.lo_pair_w, design.sizes.lo_pair_l
        v_licm = si + rise(licm_name(pair[0] / LO_REPLICA_SCALE, pair[1]), current["licm"], LEVEL_SI)
        ls = v_licm - rise(cml_name(*pair), current["lo_tail"] / 2, LEVEL_LS)
        pf = vdd - vsg
        cascode = rise("gate_cascode", current["gate"], LEVEL_XT)
        lo_cascode = rise("gate_cascode", current["lo_gate"], LEVEL_XT)
        tt = gate + current["gate"] * resistor("RCT")
        tu = lo_gate + current["lo_gate"] * resistor("RCU")
        xt, xu = tt - cascode, tu - lo_cascode

        # group, node, budget level, operating-point name
        self.levels = [
            ("signal path", "tail", tail), ("signal path", "s1", s1), ("signal path", "cp", cp),
            ("signal path", "ifp", ifp),
            ("v_locm replica", "sl", sl), ("v_locm replica", "v_locm", v_locm),
            ("v_rfcm replica", "tr", tr), ("v_rfcm replica", "sr", sr), ("v_rfcm replica", "v_rfcm", v_rfcm),
            ("v_licm replica", "si", si), ("v_licm replica", "v_licm", v_licm), ("LO buffer", "ls", ls),
            ("bleed", "pb_bleed", pb_bleed), ("PMOS reference", "pf", pf),
            ("Gm tail gate", "nb_tail", gate), ("Gm tail gate", "tt", tt), ("Gm tail gate", "xt", xt),
            ("LO tail gate", "nb_lo", lo_gate), ("LO tail gate", "tu", tu), ("LO tail gate", "xu", xu),
        ]
        level = {node: value for _, node, value in self.levels}

        # device, room from the budget's levels, room in the run as (high, low) nodes, what it needs
        feed = FEED_MARGIN
        self.rooms = [
            ("Gm tail XMT, Vds", tail, ("tail", None), design.tail_vdsat),
            ("Gm pair XM1, Vds", cp - s1, ("cp", "s1"), curve("gm").at("vdss", GM_SIDE)),
            ("switch XM3, Vds", ifp - cp, ("ifp", "cp"), design.quad_vds),
            ("bleed XMBP, Vsd", vdd - cp, (None, "cp"), curve("bleed").at("vdss", current["bleed_pair"])),
            ("LO tail XMTL, Vds", ls, ("ls", None), curve("lo_tail").at("vdss", current["lo_tail"])),
            ("v_locm feed XMPL, Vsd", vdd - v_locm, (None, "v_locm"),
             curve("locm_feed").at("vdss", current["locm"]) + feed),
            ("v_rfcm feed XMPR, Vsd", vdd - v_rfcm, (None, "v_rfcm"),
             curve("rfcm_feed").at("vdss", current["rfcm"]) + feed),
            ("v_licm feed XMPI, Vsd", vdd - v_licm, (None, "v_licm"),
             curve("licm_feed").at("vdss", current["licm"]) + feed),
            ("Gm gate feed XMPT, Vsd", vdd - tt, (None, "tt"), curve("gate_feed").at("vdss", current["gate"]) + feed),
            ("LO gate feed XMPU, Vsd", vdd - tu, (None, "tu"),
             curve("lo_gate_feed").at("vdss", current["lo_gate"]) + feed),
            ("Gm gate diode XMBT, Vds", xt, ("xt", None), curve("gate_diode").at("vdss", current["gate"])),
            ("Gm gate cascode XMCT, Vds", gate - xt, ("nb_tail", "xt"),
             curve("gate_cascode").at("vdss", current["gate"])),
            ("LO gate diode XMBU, Vds", xu, ("xu", None), curve("gate_diode").at("vdss", current["lo_gate"])),
            ("LO gate cascode XMCU, Vds", lo_gate - xu, ("nb_lo", "xu"),
             curve("gate_cascode").at("vdss", current["lo_gate"])),
        ]
        self.level = level
        self.vdd = vdd
        self.resistance = resistor

    def simulated_room(self, op, nodes):
        high, low = nodes
        return (op[high] if high else self.vdd) - (op[low] if low else 0.0)


# Choices

def quad_candidates(corners, kitdata, sizes, length):
    """Every quad width's worst IIP2 terms, its 3 sigma share and its Vov test, at one length."""
    rows = []
    for w in QUAD_W:
        designs = {name: Design(corners[name], kitdata, sizes._replace(quad_w=w, quad_l=length)) for name in SLOW}
        cold = designs["ss_cold"]
        rows.append(dict(w=w, l=length,
                         beta=worst({name: designs[name].iip2_dbm for name in SLOW})[1],
                         switch=worst({name: designs[name].switch_path_iip2 for name in SLOW})[1],
                         total=worst({name: designs[name].total_iip2 for name in SLOW})[1],
                         share=max(3 * designs[name].switch_path for name in SLOW),
                         fits=math.sqrt(2) * cold.vov <= cold.v_lo))
    return rows


def quad_rule(rows, drawn_w):
    return [row for row in rows if row["total"] >= TOTAL_AIM_DBM + (REDRAW_MARGIN_DB if row["w"] < drawn_w else 0)
            and row["share"] <= OFFSET_LIMIT / 2 and row["fits"]]


def candidate_row(w, l, sigmas, lines):
    """One LO candidate: its sigma and product line by corner, and the worst line."""
    return dict(w=w, l=l, sigma=sigmas, lines=lines, line=worst(lines)[1])


def lo_pair_candidates(corners, kitdata, sizes, drawn, fingers):
    """Each LO pair length at the drawn W/L: its pair sigma and its product line at both slow corners."""
    rows = []
    for l in LO_PAIR_L:
        w = lo_pair_width(l, drawn, fingers)
        designs = {name: Design(corners[name], kitdata, sizes._replace(lo_pair_w=w, lo_pair_l=l)) for name in SLOW}
        rows.append(candidate_row(w, l, {name: designs[name].sigma_lo for name in SLOW},
                                  {name: designs[name].lo_gm_iip2 for name in SLOW}))
    return rows


def lo_load_length(corners, kitdata, sizes, width):
    """The shortest LO load at a width that gives LO_SWING_MIN per gate at res bcs on the kit's LO line."""
    return next((l for l in lo_load_lengths(width)
                 if Design(corners["ff_cold"], kitdata, sizes._replace(lo_load_w=width, lo_load_l=l)).v_lo_model
                 >= LO_SWING_MIN), None)


def lo_load_candidates(corners, kitdata, sizes):
    """Each LO load width at its swing length: its pair sigma and its product line at both slow corners."""
    rows = []
    for w in LO_LOAD_W:
        l = lo_load_length(corners, kitdata, sizes, w)
        if l is None:
            rows.append(dict(w=w, l=None))
            continue
        designs = {name: Design(corners[name], kitdata, sizes._replace(lo_load_w=w, lo_load_l=l)) for name in SLOW}
        rows.append(candidate_row(w, l, {name: designs[name].sigma_lor for name in SLOW},
                                  {name: designs[name].lor_gm_iip2 for name in SLOW}))
    return rows


def lo_rule(rows):
    """The first row, in the order given, whose product line reaches the aim at both slow corners."""
    return next((row for row in rows if row.get("l") is not None and row["line"] >= LO_PRODUCT_AIM_DBM), None)


def if_load_candidates(corners, kitdata, sizes):
    """For each width, the squares whose scaled typical gain line lands nearest the aim, by area."""
    candidates = []
    for width in IF_LOAD_W:
        gains = [(abs(20 * math.log10(Design(corners["tt"], kitdata, sizes._replace(
                     if_w=width, if_l=round(width * squares, 2))).gain / GAIN_AIM)), squares)
                 for squares in IF_LOAD_SQUARES]
        squares = min(gains)[1]
        length = round(width * squares, 2)
        candidates.append((width * length, width, length))
    return sorted(candidates)


def drawn_holds(value, aim):
    """Whether a drawn size's figure stands close enough to its aim to be held."""
    return value >= aim - REDRAW_MARGIN_DB


def choose(corners, kitdata, drawn, fingers):
    """The sizes the rules settle on, and notes where a rule has no candidate.

    Each rule holds the drawn size while its figure lies within REDRAW_MARGIN_DB of the aim,
    because the figures it reads move by about that much between equivalent netlists (k_os by
    5 % when the IF cap was split into two halves), which would make a choice flip on noise.
    """
    sizes = drawn
    for _ in range(5):
        before = sizes
        notes = []

        # Quad: the least gate capacitance whose every term, root sum, reaches the stretch row
        # plus 3 dB at the 95th percentile at both slow corners, whose 3 sigma share of the IF
        # offset is half the limit at most, and whose sqrt(2) Vov fits inside V_LO. With no such
        # candidate the drawn quad is held, because k_os is measured on it alone. Only the width is
        # searched, at the drawn length, since k_os moves strongly with the switch length (it
        # doubled when the quad was redrawn at 48/0.2 um). A narrower quad replaces the drawn one
        # only with 0.5 dB to spare, because k_os is measured again on every drawn quad and moved
        # about that much between 56 and 60 um, which made the choice cycle.
        rows = quad_candidates(corners, kitdata, sizes, drawn.quad_l)
        passing = quad_rule(rows, drawn.quad_w)
        held = [row for row in rows if row["w"] == drawn.quad_w and drawn_holds(row["total"], TOTAL_AIM_DBM)
                and row["share"] <= OFFSET_LIMIT / 2 and row["fits"]]
        if held:
            quad_w, quad_l = drawn.quad_w, drawn.quad_l
        elif passing:
            _, quad_l, quad_w = min((Design(corners["tt"], kitdata, sizes._replace(quad_w=row["w"], quad_l=row["l"])).cgg,
                                     row["l"], row["w"]) for row in passing)
        else:
            best = max(rows, key=lambda row: row["total"])
            notes.append(f"no quad candidate meets the rule: every term, root sum, reaches {best['total']:.2f} dBm "
                         f"at most ({best['w']:g}/{best['l']:g} um), so the drawn quad is held")
            quad_w, quad_l = drawn.quad_w, drawn.quad_l
        sizes = sizes._replace(quad_w=quad_w, quad_l=quad_l)

        # LO pair: the shortest length, at the drawn W/L in whole fingers, whose offset times the
        # Gm offset reaches LO_PRODUCT_AIM_DBM at both slow corners. c_lo_gm is measured on the
        # drawn buffer and held.
        rows = lo_pair_candidates(corners, kitdata, sizes, drawn, fingers)
        held = [row for row in rows if (row["w"], row["l"]) == (drawn.lo_pair_w, drawn.lo_pair_l)
                and drawn_holds(row["line"], LO_PRODUCT_AIM_DBM)]
        row = held[0] if held else lo_rule(rows)
        if row:
            sizes = sizes._replace(lo_pair_w=row["w"], lo_pair_l=row["l"])
        else:
            notes.append("no LO pair candidate meets the rule, so the drawn LO pair is held")
            sizes = sizes._replace(lo_pair_w=drawn.lo_pair_w, lo_pair_l=drawn.lo_pair_l)

        # LO load: the narrowest width whose mismatch times the Gm offset reaches the same aim,
        # each width at the shortest length that gives 0.30 V per gate at res bcs on the kit's LO
        # line, since a longer one only lowers the CML output level and its pole.
        # The drawn load is held at its own length while that gives the swing too.
        designs = {name: Design(corners[name], kitdata, sizes._replace(lo_load_w=drawn.lo_load_w,
                                                                      lo_load_l=drawn.lo_load_l)) for name in SLOW}
        swing = Design(corners["ff_cold"], kitdata, sizes._replace(
            lo_load_w=drawn.lo_load_w, lo_load_l=drawn.lo_load_l)).v_lo_model >= LO_SWING_MIN
        held = swing and drawn_holds(worst({name: designs[name].lor_gm_iip2 for name in SLOW})[1],
                                     LO_PRODUCT_AIM_DBM)
        row = None if held else lo_rule(lo_load_candidates(corners, kitdata, sizes))
        if held:
            sizes = sizes._replace(lo_load_w=drawn.lo_load_w, lo_load_l=drawn.lo_load_l)
        elif row:
            sizes = sizes._replace(lo_load_w=row["w"], lo_load_l=row["l"])
        else:
            length = lo_load_length(corners, kitdata, sizes, drawn.lo_load_w)
            if length is None:
                raise kit.KitError("no LO load at the drawn width reaches the LO swing at res bcs")
            notes.append("no LO load candidate meets the rule, so the drawn width is held")
            sizes = sizes._replace(lo_load_w=drawn.lo_load_w, lo_load_l=length)

        # IF load: the squares that put the gain line nearest the gain row plus 1 dB at tt, at the
        # least area whose load path keeps the root sum of both offset paths at +51 dBm at both
        # slow corners and whose 3 sigma offset passes a 50-sample run. With none, the drawn load
        # is held.
        limit = offset_limit_for_samples(OFFSET_LIMIT, OFFSET_SAMPLES)
        chosen = None
        designs = {name: Design(corners[name], kitdata, sizes._replace(if_w=drawn.if_w, if_l=drawn.if_l))
                   for name in SLOW}
        if (drawn_holds(worst({name: designs[name].offset_iip2 for name in SLOW})[1], ROOT_SUM_AIM_DBM)
                and max(3 * designs[name].offset for name in SLOW) <= limit):
            chosen = (drawn.if_w, drawn.if_l)
        for _, width, length in ([] if chosen else if_load_candidates(corners, kitdata, sizes)):
            designs = {name: Design(corners[name], kitdata, sizes._replace(if_w=width, if_l=length)) for name in SLOW}
            if (worst({name: designs[name].offset_iip2 for name in SLOW})[1] >= ROOT_SUM_AIM_DBM
                    and max(3 * designs[name].offset for name in SLOW) <= limit):
                chosen = (width, length)
                break
        if chosen is None:
            notes.append("no IF load candidate meets the rule, so the drawn IF load is held")
            chosen = (drawn.if_w, drawn.if_l)
        sizes = sizes._replace(if_w=chosen[0], if_l=chosen[1])
        if sizes == before:
            return sizes, notes
    raise kit.KitError("choices do not settle")


# Transistor Monte Carlo record

def monte_carlo_record(path=MC_RECORD):
    """5th percentile and half-normal IIP2 (dBm) by slow corner, or None where never run."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        estimates = im2.record_estimates(path.read_text(), SLOW)
    except ValueError as error:
        raise kit.KitError(f"{path.name}: {error}") from None
    return {name: values[:2] for name, values in estimates.items()}


# Report

def line(label, value, unit, corner="", beside=None, note=""):
    text = f"{label:<46} {value:>9.4g} {unit:<6} {corner:<8}"
    if beside is not None:
        text += f" {beside}"
    if note:
        text += f"  ({note})"
    print(text.rstrip())


def sizes_text(sizes):
    return (f"quad {sizes.quad_w:g}/{sizes.quad_l:g} um, LO pair {sizes.lo_pair_w:g}/{sizes.lo_pair_l:g} um, "
            f"LO load rppd {sizes.lo_load_w:g}/{sizes.lo_load_l:g} um, IF load rppd {sizes.if_w:g}/{sizes.if_l:g} um")


def report(kitdata, corners, design_point, drawn, record, record_note):
    at = {name: Design(corners[name], kitdata, design_point) for name in CORNERS}
    tt, cold, fast = at["tt"], at["ss_cold"], at["ff_cold"]
    nmos, pmos = kitdata["nmos"], kitdata["pmos"]

    print(f"budget of {sizes_text(design_point)}")
    print(f"mixer runs on the drawn {sizes_text(drawn)} (schematic netlists in build/)")
    print()
    print("kit sigmas")
    for device, sigmas in (("sg13_lv_nmos", nmos), ("sg13_lv_pmos", pmos)):
        print(f"  {device}: VT {sigmas['vt_v_um'] * 1e3:.2f} mV um, mobility {sigmas['beta_um'] * 100:.2f} % um, "
              f"W {sigmas['w_m'] * 1e9:.1f} nm, L {sigmas['l_m'] * 1e9:.1f} nm")
    for kind in ("rppd", "rsil"):
        sheets = " / ".join(f"{kitdata['sheets'][corner][kind]:g}" for corner in ("bcs", "typ", "wcs"))
        mismatch = kitdata[f"{kind}_mismatch"]
        local = ("none in the kit, none used" if not mismatch else
                 f"rsh {mismatch['rsh']:g} % um, w {mismatch['w']:g} um^1.5, l {mismatch['l']:g} um^1.5")
        print(f"  {kind}: {sheets} ohm/sq at bcs/typ/wcs, local {local}")
    print()

    print("mixer runs (schematic, matched, build/budget)")
    for name in CORNERS:
        corner = corners[name]
        line("V_LO per gate, operating-point run", corner["op"]["v_lo"], "V", name,
             f"kit line {corner['lo_model']:.3f} V", f"kit line scaled by {corner['lo_scale']:.3f}")
    for name in SLOW:
        forced = corners[name]["forced"]
        line("forced IF offset, 10 uA from ifn to ifp", forced["offset"] * 1e3, "mV", name)
        line("  even IM2 at the IF", abs(forced["im2"]) * 1e6, "uV", name,
             note=f"odd part {abs(forced['odd']) * 1e6:.2f} uV")
        line("  per-tone input A at the RF pins", forced["a"] * 1e3, "mV", name,
             note=f"gain {forced['gain_db']:.2f} dB, IF fundamental {forced['fundamental'] * 1e3:.1f} mV")
        line("k_os, IM2 per IF offset", forced["k_os"] * 1e3, "uV/mV", name)
    for name in SLOW:
        common, (level, resistance) = corners[name]["common"], corners[name]["quad_input"]
        op = corners[name]["op"]
        line("common-mode IM2 current a side, km_gm bench", abs(common["even"]) * 1e6, "uA", name,
             note=f"odd part {abs(common['odd']) * 1e9:.2f} nA, A {common['a'] * 1e3:.2f} mV")
        line("  quad input: 1/(gm + gmb) of a switch at I_sw", resistance, "ohm", name,
             note=f"source {level:.3f} V, cp {common['cp_level']:.4f} V against {op['cp']:.4f} V in the mixer")
        line("k_cm, common-mode IM2 current per A^2", common["k_cm"] * 1e3, "mA/V^2", name)
    for name in SLOW:
        products = corners[name]["lo_products"]
        line("stepped mixer baseline, gain", 20 * math.log10(products["gain"]), "dB", name,
             note=f"A {products['a'] * 1e3:.2f} mV, matched IIP2 "
                  f"{figures.iip2_dbm(1.0, abs(products['c0']), products['gain']):.1f} dBm")
        line("c_lo_gm per V^2, M7 and M1 gate steps", abs(products["c_lo_gm"]), "V/V^2", name,
             note=f"{math.degrees(np.angle(products['c_lo_gm'])):.0f} deg, steps {LO_STEP * 1e3:g} and "
                  f"{GM_STEP * 1e3:g} mV")
        line("c_lor_gm per V, op load and M1 gate steps", abs(products["c_lor_gm"]), "V/V^2", name,
             note=f"{math.degrees(np.angle(products['c_lor_gm'])):.0f} deg, {LO_LOAD_STEP_OHM:g} ohm is "
                  f"{products['lo_share'] * 100:.2f} % of the load")
    print()

    print("operating point")
    for name in ("tt", "ss_cold", "ff_cold"):
        d = at[name]
        line("switch gm/Id at I_sw / 2", d.gm_over_id, "/V", name)
        line("switch Vgs - VT", d.vov * 1e3, "mV", name, note="VT is the PSP operating-point vth")
        line("switch Vdsat", d.vdsat * 1e3, "mV", name)
        line("switch Cgg", d.cgg * 1e15, "fF", name)
        line("switch dVT/dL", d.roll_off * 1e-9 * 1e3, "mV/nm", name, note="vth at L +- 5 nm")
    line("Gm gm/Id", tt.gm_over_id_gm, "/V", "tt")
    line("Gm gm_eff with rsil", tt.gm_eff * 1e3, "mS", "tt")
    line("Gm gm_eff with rsil", fast.gm_eff * 1e3, "mS", "ff_cold")
    line("rsil 2/2 um", tt.r_rsil, "ohm", "tt")
    line("IF load", tt.r_if, "ohm", "tt")
    line("IF load", cold.r_if, "ohm", "ss_cold")
    print()

    print("IF offset, 1 sigma")
    for name in SLOW:
        d = at[name]
        line("sigma(Voff) of a pair, VT terms", d.pair_vt * 1e3, "mV", name,
             note=f"area {d.vt_area * 1e3:.3f} mV, roll-off {d.vt_length * 1e3:.3f} mV")
        line("  sigma of the VT difference of the pairs", math.sqrt(2) * d.pair_vt * 1e3, "mV", name)
        line("  beta term, its own IIP2 line below", d.beta_term * 1e3, "mV", name,
             note=f"sigma(dbeta/beta) per device {d.beta_device * 100:.3f} %")
        line("V_LO per gate, kit line scaled", d.v_lo, "V", name)
        line("load drop", d.drop, "V", name)
        line("IF share with 10 k across, R_eff / R_L", d.share, "", name)
        line("switch path, drop x sigma x ratio / (pi V_LO)", d.switch_path * 1e3, "mV", name,
             note=f"offset-step ratio {OFFSET_STEP_RATIO:g} from make offset-step")
        line("IF load sigma(R)/R, one resistor", d.sigma_load * 100, "%", name,
             note=f"body {d.body_share * 100:.0f} % of R, ends carry no mismatch")
        line("load path, drop x sqrt(2) sigma(R)/R", d.load_path * 1e3, "mV", name)
        line("IF offset, root sum", d.offset * 1e3, "mV", name)
    limit = offset_limit_for_samples(OFFSET_LIMIT, OFFSET_SAMPLES)
    line("IF offset, 3 sigma", 3 * cold.offset * 1e3, "mV", "ss_cold",
         note=f"limit 25, {limit * 1e3:.1f} for a 50-sample run")
    line("gain loss from offset", cold.gain_loss * 100, "%", "ss_cold")
    print()

    print("IIP2 at the 95th percentile (IM2 = 1.96 sigma, half-normal), from k_os and sigma(V_os)")
    for name in SLOW:
        d = at[name]
        if record is None:
            beside = "transistor Monte Carlo: no record"
        else:
            p5, half = record[name]
            beside = (f"transistor Monte Carlo 5th percentile {p5:.2f}, half-normal {half:.2f}"
                      if p5 is not None and half is not None else "transistor Monte Carlo failed here")
        line("switch offset path", d.switch_path_iip2, "dBm", name)
        line("load offset path", d.load_path_iip2, "dBm", name)
        line("offset paths, root sum", d.offset_iip2, "dBm", name, beside)
    print(f"  k_os is measured on the drawn quad and held for every candidate, as are the tones.")
    for name in SLOW:
        d = at[name]
        line("common-mode load path, k_cm A^2 R_eff dR/R", d.common_load_iip2, "dBm", name)
        line("common-mode switch path", d.common_switch_iip2, "dBm", name,
             note="k_cm A^2 R_eff dV ratio / (pi V_LO)")
    gap = min(min(at[name].common_load_iip2, at[name].common_switch_iip2) - at[name].offset_iip2 for name in SLOW)
    print(f"  The common-mode paths sit {gap:.1f} dB or more above the offset paths, so the bias network no")
    print("  longer sets the IIP2.")
    for name in SLOW:
        d = at[name]
        line("switch beta term", d.iip2_dbm, "dBm", name,
             note=f"dk {d.dk * 1e3:.2f} mV, eta {d.eta:.3f}, curvature {d.curvature:.3f}, "
                  f"square law {d.iip2_square_law_dbm:.1f} dBm")
    print("  The product of Gm and switch mismatch needs a mismatched Gm, so it is left to the transistor")
    print("  Monte Carlo.")
    for name in SLOW:
        d = at[name]
        line("every term above, root sum", d.total_iip2, "dBm", name)
    if record is None:
        print(f"  The transistor Monte Carlo record doc/iip2_mc.rst is {record_note}, so make iip2-mc must write it.")
    print()

    buffers = [("", at)]
    if design_point != drawn:
        buffers.append(("drawn ", {name: Design(corners[name], kitdata, drawn) for name in SLOW}))
    print("LO buffer, 1 sigma of each pair difference")
    for prefix, designs in buffers:
        for name in SLOW:
            d = designs[name]
            line(f"{prefix}LO pair offset", d.sigma_lo * 1e3, "mV", name, note=parts_text(d.lo_parts))
            line(f"{prefix}LO load mismatch, dR/R", d.sigma_lor * 100, "%", name,
                 note=f"body {d.lo_load_share * 100:.0f} % of {d.r_lo:.0f} ohm")
    for name in SLOW:
        line("Gm pair offset", at[name].sigma_gm * 1e3, "mV", name, note=parts_text(at[name].gm_parts))
    print()

    print(f"IIP2 of the LO buffer's products at the 95th percentile (IM2 = {P95_PRODUCT:.2f} sigma_a sigma_b)")
    for name in SLOW:
        d = at[name]
        line("LO pair offset x Gm offset", d.lo_gm_iip2, "dBm", name, note=f"aim {LO_PRODUCT_AIM_DBM:g}")
        line("LO load mismatch x Gm offset", d.lor_gm_iip2, "dBm", name, note=f"aim {LO_PRODUCT_AIM_DBM:g}")
        line("every term above with these, root sum", d.with_lo_iip2, "dBm", name)
    print("  c_lo_gm and c_lor_gm are measured on the drawn LO buffer and held for every candidate, and the")
    print("  quad's rule takes its own terms without these.")
    print()

    if design_point != drawn:
        print("IIP2 lines at the drawn sizes, 95th percentile")
        for name in SLOW:
            d = Design(corners[name], kitdata, drawn)
            for label, value in (("switch offset path", d.switch_path_iip2), ("load offset path", d.load_path_iip2),
                                 ("offset paths, root sum", d.offset_iip2),
                                 ("common-mode load path", d.common_load_iip2),
                                 ("common-mode switch path", d.common_switch_iip2), ("switch beta term", d.iip2_dbm),
                                 ("every term above, root sum", d.total_iip2),
                                 ("LO pair offset x Gm offset", d.lo_gm_iip2),
                                 ("LO load mismatch x Gm offset", d.lor_gm_iip2),
                                 ("every term with these, root sum", d.with_lo_iip2)):
                line(f"  {label}", value, "dBm", name)
        print()

    print("compression")
    for name in ("tt", "ss_cold", "ff_cold"):
        d = at[name]
        line("onset 2 I_sw / gm_eff at the pins", d.onset * 1e3, "mV", name)
        line("1 dB point, clip and pair", d.ip1db * 1e3, "mV", name,
             f"first cut {FIRST_CUT[f'ip1db_mv_{name}']}", "row 125 at ff_cold" if name == "ff_cold" else "")
    print()

    print("gain")
    for name in CORNERS:
        d, corner = at[name], corners[name]
        run = (f"mixer run {corner['gain_run_db']:.2f}, kit line {corner['gain_model_db']:.2f} at the drawn sizes"
               if "gain_run_db" in corner else "no mixer run, kit line unscaled")
        line("gain (2/pi) eta d gm_eff R_eff, scaled", 20 * math.log10(d.gain), "dB", name, run,
             f"eta {d.eta:.3f}, Cc divider {d.d_cc:.3f}, cp split {d.d_pole:.3f}, R_eff {d.r_eff:.0f} ohm")
    print()

    print("blocks alone (model, at the chosen sizes)")
    for name in CORNERS:
        d = at[name]
        line("Gm into the quad's input, gm_block", d.gm_block * 1e3, "mS", name)
        line("quad, IF volts per RF ampere, quad_block", d.z_block, "ohm", name)
    gm_min, z_min, margin_db = block_limits(at)
    print(f"  The gain row's margin at the lowest corner is {margin_db:.2f} dB; each block takes half of it.")
    print(f"limit gm_block_ms {gm_min * 1e3:.2f}")
    print(f"limit quad_block_ohm {z_min:.1f}")
    print()

    print("LO drive")
    for name in ("ff_cold", "tt", "ss_cold"):
        d = at[name]
        line("V_LO per quad gate, kit line scaled", d.v_lo, "V", name,
             note=f"kit line {d.v_lo_model:.3f} V, CML output {d.cml_swing * 1e3:.0f} mV, "
                  f"gate load {d.c_gate * 1e15:.0f} fF, LO load {d.r_lo:.0f} ohm")
    line("sqrt(2) Vov against V_LO", math.sqrt(2) * cold.vov, "V", "ss_cold")
    print()

    report_headroom(cold, Design(corners["ss_cold"], kitdata, drawn), corners["ss_cold"]["op"])

    op = corners["tt"]["op"]
    line("supply current", tt.supply * 1e3, "mA", "tt", f"operating-point run {op['idd'] * 1e3:.2f}",
         "nominal branch currents")
    print()


def parts_text(parts):
    return ", ".join(f"{name} {value * 1e3:.3f}" for name, value in parts.items() if value) + " mV a device"


def report_headroom(design, drawn, op):
    stack = Stack(drawn)
    print("headroom at ss_cold, kit levels against the operating-point run")
    if design.sizes != drawn.sizes:
        print("  The stack is of the drawn sizes, which the run simulates, and the window below of the choices.")
    off = []
    group = None
    for name, node, level in stack.levels:
        if name != group:
            print(f"  {name}")
            group = name
        difference = level - op[node]
        flag = "" if abs(difference) <= LEVEL_TOLERANCE else "  OFF"
        print(f"    {node:<10} kit {level:7.3f} V   run {op[node]:7.3f} V   {difference * 1e3:+6.1f} mV{flag}")
        if flag:
            off.append(node)
    run = run_currents(stack, op)
    print("  branch currents, kit (each copy at its own Vds) against the run")
    for branch, label in BRANCHES.items():
        print(f"    {label:<28} kit {stack.current[branch] * 1e6:7.1f} uA  run {run[branch] * 1e6:7.1f} uA")
    if off:
        print(f"  Off by more than 20 mV: {', '.join(off)}.")
        causes = level_causes(stack, op)
        for node in off:
            print(f"    {node}: {causes.get(node, 'no cause known, to be looked at')}")
    print("  room of each device: kit levels, run levels, need (kit Vdsat, feeds plus 50 mV)")
    for label, room, nodes, need in stack.rooms:
        simulated = stack.simulated_room(op, nodes)
        state = "holds" if min(room, simulated) >= need else (
            "SHORT on the kit levels, holds in the run" if simulated >= need else "SHORT")
        print(f"    {label:<28} {room:7.3f} V  run {simulated:7.3f} V  need {need:6.3f} V  {state}")
    print(f"    tail, gm and switch Vdsat in the run: {op['tail_vdsat']:.3f}, {op['gm_vdsat']:.3f}, "
          f"{op['switch_vdsat']:.3f} V")
    print("  The Gm tail sits at the edge of saturation by choice (see the tail operating point), and XMBT")
    print("  copies its Vds, so the gate mirror tracks the tail in the same region.")
    print("  window at the RF peak")
    line("tail Vdsat", design.tail_vdsat, "V", "ss_cold")
    line("rsil drop at the RF peak", design.rsil_drop, "V", "ss_cold")
    line("Gm Vdsat at the RF peak", design.gm_vdsat, "V", "ss_cold")
    line("cp dip at the RF peak", design.cp_dip, "V", "ss_cold")
    line("margin", MARGIN, "V", "ss_cold")
    line("cp lowest", design.cp_low, "V", "ss_cold")
    line("vdd less the drop", design.corner["vdd"] - design.drop, "V", "ss_cold")
    line("IF swing at compression, a side", design.if_swing, "V", "ss_cold")
    line("quad Vds, switch Vdsat at I_sw", design.quad_vds, "V", "ss_cold")
    line("cp highest", design.cp_high, "V", "ss_cold")
    line("window", design.window * 1e3, "mV", "ss_cold",
         note=f"{'holds' if design.window >= WINDOW_MIN else 'SHORT'} against 20 mV, cp {op['cp']:.3f} V in the run")
    line("cp in the run against cp lowest", (op["cp"] - design.cp_low) * 1e3, "mV", "ss_cold")
    if design.window < WINDOW_MIN or op["cp"] < design.cp_low:
        line("cp lowest with the Gm tail in triode at the peak", design.cp_low - design.tail_vdsat, "V", "ss_cold")
        print(f"  cp sits under the window, so the Gm tail XMT is allowed into triode at the compression peak.")
        print(f"  The compression row reads {COMPRESSION_SS_COLD_MV:g} mV at ss_cold on the schematic against its "
              "limit of 100 mV")
        print(f"  ({COMPRESSION_RUN}), which shows it is enough.")
    print()


BRANCHES = {"tail": "Gm tail XMT", "switch_pair": "switch pair", "bleed_pair": "bleed XMBP",
            "locm": "v_locm feed XMPL", "rfcm": "v_rfcm feed XMPR", "licm": "v_licm feed XMPI",
            "gate": "Gm gate branch XMBT"}
NODE_BRANCH = {"tail": "tail", "s1": "tail", "cp": "switch_pair", "ifp": "switch_pair", "sl": "locm",
               "v_locm": "locm", "tr": "rfcm", "sr": "rfcm", "v_rfcm": "rfcm", "si": "licm", "v_licm": "licm",
               "ls": "licm", "nb_tail": "gate", "tt": "gate", "xt": "gate"}


def run_currents(stack, op):
    """Branch currents of the operating-point run, by the stack's names."""
    return {"tail": op["tail_ids"], "switch_pair": 2 * op["switch_ids"], "bleed_pair": op["bleed_ids"],
            "locm": op["sl"] / stack.resistance("RSL"), "rfcm": op["tr"] / stack.resistance("RTR"),
            "licm": op["si"] / stack.resistance("RSI"), "gate": op["gate_branch_ids"]}


def level_causes(stack, op):
    """Why a level of the run stands off the kit's, from the branch currents of both."""
    run = run_currents(stack, op)
    causes = {}
    for node, branch in NODE_BRANCH.items():
        kit_current, run_current = stack.current[branch], run[branch]
        if abs(kit_current / run_current - 1) > 0.02:
            causes[node] = (f"{BRANCHES[branch]} carries {kit_current * 1e6:.1f} uA on the kit levels and "
                            f"{run_current * 1e6:.1f} uA in the run")
    return causes


def tail_choice(corners):
    op = corners["ss_cold"]["op"]
    print("tail operating point")
    print(f"  cp is held at the first-cut level by XRSL {BIAS_RESISTORS['RSL'][2]:g} um: {op['cp']:.3f} V at ss_cold, "
          f"tail Vds {op['tail']:.3f} V against its Vdsat {op['tail_vdsat']:.3f} V,")
    print(f"  quad Vds {op['ifp'] - op['cp']:.3f} V. Headroom goes to the quad first, because k_os falls "
          "steeply as the quad's Vds grows:")
    trend = ", ".join(f"{uv_per_mv:g} uV/mV at cp {level:.2f} V" for level, uv_per_mv in K_OS_TREND)
    print(f"  {trend} (first cut, ss_cold). Near 0.20 V the Gm pair")
    print("  enters triode and the gain falls 0.7 dB, so cp stays at the first-cut level and the tail at the")
    print(f"  edge of saturation. This design reads k_os {corners['ss_cold']['forced']['k_os'] * 1e3:.2f} uV/mV "
          "at ss_cold.")
    print()


def report_choices(corners, kitdata, choices, notes, drawn, fingers):
    at = {name: Design(corners[name], kitdata, choices) for name in CORNERS}
    quad_w, quad_l = choices.quad_w, choices.quad_l
    print("choices")
    print(f"  quad M3 to M6: {quad_w:g} um / {quad_l:g} um, {max(2, math.ceil(quad_w / 10))} fingers, replica XMSR "
          f"{quad_w / REPLICA_SCALE:g} um / {quad_l:g} um")
    print(f"    the least gate capacitance whose every term, root sum, reaches +{TOTAL_AIM_DBM:g} dBm at the 95th "
          "percentile at both")
    print("    slow corners (the stretch row plus 3 dB for the product term), whose 3 sigma switch share of the IF")
    print("    offset is half the limit at most, and whose sqrt(2) Vov fits inside V_LO")
    print(f"    (a narrower quad than the drawn one must clear the aim by {REDRAW_MARGIN_DB:g} dB, since k_os is measured")
    print("    on the drawn quad alone)")
    for name in SLOW:
        d = at[name]
        print(f"    {name}: every term {d.total_iip2:.2f} dBm, beta term {d.iip2_dbm:.2f} dBm, "
              f"switch path {d.switch_path_iip2:.2f} dBm, "
              f"3 sigma share {3 * d.switch_path * 1e3:.2f} mV, sqrt(2) Vov {math.sqrt(2) * d.vov:.3f} V "
              f"against V_LO {d.v_lo:.3f} V")

    pair_w, pair_l = choices.lo_pair_w, choices.lo_pair_l
    print(f"  LO pair M7, M8: {pair_w:g} um / {pair_l:g} um, {int(round(pair_w * fingers / drawn.lo_pair_w))} "
          f"fingers, replica XMCR {pair_w / LO_REPLICA_SCALE:g} um / {pair_l:g} um")
    print(f"    the shortest, at the drawn W/L in fingers of {drawn.lo_pair_w / fingers:g} um, whose offset times the "
          f"Gm offset reaches +{LO_PRODUCT_AIM_DBM:g} dBm")
    print("    at the 95th percentile at both slow corners (10 dB above the untrimmed aim for the whole, 4 dB more for")
    print("    the product's heavy tail)")
    for row in lo_pair_candidates(corners, kitdata, choices, drawn, fingers):
        mark = "  chosen" if (row["w"], row["l"]) == (pair_w, pair_l) else ""
        mark += "  drawn" if (row["w"], row["l"]) == (drawn.lo_pair_w, drawn.lo_pair_l) else ""
        print(f"    {row['w']:g} / {row['l']:g} um: sigma " + ", ".join(
            f"{name} {row['sigma'][name] * 1e3:.2f} mV {row['lines'][name]:.2f} dBm" for name in SLOW) + mark)
    load_w, load_l = choices.lo_load_w, choices.lo_load_l
    print(f"  LO load RLOP, RLON: rppd {load_w:g} um / {load_l:g} um, {at['tt'].r_lo:.0f} ohm at tt")
    print(f"    the narrowest whose mismatch times the Gm offset reaches +{LO_PRODUCT_AIM_DBM:g} dBm at both slow "
          "corners, each width at")
    print(f"    the shortest length that gives {LO_SWING_MIN:.2f} V per gate at res bcs on the kit's LO line: "
          f"{at['ff_cold'].v_lo_model:.3f} V at ff_cold, {at['ff_cold'].v_lo:.3f} V scaled")
    for row in lo_load_candidates(corners, kitdata, choices):
        if row["l"] is None:
            print(f"    {row['w']:g} um: no length up to {LO_LOAD_SQUARES[1]:g} squares reaches the swing")
            continue
        mark = "  chosen" if (row["w"], row["l"]) == (load_w, load_l) else ""
        mark += "  drawn" if (row["w"], row["l"]) == (drawn.lo_load_w, drawn.lo_load_l) else ""
        print(f"    {row['w']:g} / {row['l']:g} um: sigma " + ", ".join(
            f"{name} {row['sigma'][name] * 100:.2f} % {row['lines'][name]:.2f} dBm" for name in SLOW) + mark)

    if_w, if_l = choices.if_w, choices.if_l
    print(f"  IF load RLP, RLN: rppd {if_w:g} um / {if_l:g} um, {if_l / if_w:.2f} squares, {at['tt'].r_if:.0f} ohm at tt")
    print("    the squares that put the scaled gain line nearest the gain row plus 1 dB at tt, at the least area")
    print(f"    whose load path keeps the root sum of both offset paths at +{ROOT_SUM_AIM_DBM:g} dBm at both slow corners")
    for area, width, length in if_load_candidates(corners, kitdata, choices):
        designs = {name: Design(corners[name], kitdata, choices._replace(if_w=width, if_l=length)) for name in CORNERS}
        sums = ", ".join(f"{name} {designs[name].offset_iip2:.2f}" for name in SLOW)
        mark = "  chosen" if (width, length) == (if_w, if_l) else ""
        print(f"    {width:g} / {length:g} um, {area:.1f} um^2: gain {20 * math.log10(designs['tt'].gain):.2f} dB "
              f"at tt, root sum {sums} dBm{mark}")
    print("  k_os is taken at the drawn quad, and c_lo_gm and c_lor_gm at the drawn LO buffer, and they do not")
    print("  move with the candidates.")
    for note in notes:
        print(f"  Note: {note}.")
    print()


def read_kit():
    models = kit.models_folder()
    kitdata = {"nmos": kit.mos_mismatch(models, "sg13_lv_nmos"),
               "pmos": kit.mos_mismatch(models, "sg13_lv_pmos"),
               "sheets": kit.sheet_resistance(models)}
    for kind in ("rppd", "rsil"):
        kitdata[f"{kind}_geometry"] = kit.resistor_geometry(models, kind)
        kitdata[f"{kind}_mismatch"] = kit.resistor_mismatch(models, kind)
    return models, kitdata


CHOICES = {"quad_w_um": "quad_w", "quad_l_um": "quad_l", "lo_pair_w_um": "lo_pair_w", "lo_pair_l_um": "lo_pair_l",
           "lo_load_w_um": "lo_load_w", "lo_load_l_um": "lo_load_l", "if_load_w_um": "if_w", "if_load_l_um": "if_l"}


def main():
    models, kitdata = read_kit()
    densities = kit.cmim_density(models)
    # A record in an older layout than its reader is reported and left out, since no choice
    # depends on it.
    try:
        record, record_note = monte_carlo_record(), "not run yet"
    except kit.KitError as error:
        record, record_note = None, f"unreadable ({error})"
    drawn, fingers = mixer.drawn_sizes()
    corners = simulate(kitdata, models, densities, drawn, fingers)
    choices, notes = choose(corners, kitdata, drawn, fingers)
    report(kitdata, corners, choices, drawn, record, record_note)
    report_choices(corners, kitdata, choices, notes, drawn, fingers)
    tail_choice(corners)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the kit and mixer runs: {(usage.ru_utime + usage.ru_stime) / 60:.2f} minutes")
    print()
    for name, field in CHOICES.items():
        print(f"choice {name} {getattr(choices, field):g}")
    print(f"choice cp_resistor_l_um {BIAS_RESISTORS['RSL'][2]:g}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
