#!/usr/bin/env python3
"""kokanee-quad operating point and error budget, from the kit's sigmas and single-device runs."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "budget"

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
LO_TAIL = 3.0e-3
REFERENCE = 20e-6
BIAS_BRANCHES = (20e-6, 80e-6, 20e-6, 40e-6, 90e-6, 80e-6)

# Fixed parts of the first cut (um, fingers)
GM_DEVICE = dict(w=160, l=0.13, ng=16)
DEGENERATION = ("rsil", 2, 2)
TAIL_DEVICE = dict(w=750, l=0.3, ng=150)
CML_DEVICE = dict(w=40, l=0.13, ng=4)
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

# Replica feeds: branch node, PMOS feed (w, l, ng) and its current
REPLICAS = (("v_locm", (20, 0.3, 4), 40e-6),
            ("v_rfcm", (45, 0.3, 9), 90e-6),
            ("v_licm", (40, 0.3, 8), 80e-6),
            ("cp (bleed)", (27, 0.3, 9), BLEED))

# Node levels the devices are characterised at, from the typical operating point
LEVEL_CP = 0.31
LEVEL_TAIL = 0.11
LEVEL_LS = 0.16
LEVEL_LO_OUT = 0.72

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
LO_SWING_MIN = 0.30
WINDOW_MIN = 20e-3
GAIN_AIM = 10 ** ((8.0 + 1.0) / 20)
COMPRESSION_MIN = 125e-3
MARGIN = 0.02
FEED_MARGIN = 0.05
P95 = 1.959964

# The plan's first cut, where the choice rules start: quad W and L, LO load L, IF load W and L (um)
FIRST_CUT = (20, 0.30, 0.8, 1.0, 1.6)

# Candidates
QUAD_L = (0.13, 0.15, 0.18, 0.20, 0.22, 0.25, 0.28, 0.30, 0.33, 0.36, 0.40, 0.45, 0.50)
QUAD_W = (10, 12, 14, 16, 18, 20, 22, 24, 28, 32, 36, 40)
ROLL_OFF_W = 20
ROLL_OFF_STEP = 0.005
LO_LOAD_L = tuple(np.round(np.arange(0.5, 3.01, 0.1), 2))
IF_LOAD_W = (1.0, 2.0, 3.0)
IF_LOAD_L = {width: tuple(np.round(np.arange(0.5, 6.01, 0.1) * width, 2)) for width in IF_LOAD_W}

# Figures of this design on the schematic, from signoff run signoff/kokanee.toml
MEASURED = {
    "gain_db_tt": 8.89,
    "ip1db_mv_tt": 163.9,
    "ip1db_mv_ss_cold": 129.9,
    "ip1db_mv_ff_cold": 151.5,
    "offset_sigma_mv_ss_cold": 6.06,
    "offset_3sigma_mv_ss_cold": 19.1,
    "supply_ma_tt": 7.10,
    "cp_tt": 0.308,
    "ifp_tt": 0.871,
    "v_locm_tt": 0.796,
    "v_rfcm_tt": 0.672,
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


def feedthrough_offset(drop, sigma_voff, v_lo, share):
    """IF offset sigma from the two pairs' offset difference, V_LO per gate (2 V_LO across a pair)."""
    return share * drop * math.sqrt(2) * sigma_voff / (math.pi * v_lo)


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


def dbm(amplitude, resistance=100.0):
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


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


def corner_devices(vdd):
    nmos = []
    for l in QUAD_L:
        for w in QUAD_W:
            nmos.append(dict(name=quad_name(w, l), model="sg13_lv_nmos", w=w, l=l, ng=max(2, math.ceil(w / 10)),
                             source=LEVEL_CP, drain=LEVEL_CP + SWITCH_VDS, degeneration=None,
                             vars=("vth", "vdss", "cgg", "gmb", "css")))
        for step in (-ROLL_OFF_STEP, ROLL_OFF_STEP):
            nmos.append(dict(name=quad_name(ROLL_OFF_W, l + step), model="sg13_lv_nmos", w=ROLL_OFF_W, l=l + step,
                             ng=2, source=LEVEL_CP, drain=LEVEL_CP + SWITCH_VDS, degeneration=None, vars=("vth",)))
    nmos.append(dict(name="gm", model="sg13_lv_nmos", **GM_DEVICE, source=LEVEL_TAIL, drain=LEVEL_CP,
                     degeneration=DEGENERATION, vars=kit.NMOS_VARS))
    nmos.append(dict(name="tail", model="sg13_lv_nmos", **TAIL_DEVICE, source=0.0, drain=LEVEL_TAIL,
                     degeneration=None, vars=("vdss",)))
    nmos.append(dict(name="cml", model="sg13_lv_nmos", **CML_DEVICE, source=LEVEL_LS, drain=LEVEL_LO_OUT,
                     degeneration=None, vars=kit.NMOS_VARS))
    pmos = [dict(name="bleed", **BLEED_DEVICE, vsd=vdd - LEVEL_CP, vars=("vdss", "cdd", "gds"))]
    for index, (_, (w, l, ng), _) in enumerate(REPLICAS[:-1]):
        pmos.append(dict(name=f"feed{index}", w=w, l=l, ng=ng, vsd=0.25, vars=("vdss",)))
    resistors = [dict(name=resistor_name("rsil", *DEGENERATION[1:]), kind="rsil", w=DEGENERATION[1], l=DEGENERATION[2]),
                 dict(name=resistor_name("rppd", *BIAS_RESISTOR), kind="rppd", w=BIAS_RESISTOR[0], l=BIAS_RESISTOR[1])]
    lengths = {(1.0, l) for l in LO_LOAD_L}
    lengths |= {(w, l) for w in IF_LOAD_W for l in IF_LOAD_L[w]}
    resistors += [dict(name=resistor_name("rppd", w, l), kind="rppd", w=w, l=l) for w, l in sorted(lengths)]
    return nmos, pmos, resistors


class Corner(dict):
    """Simulated curves and resistances of one corner."""

    def curve(self, name):
        return self["curves"][name]

    def resistance(self, kind, w, l):
        return self["resistors"][resistor_name(kind, w, l)]


def simulate_corner(name, settings, models, densities):
    corner = Corner(settings, name=name)
    nmos, pmos, resistors = corner_devices(settings["vdd"])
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


# Budget of one design point

class Design:
    """Quantities of one choice of quad, LO load and IF load at one corner."""

    def __init__(self, corner, kitdata, quad_w, quad_l, lo_l, if_w, if_l):
        self.corner = corner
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
        self.r_lo = corner.resistance("rppd", 1.0, lo_l)
        self.r_if = corner.resistance("rppd", if_w, if_l)
        self.r_bias = corner.resistance("rppd", *BIAS_RESISTOR)
        self.drop = SWITCH * self.r_if
        self.share = if_share(self.r_if)
        self.r_eff = 1 / (1 / self.r_if + 2 / IF_ACROSS)

        # LO drive
        self.c_gate = 2 * self.cgg + WIRE_QUAD_GATE
        self.v_lo, self.cml_swing, self.lo_divider, self.cml_drive = lo_amplitude(
            corner, corner.curve("cml"), self.r_lo, self.c_gate, self.r_bias)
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
        self.gain = (2 / math.pi) * self.eta * self.divider * self.gm_eff * self.r_eff

        self.onset = 2 * SWITCH / self.gm_eff / self.d_cc

        # mismatch
        nmos = kitdata["nmos"]
        self.vt_area, self.vt_length = pair_vt_sigma(nmos["vt_v_um"], quad_w, quad_l,
                                                     self.roll_off, nmos["l_m"])
        self.beta_device = device_beta_sigma(nmos["beta_um"], quad_w, quad_l, nmos["w_m"], nmos["l_m"])
        self.sigma_voff, self.beta_term = switch_offset_sigma(self.vt_area, self.vt_length,
                                                              self.beta_device, self.drive)
        self.feedthrough = feedthrough_offset(self.drop, self.sigma_voff, self.v_lo, self.share)
        body, _ = (kit.resistor_sigma(kitdata["rppd_geometry"], kitdata["rppd_mismatch"], if_w, if_l)
                   if kitdata["rppd_mismatch"] else (0.0, 0.0))
        ends = kit.end_resistance(kitdata["rppd_geometry"], if_w)
        self.body_share = max(0.0, 1 - ends / self.r_if)
        self.sigma_load = body * self.body_share
        self.load_term = load_offset(self.drop, self.sigma_load, self.share)
        self.offset = root_sum(self.feedthrough, self.load_term)
        self.gain_loss = gain_loss_from_offset(self.sigma_voff, self.v_lo)

        # IIP2
        self.curvature = curvature(switch, SWITCH)
        self.dk = dk_percentile(self.drive, self.beta_device)
        amplitude = iip2_amplitude(self.eta, self.v_lo, SWITCH, self.gm_eff, self.d_cc, self.dk, self.curvature)
        self.iip2_dbm = dbm(amplitude)
        self.iip2_square_law_dbm = dbm(iip2_amplitude(self.eta, self.v_lo, SWITCH, self.gm_eff, self.d_cc, self.dk))

        # headroom
        tail = corner.curve("tail")
        peak = GM_SIDE + SWITCH
        self.tail_vds = tail.at("vdss", 2 * GM_SIDE)
        self.rsil_drop = peak * self.r_rsil
        self.gm_vdsat = gm.at("vdss", peak)
        self.cp_dip = switch.gate_at(SWITCH) - switch.gate_at(half)
        self.cp_low = self.tail_vds + self.rsil_drop + self.gm_vdsat + self.cp_dip + MARGIN
        self.quad_vds = switch.at("vdss", SWITCH)

        # replica feeds
        self.feeds = []
        nodes = {"v_locm": self.v_locm, "v_rfcm": self.v_rfcm,
                 "v_licm": corner.curve("cml").gate_at(LO_TAIL / 2), "cp (bleed)": LEVEL_CP}
        for index, (node, _, current) in enumerate(REPLICAS):
            feed = corner.curve("bleed" if node.startswith("cp") else f"feed{index}")
            room = corner["vdd"] - nodes[node]
            need = feed.at("vdss", current) + FEED_MARGIN
            self.feeds.append((node, nodes[node], room, need))

        self.supply = 2 * GM_SIDE + LO_TAIL + REFERENCE + sum(BIAS_BRANCHES)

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


# Choices

def quad_passes(designs):
    """The quad rule's three tests on the designs of one candidate at every corner."""
    slow = designs["ss_cold"]
    iip2 = worst({name: designs[name].iip2_dbm for name in SLOW})[1]
    return (iip2 >= IIP2_STRETCH_DBM + IIP2_OTHER_TERMS_DB
            and 3 * slow.feedthrough <= OFFSET_LIMIT / 2
            and math.sqrt(2) * slow.vov <= slow.v_lo)


def choose(corners, kitdata, start):
    quad_w, quad_l, lo_l, if_w, if_l = start
    for _ in range(5):
        before = (quad_w, quad_l, lo_l, if_w, if_l)

        # Quad: the least gate capacitance whose beta-term IIP2 at the 95th percentile reaches the
        # stretch row plus 6 dB for the other terms at both slow corners, whose 3 sigma share of
        # the IF offset is half the limit at most, and whose sqrt(2) Vov fits inside V_LO.
        passing = []
        for l in QUAD_L:
            for w in QUAD_W:
                designs = {name: Design(corners[name], kitdata, w, l, lo_l, if_w, if_l)
                           for name in ("ss_cold", "ss_hot")}
                if quad_passes(designs):
                    passing.append((Design(corners["tt"], kitdata, w, l, lo_l, if_w, if_l).cgg, l, w))
        if not passing:
            raise kit.KitError("no quad candidate meets the quad rule")
        _, quad_l, quad_w = min(passing)

        # LO load: the shortest w=1u rppd that gives 0.30 V per gate at res bcs, because a longer
        # one only lowers the CML output level and its pole.
        lo_l = next((l for l in LO_LOAD_L
                     if Design(corners["ff_cold"], kitdata, quad_w, quad_l, l, if_w, if_l).v_lo >= LO_SWING_MIN), None)
        if lo_l is None:
            raise kit.KitError("no LO load reaches the LO swing at res bcs")

        # IF load: at the narrowest width whose 3 sigma offset passes a 50-sample run at 95%, the
        # shortest rppd whose typical gain line reaches the gain row plus 1 dB. Every ohm past that
        # costs headroom and offset in proportion, and the window is printed as a check.
        chosen = None
        limit = offset_limit_for_samples(OFFSET_LIMIT, OFFSET_SAMPLES)
        for width in IF_LOAD_W:
            length = next((l for l in IF_LOAD_L[width]
                           if Design(corners["tt"], kitdata, quad_w, quad_l, lo_l, width, l).gain >= GAIN_AIM), None)
            if length is None:
                continue
            if 3 * Design(corners["ss_cold"], kitdata, quad_w, quad_l, lo_l, width, length).offset <= limit:
                chosen = (width, length)
                break
        if chosen is None:
            raise kit.KitError("no IF load meets the gain and the offset")
        if_w, if_l = chosen
        if (quad_w, quad_l, lo_l, if_w, if_l) == before:
            return before
    raise kit.KitError("choices do not settle")


# Report

def line(label, value, unit, corner="", measured=None, note=""):
    text = f"{label:<44} {value:>9.4g} {unit:<4} {corner:<8}"
    if measured is not None:
        text += f" measured {measured}"
    if note:
        text += f"  ({note})"
    print(text.rstrip())


def report(kitdata, corners, design_point):
    at = {name: Design(corners[name], kitdata, *design_point) for name in CORNERS}
    tt, slow, fast = at["tt"], at["ss_cold"], at["ff_cold"]
    nmos, pmos = kitdata["nmos"], kitdata["pmos"]
    quad_w, quad_l, lo_l, if_w, if_l = design_point

    print(f"budget of quad {quad_w:g}/{quad_l:g} um, LO load rppd 1/{lo_l:g} um, IF load rppd {if_w:g}/{if_l:g} um")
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
    line("IF load", slow.r_if, "ohm", "ss_cold")
    line("v_locm", tt.v_locm, "V", "tt", MEASURED["v_locm_tt"], "cp at 0.31 V")
    line("v_rfcm", tt.v_rfcm, "V", "tt", MEASURED["v_rfcm_tt"], "tail at 0.11 V")
    line("ifp, vdd less the drop", tt.corner["vdd"] - tt.drop, "V", "tt", MEASURED["ifp_tt"])
    print()

    print("error budget")
    line("sigma(Voff) switch pair", slow.sigma_voff * 1e3, "mV", "ss_cold")
    line("  VT area term", slow.vt_area * 1e3, "mV", "ss_cold")
    line("  VT from sigma L through roll-off", slow.vt_length * 1e3, "mV", "ss_cold")
    line("  beta term, Id/gm x sigma(dbeta/beta)", slow.beta_term * 1e3, "mV", "ss_cold",
         note=f"sigma(dbeta/beta) per device {slow.beta_device * 100:.3f} %")
    line("V_LO per gate", slow.v_lo, "V", "ss_cold")
    line("load drop", slow.drop, "V", "ss_cold")
    line("IF share with 10 k across", slow.share, "", "ss_cold")
    line("DC feedthrough at the IF, 1 sigma", slow.feedthrough * 1e3, "mV", "ss_cold")
    line("IF load sigma(R)/R, one resistor", slow.sigma_load * 100, "%", "ss_cold",
         note=f"body {slow.body_share * 100:.0f} % of R, ends carry no mismatch")
    line("load mismatch at the IF, 1 sigma", slow.load_term * 1e3, "mV", "ss_cold")
    line("IF offset, 1 sigma, root sum", slow.offset * 1e3, "mV", "ss_cold", MEASURED["offset_sigma_mv_ss_cold"])
    line("IF offset, 3 sigma", 3 * slow.offset * 1e3, "mV", "ss_cold", MEASURED["offset_3sigma_mv_ss_cold"],
         f"limit 25, {offset_limit_for_samples(OFFSET_LIMIT, OFFSET_SAMPLES) * 1e3:.1f} for a 50-sample run")
    line("gain loss from offset", slow.gain_loss * 100, "%", "ss_cold")
    print()

    print("IIP2, switch beta mismatch, 95th percentile")
    for name in SLOW:
        d = at[name]
        line("dk = Id/gm x d(dbeta/beta)", d.dk * 1e3, "mV", name)
        line("eta", d.eta, "", name)
        line("curvature of I h(I) against square law", d.curvature, "", name)
        line("A_IIP2 beta term", d.iip2_dbm, "dBm", name, note=f"square law {d.iip2_square_law_dbm:.1f} dBm")
    print()

    print("compression")
    for name, measured in (("tt", MEASURED["ip1db_mv_tt"]), ("ss_cold", MEASURED["ip1db_mv_ss_cold"]),
                           ("ff_cold", MEASURED["ip1db_mv_ff_cold"])):
        d = at[name]
        line("onset 2 I_sw / gm_eff at the pins", d.onset * 1e3, "mV", name)
        line("1 dB point, clip and pair", d.ip1db * 1e3, "mV", name, measured,
             "row 125 at ff_cold" if name == "ff_cold" else "")
    print()

    print("gain")
    for name in ("tt", "ss_cold", "ff_cold"):
        d = at[name]
        line("gain (2/pi) eta d gm_eff R_eff", 20 * math.log10(d.gain), "dB", name,
             MEASURED["gain_db_tt"] if name == "tt" else None,
             f"eta {d.eta:.3f}, Cc divider {d.d_cc:.3f}, cp split {d.d_pole:.3f} with {d.g_lost * 1e3:.2f} mS lost "
             f"against {d.g_cp * 1e3:.2f} mS, R_eff {d.r_eff:.0f} ohm, "
             f"Gm input {d.c_in * 1e15:.0f} fF")
    print()

    print("LO drive")
    for name in ("ff_cold", "tt", "ss_cold"):
        d = at[name]
        line("V_LO per quad gate", d.v_lo, "V", name,
             note=f"CML input {d.cml_drive * 1e3:.0f} mV, output {d.cml_swing * 1e3:.0f} mV, "
                  f"coupling divider {d.lo_divider:.3f}, gate load {d.c_gate * 1e15:.0f} fF, LO load {d.r_lo:.0f} ohm")
    line("sqrt(2) Vov against V_LO", math.sqrt(2) * slow.vov, "V", "ss_cold")
    print()

    print("headroom at ss_cold")
    line("tail Vdsat", slow.tail_vds, "V", "ss_cold")
    line("rsil drop at the RF peak", slow.rsil_drop, "V", "ss_cold")
    line("Gm Vdsat at the RF peak", slow.gm_vdsat, "V", "ss_cold")
    line("cp dip at the RF peak", slow.cp_dip, "V", "ss_cold")
    line("margin", MARGIN, "V", "ss_cold")
    line("cp lowest", slow.cp_low, "V", "ss_cold")
    line("vdd less the drop", slow.corner["vdd"] - slow.drop, "V", "ss_cold")
    line("IF swing at compression, a side", slow.if_swing, "V", "ss_cold")
    line("quad Vds, switch Vdsat at I_sw", slow.quad_vds, "V", "ss_cold")
    line("cp highest", slow.cp_high, "V", "ss_cold")
    line("window", slow.window * 1e3, "mV", "ss_cold",
         note=f"{'holds' if slow.window >= WINDOW_MIN else 'SHORT'} against 20 mV, cp {MEASURED['cp_tt']} V at tt")
    for node, level, room, need in slow.feeds:
        line(f"feed of {node}: vdd less node, Vdsat + 50 mV", room, "V", "ss_cold",
             note=f"needs {need:.3f} V, node {level:.3f} V, {'holds' if room >= need else 'SHORT'}")
    print()
    line("supply current", tt.supply * 1e3, "mA", "tt", MEASURED["supply_ma_tt"], "nominal branch currents")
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


def main():
    models, kitdata = read_kit()
    densities = kit.cmim_density(models)
    corners = {name: simulate_corner(name, settings, models, densities) for name, settings in CORNERS.items()}
    choices = choose(corners, kitdata, FIRST_CUT)
    report(kitdata, corners, choices)
    for name, value in zip(("quad_w_um", "quad_l_um", "lo_load_l_um", "if_load_w_um", "if_load_l_um"), choices):
        print(f"choice {name} {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
