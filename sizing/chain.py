import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.gmid import table  # noqa: E402

# TYPICAL NMOS POINTS
# From .op sweeps of sg13_lv_nmos at tt, 25 C, V_DS = 0.4 V. Pairs were swept at
# V_SB = 0.25 V, tails at V_SB = 0. Columns are I_D/W (A/m), gm/ID (1/V), gm/gds, V_GS, V_DS,sat.
TABLES = {
    ("pair", 0.13): [(2.0, 20.45, 12.8, 0.441, 0.131), (5.0, 16.08, 12.8, 0.491, 0.142),
                     (8.0, 14.10, 13.3, 0.522, 0.153), (10.0, 13.22, 13.6, 0.539, 0.159),
                     (12.0, 12.52, 13.9, 0.553, 0.165), (15.0, 11.69, 14.2, 0.571, 0.174),
                     (20.0, 10.65, 14.4, 0.597, 0.186), (25.0, 9.86, 14.5, 0.619, 0.198),
                     (30.0, 9.23, 14.4, 0.638, 0.208)],
    ("pair", 0.15): [(2.0, 20.59, 13.3, 0.419, 0.128), (5.0, 16.06, 13.4, 0.469, 0.140),
                     (8.0, 14.01, 13.9, 0.501, 0.151), (10.0, 13.09, 14.2, 0.517, 0.157),
                     (12.0, 12.37, 14.4, 0.531, 0.163), (15.0, 11.51, 14.7, 0.550, 0.172),
                     (20.0, 10.43, 14.8, 0.576, 0.185), (25.0, 9.63, 14.8, 0.599, 0.197),
                     (30.0, 8.98, 14.7, 0.618, 0.208)],
    ("pair", 0.3): [(2.0, 19.59, 17.3, 0.349, 0.125), (5.0, 14.87, 17.5, 0.402, 0.143),
                    (8.0, 12.69, 17.8, 0.436, 0.158), (10.0, 11.72, 17.8, 0.455, 0.167),
                    (12.0, 10.96, 17.8, 0.471, 0.175), (15.0, 10.06, 17.7, 0.492, 0.187),
                    (20.0, 8.96, 17.3, 0.522, 0.204), (25.0, 8.15, 16.7, 0.548, 0.219)],
}
TAIL_L_UM = 2.0

# Gate overlap of sg13_lv_nmos, each side (C_gsol, C_gdol from the .op listing)
C_OVERLAP = 0.45e-15 / 1e-6
C_JUNCTION = 0.17e-15 / 1e-6

# rppd at tt, 25 C: about 260 Ohm a square plus 67 Ohm um of contact head
R_SHEET = 260.0
R_HEAD = 67e-6
I_BIAS = 40e-6

# Tails and their diodes are 2 um long. At 1 um the mirror ratio moved 8 % with the tail's
# V_DS over the corners, which alone spread the chain gain by 2.5 dB.

# Gain targets sit 0.05 to 0.35 dB under the plan's because the tables miss the tail
# mirror's excess current at typ and part of the load's spread. chain_dev measures the result.
BLOCKS = [
    # name, gain, tail (A), pair L, finger W, fingers, rppd W, tail unit W, load beyond the next pair
    ("offset_stage", 10 ** (2.0 / 20), 2e-3, 0.3, 10.0, 11, 4.0, 48.0, 0.0),
    ("la1", 10 ** (5.7 / 20), 2e-3, 0.13, 10.0, 7, 2.0, 32.0, 0.0),
    ("la_stage", 10 ** (5.75 / 20), 1e-3, 0.13, 10.0, 3, 2.0, 32.0, 0.0),
    ("buffer", 10 ** (0.15 / 20), 2e-3, 0.15, 11.0, 4, 4.0, 48.0, 110e-15),
]


def point(kind, length, current_density):
    rows = np.array(TABLES[(kind, length)])
    x = np.log(rows[:, 0])
    return [float(np.interp(np.log(current_density), x, rows[:, k])) for k in range(1, 5)]


def tail_point(current_density):
    data = table("nmos", "slow_hot")
    pick = np.isclose(data["l_um"], TAIL_L_UM)
    order = np.argsort(data["id_per_w"][pick])
    density = data["id_per_w"][pick][order]
    return tuple(float(np.interp(current_density, density, data[k][pick][order])) for k in ("gm_id", "vdsat"))


def size(block):
    name, gain, tail, length, finger, fingers, rppd_width, unit_width, extra_load = block
    width = finger * fingers
    gm_id, gm_gds, vgs, _ = point("pair", length, tail / 2 / (width * 1e-6))
    gm = gm_id * tail / 2

    # load for the gain target, with the pair's own r_ds in parallel
    load = gain / (gm * (1 - gain / gm_gds))
    rppd_length = (load * rppd_width * 1e-6 - R_HEAD) / R_SHEET * 1e6

    # tail mirror from the 40 uA diode
    ratio = round(tail / I_BIAS)
    tail_gm_id, tail_vdsat = tail_point(I_BIAS / (unit_width * 1e-6))
    return dict(name=name, width=width, length=length, fingers=fingers, gm_id=gm_id,
                area=width * length, vgs=vgs, load=load, rppd_width=rppd_width,
                rppd_length=rppd_length, drop=tail * load / 2, ratio=ratio,
                unit_width=unit_width, tail_width=unit_width * ratio, tail_gm_id=tail_gm_id,
                tail_vdsat=tail_vdsat, gain=gain, extra_load=extra_load)


def input_capacitance(s):
    width = s["width"] * 1e-6
    intrinsic = {0.13: 0.35e-9, 0.15: 0.45e-9, 0.3: 1.5e-9}[s["length"]]
    return width * (intrinsic + C_OVERLAP * (2 + s["gain"]))


def output_capacitance(s):
    return s["width"] * 1e-6 * (C_JUNCTION + C_OVERLAP * (1 + 1 / s["gain"]))


# CHAIN
stages = [size(b) for b in BLOCKS]
chain = [stages[0], stages[1], stages[2], stages[2], stages[3]]
print(f"{'block':13s} {'W/L (um)':>12s} {'ng':>3s} {'WL um2':>7s} {'gm/ID':>6s} {'VGS':>6s} "
      f"{'R_L':>6s} {'rppd w/l':>12s} {'IR/2':>6s} {'tail W/L':>10s} {'tail gm/ID':>10s} {'pole GHz':>9s}")
for k, s in enumerate(chain[:4] + [chain[4]]):
    load = chain[k + 1] if k + 1 < len(chain) else None
    c = output_capacitance(s) + (input_capacitance(load) if load else s["extra_load"])
    pole = 1 / (2 * np.pi * s["load"] * c) / 1e9
    print(f"{s['name']:13s} {s['width']:6.0f}/{s['length']:<5.2f} {s['fingers']:3d} {s['area']:7.1f} "
          f"{s['gm_id']:6.1f} {s['vgs']:6.3f} {s['load']:6.0f} {s['rppd_width']:5.1f}/{s['rppd_length']:<6.3f} "
          f"{s['drop']:6.3f} {s['tail_width']:6.0f}/{TAIL_L_UM:g} {s['tail_gm_id']:10.1f} {pole:9.1f}")
print()
for s in stages:
    print(f"{s['name']}: diode w={s['unit_width']:g}u l={TAIL_L_UM:g}u ng=4, tail w={s['tail_width']:g}u ng={4 * s['ratio']} "
          f"(x{s['ratio']}), pair w={s['width']:g}u l={s['length']:g}u ng={s['fingers']}, "
          f"rppd w={s['rppd_width']:g}u l={s['rppd_length']:.2f}u")
gain_db = sum(20 * np.log10(s["gain"]) for s in chain)
print(f"\nchain gain from the tables {gain_db:.1f} dB")
