# ------------------------------------------------------------------------------
# core.py   Buffer, tail and bias sizes from gm/ID tables
# ------------------------------------------------------------------------------
import argparse
import math

import numpy as np

from crosh import kit
from crosh.sizing import gmid

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

I_TAIL          = 14e-6     # A per side
UNITS_PER_TAIL  = 14
I_UNIT          = I_TAIL / UNITS_PER_TAIL

# Current, resistors and C_BW are scaled together from a 10 uA design. gm*R,
# gain, headroom and tau stay put while the integrated noise falls as 1/C_out.
PAIR_GM_ID      = 20.0
PAIR_AREA       = 28.0      # um2, least W*L of M1 and M2
PAIR_HALVES     = 2         # each of M1 and M2 is two instances, for the common centroid
UNIT_LENGTHS    = (4.0, 2.0) # um, longest first
UNIT_AREA       = 7.5       # um2, least W*L of one tail unit

R_S_TARGET      = 50e3
R_L_TARGET      = 28.57e3
C_H_TARGET      = 2.0e-12
C_BW_TARGET     = 1.54e-12

# Kit widths of res_high_po only, the widths that its layout generator draws
R_S_WIDTH       = 1.41      # um
R_L_WIDTH       = 2.85
R_T_WIDTH       = 2.85
R_S_SEGMENTS    = 8         # in series, each one straight strip
R_L_SEGMENTS    = 10
C_H_UNITS       = 4         # MIM units per side, within the kit's 30 um generator

# Largest tail drop first, because it degenerates the tails most
TAIL_DROPS      = (0.070, 0.065, 0.060, 0.055, 0.050)
HEADROOM_MARGIN = 0.050
LOW_GATE        = 0.8       # V, the lower hold node at full scale
FULL_SCALE      = 0.4       # V peak-to-peak differential

GM_R_MIN        = 4.5
BIAS_RATIO      = UNITS_PER_TAIL   # R_D / R_T

# Kit per-device VT mismatch (mV um), times sqrt(2) for a pair of devices
AVT_LVT_DEVICE  = 5.456
AVT_NFET_DEVICE = 3.356
A_RES_PCT_UM    = 2.06      # res_high_po mismatch, % um
FLICKER_EF      = 0.84      # kit nfet_01v8 flicker exponent, tails dominate

# ------------------------------------------------------------------------------
# Kit passives
# ------------------------------------------------------------------------------

SHEET_OHM  = {"nom": 325.0, "high": 370.0, "low": 277.0}
HEAD_SCALE = {"nom": 1.0, "high": 1.125, "low": 0.875}
HEAD_OHM   = 345.8312
RES_TC1    = 0.514e-3
RES_TC2    = 0.122e-5
RES_TNOM   = 30.0
MIM_AREA_F = {"nom": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_GROW   = 0.15           # um added to each side


def res_high_po(width, length, corner):
    """res_high_po value as the combined model computes it (w >= 0.69 um)."""
    weff = width - 0.001
    head = HEAD_OHM * HEAD_SCALE[corner["res"]] / (weff + 0.1558)
    delta = corner["temp"] - RES_TNOM
    body = SHEET_OHM[corner["res"]] * (length + 0.247) / weff
    return head + body * (1 + RES_TC1 * delta + RES_TC2 * delta**2)


def chain(width, length, segments, corner):
    """Equal res_high_po strips in series, each with its own head."""
    return segments * res_high_po(width, length, corner)


def res_length(target, width, corner, segments=1):
    """Strip length of a chain of equal segments that reaches the target."""
    low, high = 0.5, 5000.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if chain(width, middle, segments, corner) < target:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high), 2)


def cap_mim(width, length, corner):
    return MIM_AREA_F[corner["cap"]] * (width + MIM_GROW) * (length + MIM_GROW)


def cap_side(target, corner):
    return round(math.sqrt(target / MIM_AREA_F[corner["cap"]]) - MIM_GROW, 2)


# ------------------------------------------------------------------------------
# Table look-ups
# ------------------------------------------------------------------------------

def at_length(table, length):
    rows = np.isclose(table["l_um"], length)
    if not np.any(rows):
        raise ValueError(f"no table rows at L = {length} um")
    return {key: values[rows] for key, values in table.items()}


def operating_point(table, width, length, current):
    """Device quantities at a drain current, interpolated along gm/ID."""
    rows = at_length(table, length)
    density = current / width
    order = np.argsort(rows["id_w"])
    if not rows["id_w"][order[0]] <= density <= rows["id_w"][order[-1]]:
        raise ValueError(f"{current:.3g} A in W={width} L={length} is off the table")
    gm_id = float(np.interp(density, rows["id_w"][order], rows["gm_id"][order]))
    point = {"gm_id": gm_id, "gm": gm_id * current}
    for key in ("vgs", "vds_sat", "gds_id", "gmb_gm", "gamma", "flicker_1k_w"):
        point[key] = float(np.interp(gm_id, rows["gm_id"], rows[key]))
    point["flicker_1k"] = point["flicker_1k_w"] * width
    return point


def at_gm_id(table, length, gm_id, key):
    rows = at_length(table, length)
    return float(np.interp(gm_id, rows["gm_id"], rows[key]))


def ceil_to(value, step):
    return math.ceil(value / step - 1e-9) * step


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def pair_size(table):
    """Shortest listed L whose gm/ID-20 width reaches the area, W on a 0.5 um grid."""
    for length in sorted(set(table["l_um"])):
        width = I_TAIL / at_gm_id(table, length, PAIR_GM_ID, "id_w")
        if width * length >= 0.9 * PAIR_AREA:
            return ceil_to(max(width, PAIR_AREA / length), 0.5), float(length)
    raise ValueError("no pair length reaches the area")


def unit_size(length):
    return ceil_to(UNIT_AREA / length, 0.5), length


def headroom(corner_name, pair, unit, r_t_length, r_s_length):
    """Margin above 50 mV at the pair's source with the low gate at 0.8 V."""
    corner = kit.corners()[corner_name]
    lvt = gmid.load("nfet_01v8_lvt", corner_name)
    nfet = gmid.load("nfet_01v8", corner_name)
    r_s = chain(R_S_WIDTH, r_s_length, R_S_SEGMENTS, corner)
    balanced = operating_point(lvt, *pair, I_TAIL)
    low_current = I_TAIL - FULL_SCALE / 2 / (r_s + 2 / balanced["gm"])
    low = operating_point(lvt, *pair, low_current)
    tail = operating_point(nfet, *unit, I_UNIT)

    # The table holds V_SB at 0.3 V, so V_T is moved along gmb/gm to the real source
    eta = low["gmb_gm"]
    table_vsb = gmid.DEVICES["nfet_01v8_lvt"]["vsb"]
    source = (LOW_GATE - low["vgs"] + eta * table_vsb) / (1 + eta)
    drop = I_TAIL * res_high_po(R_T_WIDTH, r_t_length, corner)
    need = tail["vds_sat"] + drop + HEADROOM_MARGIN
    return {"source": source, "vds_sat": tail["vds_sat"], "drop": drop,
            "low_current": low_current, "margin": source - need}


def sizes():
    """Geometry, fixed at tt, with the tail drop set by ss_cold."""
    tt = kit.corners()["tt"]
    pair = pair_size(gmid.load("nfet_01v8_lvt", "tt"))
    r_s_length = res_length(R_S_TARGET, R_S_WIDTH, tt, R_S_SEGMENTS)
    r_l_length = res_length(R_L_TARGET, R_L_WIDTH, tt, R_L_SEGMENTS)
    choices = [(drop, unit_size(length)) for drop in TAIL_DROPS for length in UNIT_LENGTHS]
    for drop, unit in choices:
        r_t_length = res_length(drop / I_TAIL, R_T_WIDTH, tt)
        room = headroom("ss_cold", pair, unit, r_t_length, r_s_length)
        if room["margin"] >= 0:
            break
    else:
        raise ValueError("no tail size leaves 50 mV at ss_cold; the pair needs an isolated p-well")
    return {
        "pair": pair,
        "unit": unit,
        "r_s_length": r_s_length,
        "r_l_length": r_l_length,
        "r_t_length": r_t_length,
        "c_h_side": cap_side(C_H_TARGET / C_H_UNITS, tt),
        "c_bw_side": cap_side(C_BW_TARGET / 2, tt),
        "ss_cold": room,
    }


# ------------------------------------------------------------------------------
# Design point of one corner
# ------------------------------------------------------------------------------

def design(corner="tt"):
    """The core's sizes and small-signal figures at one corner, in SI units."""
    settings = kit.corners()[corner]
    geometry = sizes()
    pair_w, pair_l = geometry["pair"]
    unit_w, unit_l = geometry["unit"]
    pair = operating_point(gmid.load("nfet_01v8_lvt", corner), pair_w, pair_l, I_TAIL)
    unit = operating_point(gmid.load("nfet_01v8", corner), unit_w, unit_l, I_UNIT)
    r_t = res_high_po(R_T_WIDTH, geometry["r_t_length"], settings)
    load_area = R_L_WIDTH * geometry["r_l_length"] * R_L_SEGMENTS
    return {
        "i_tail": I_TAIL,
        "r_s": chain(R_S_WIDTH, geometry["r_s_length"], R_S_SEGMENTS, settings),
        "r_l": chain(R_L_WIDTH, geometry["r_l_length"], R_L_SEGMENTS, settings),
        "r_t": r_t,
        "r_d": BIAS_RATIO * r_t,
        "c_h": C_H_UNITS * cap_mim(geometry["c_h_side"], geometry["c_h_side"], settings),
        "c_bw": 2 * cap_mim(geometry["c_bw_side"], geometry["c_bw_side"], settings),
        "pair_w": pair_w * 1e-6,
        "pair_l": pair_l * 1e-6,
        "unit_w": unit_w * 1e-6,
        "unit_l": unit_l * 1e-6,
        "units_per_tail": UNITS_PER_TAIL,
        "gm_pair": pair["gm"],
        "gm_tail": UNITS_PER_TAIL * unit["gm"],
        "gamma_pair": pair["gamma"],
        "gamma_tail": unit["gamma"],
        "flicker_pair_1k": pair["flicker_1k"],
        "flicker_tail_1k": UNITS_PER_TAIL * unit["flicker_1k"],
        "avt_pair_mv_um": AVT_LVT_DEVICE * math.sqrt(2),
        "avt_unit_mv_um": AVT_NFET_DEVICE * math.sqrt(2),
        "r_l_sigma_pct": A_RES_PCT_UM * math.sqrt(2) / math.sqrt(load_area),
        "r_t_sigma_pct": A_RES_PCT_UM * math.sqrt(2) / math.sqrt(R_T_WIDTH * geometry["r_t_length"]),
        "slope_n": 1 + pair["gmb_gm"],
        "flicker_exponent": FLICKER_EF,
    }


def figures(corner, resistors=None):
    """Operating point of one corner, optionally with another resistor spread."""
    settings = dict(kit.corners()[corner])
    if resistors:
        settings["res"] = resistors
    geometry = sizes()
    point = operating_point(gmid.load("nfet_01v8_lvt", corner), *geometry["pair"], I_TAIL)
    r_s = chain(R_S_WIDTH, geometry["r_s_length"], R_S_SEGMENTS, settings)
    r_l = chain(R_L_WIDTH, geometry["r_l_length"], R_L_SEGMENTS, settings)
    half = r_s / 2
    gm = point["gm"]
    gmb = point["gmb_gm"] * gm
    vdd = settings["vdd"]
    return {
        "gm_pair_us": gm * 1e6,
        "gm_id": point["gm_id"],
        "gm_r": gm * half,
        "gain": gm * r_l / (1 + (gm + gmb) * half),
        "out_cm": vdd - r_l * I_TAIL,
        "out_low": vdd - r_l * (2 * I_TAIL - geometry["ss_cold"]["low_current"]),
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Print the core's sizes and operating point")
    parser.parse_args()

    geometry = sizes()
    tt = kit.corners()["tt"]
    r_t = res_high_po(R_T_WIDTH, geometry["r_t_length"], tt)
    print("sizes (tt)")
    print(f"  M1, M2      nfet_01v8_lvt  W = {geometry['pair'][0]:6.2f} um  L = {geometry['pair'][1]:5.2f} um")
    print(f"  tail unit   nfet_01v8      W = {geometry['unit'][0]:6.2f} um  L = {geometry['unit'][1]:5.2f} um  x {UNITS_PER_TAIL}")
    print(f"  R_S         w = {R_S_WIDTH:4.2f} um  l = {geometry['r_s_length']:7.2f} um  x {R_S_SEGMENTS}  "
          f"{chain(R_S_WIDTH, geometry['r_s_length'], R_S_SEGMENTS, tt) / 1e3:6.2f} kohm")
    print(f"  R_L         w = {R_L_WIDTH:4.2f} um  l = {geometry['r_l_length']:7.2f} um  x {R_L_SEGMENTS}  "
          f"{chain(R_L_WIDTH, geometry['r_l_length'], R_L_SEGMENTS, tt) / 1e3:6.2f} kohm")
    print(f"  R_T         w = {R_T_WIDTH:4.2f} um  l = {geometry['r_t_length']:7.2f} um  "
          f"{r_t / 1e3:6.2f} kohm  I_T R_T = {I_TAIL * r_t * 1e3:5.1f} mV")
    print(f"  R_D         {BIAS_RATIO} R_T units in series  {BIAS_RATIO * r_t / 1e3:6.2f} kohm")
    print(f"  C_H         w = l = {geometry['c_h_side']:6.2f} um  x {C_H_UNITS}  "
          f"{C_H_UNITS * cap_mim(geometry['c_h_side'], geometry['c_h_side'], tt) * 1e12:5.3f} pF")
    print(f"  C_BW        w = l = {geometry['c_bw_side']:6.2f} um  "
          f"{2 * cap_mim(geometry['c_bw_side'], geometry['c_bw_side'], tt) * 1e12:5.3f} pF in two crossed halves")

    print("\noperating point")
    print(f"  {'corner':16s} {'gm uS':>7s} {'gm/ID':>6s} {'gm*R':>6s} {'gain':>6s} {'out cm':>7s} {'out low':>7s}")
    cases = [(name, None) for name in kit.corners()] + [("ss_hot", "low")]
    for name, resistors in cases:
        label = name + (f" res {resistors}" if resistors else "")
        values = figures(name, resistors)
        print(f"  {label:16s} {values['gm_pair_us']:7.1f} {values['gm_id']:6.2f} {values['gm_r']:6.2f} "
              f"{values['gain']:6.3f} {values['out_cm']:7.3f} {values['out_low']:7.3f}")

    worst = min(figures("ss_hot")["gm_r"], figures("ss_hot", "low")["gm_r"])
    print(f"\n  gm*R at ss_hot, worst resistor spread: {worst:.2f} (least {GM_R_MIN})")

    room = geometry["ss_cold"]
    print("\nss_cold headroom, low gate at 0.8 V")
    print(f"  pair source          {room['source'] * 1e3:6.1f} mV  (M1 at {room['low_current'] * 1e6:.2f} uA)")
    print(f"  tail V_DS,sat        {room['vds_sat'] * 1e3:6.1f} mV")
    print(f"  I_T R_T              {room['drop'] * 1e3:6.1f} mV")
    print(f"  margin above 50 mV   {room['margin'] * 1e3:6.1f} mV")

    print("\ndesign('tt')")
    for key, value in design("tt").items():
        print(f"  {key:16s} {value:.4g}")


if __name__ == "__main__":
    main()
