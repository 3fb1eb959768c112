import re
from pathlib import Path

import numpy as np

from sizing.gmid import CORNERS as CORNER_SETTINGS, table

CORNERS = list(CORNER_SETTINGS)
CELLS = Path(__file__).resolve().parent.parent / "cells"

I_CORE = 38e-6  # typ, from the receiver's operating point
K = 8
L_UM = 1.0
CORE_NMOS_W_UM = 40.0
CORE_PMOS_W_UM = 40.0
RPPD_OHM_PER_SQ = 260.0
RPPD_HEAD_OHM_UM = 67.0

# Every PMOS cascode runs at this density, so the mains under them share one V_SD
CASCODE_UA_PER_UM = 1.0
CASCODE_L_UM = 0.5

I_FOLLOW = 5e-6
I_FLAT = 7.2e-6
I_DAC = 3.1e-6
NETLIST_PIN_W_UM = (9.27, 37.08)
NETLIST_RS_L_UM = 15.0
NETLIST_DQ_W_UM = 2.55
NETLIST_DP_W_UM = 0.6


def at_density(device, corner, id_per_w, l_um=L_UM):
    data = table(device, corner)
    pick = np.isclose(data["l_um"], l_um)
    column = {name: values[pick] for name, values in data.items()}
    order = np.argsort(column["id_per_w"])
    return {name: float(np.interp(id_per_w, column["id_per_w"][order], values[order]))
            for name, values in column.items()}


def rppd_length_um(ohms, width_um):
    return (ohms * width_um - RPPD_HEAD_OHM_UM) / RPPD_OHM_PER_SQ


# CORE

def core():
    density = I_CORE / (CORE_NMOS_W_UM * 1e-6)
    print(f"M1 w={CORE_NMOS_W_UM:g}u l={L_UM:g}u, M2 w={K * CORE_NMOS_W_UM:g}u (K = {K})")
    for corner in CORNERS:
        m1 = at_density("nmos", corner, density)
        m2 = at_density("nmos", corner, density / K)
        delta = m1["vgs"] - m2["vgs"]
        print(f"  {corner:9s} M1 gm/ID {m1['gm_id']:4.1f} VGS {m1['vgs']:.3f} V  "
              f"M2 gm/ID {m2['gm_id']:4.1f}  dVGS {delta * 1e3:5.1f} mV  R_S {delta / I_CORE:6.0f} Ohm")

    # The tables have no body effect and no source drop, which lower dVGS by about 10 %
    m1 = at_density("nmos", "typ", density)
    m2 = at_density("nmos", "typ", density / K)
    r_s = (m1["vgs"] - m2["vgs"]) / I_CORE * 0.9
    print(f"R_S {r_s:.0f} Ohm: rppd w=2u l={rppd_length_um(r_s, 2.0):.1f}u "
          f"(netlist l={NETLIST_RS_L_UM:g}u, which holds the core at 24 uA at slow_cold)")


# CASCODES

def cascodes():
    # ROOF sits one NMOS V_GS below MIRROR, so every main keeps V_SG,main + V_GS,follower - V_SG,cascode
    # across it at any core current; the headroom bench lists the margins that result
    print(f"PMOS mains w={CORE_PMOS_W_UM:g}u l={L_UM:g}u, cascodes at "
          f"{CASCODE_UA_PER_UM:g} uA/um, l={CASCODE_L_UM:g}u, ROOF follower w=10u l=0.5u at 5 uA")
    for corner in CORNERS:
        main = at_density("pmos", corner, I_CORE / (CORE_PMOS_W_UM * 1e-6))
        cascode = at_density("pmos", corner, CASCODE_UA_PER_UM, CASCODE_L_UM)
        print(f"  {corner:9s} main VSG {main['vgs']:.3f} V (VSD,sat {main['vdsat']:.3f} V), "
              f"cascode VSG {cascode['vgs']:.3f} V (VSD,sat {cascode['vdsat']:.3f} V)")


# V_GS OVER R AND DAC REFERENCE

def flat_branch():
    follow = at_density("nmos", "typ", I_FOLLOW / 5e-6)
    r2 = follow["vgs"] / I_FLAT
    print(f"V_GS/R: XMA w=5u at {I_FOLLOW * 1e6:.0f} uA, VGS {follow['vgs']:.3f} V, "
          f"R2 {r2 / 1e3:.1f} kOhm: rppd w=0.5u l={rppd_length_um(r2, 0.5):.0f}u "
          f"(netlist l=76u, where the follower's source drop adds to VGS)")

    # 20 % PTAT/R cancels the falling V_GS/R over -40 to 105 C (see the laws below)
    share = 0.2
    flat_w = (1 - share) * I_DAC / I_FLAT * 8.0
    ptat_w = share * I_DAC / I_CORE * CORE_PMOS_W_UM
    print(f"IREF_DAC {I_DAC * 1e6:.1f} uA, {share * 100:.0f} % PTAT/R: XMDQ w={flat_w:.2f}u on FLAT, "
          f"XMDP w={ptat_w:.2f}u on MIRROR")
    print(f"The netlist takes XMDQ w={NETLIST_DQ_W_UM}u and XMDP w={NETLIST_DP_W_UM}u, since devices "
          f"under 3 um carry about 8 % more current a um than the 10 um fingers of the references")


# TIA OUTPUTS
# The TIA takes 20 % V_GS/R. On the PTAT core alone its current at slow_hot was 12 % above the old
# bias, whose core was low there because it followed the supply, and its load margin fell to 39 mV.
I_TIA = 40e-6
I_SINK_REFERENCE = 10e-6
TIA_FLAT_SHARE = 0.2


def tia_outputs():
    for name, current in (("IBN_TIA", I_TIA), ("IBP_TIA reference", I_SINK_REFERENCE)):
        ptat_w = (1 - TIA_FLAT_SHARE) * current / I_CORE * CORE_PMOS_W_UM
        flat_w = TIA_FLAT_SHARE * current / I_FLAT * 8.0
        print(f"{name}: {current * 1e6:.0f} uA typ, w={ptat_w:.1f}u on MIRROR and w={flat_w:.1f}u on FLAT")
    print("IBP_TIA sink 4:1 on the reference, its tail held at the reference's V_DS by a 2 uA amplifier")


# CHAIN PINS
# Pin current that holds the chain at 81.75 dBOhm, from chain_ac with the pin devices scaled, and
# the laws of the PTAT core and of the V_GS/R branch, each the geometric mean of 1.08 and 1.32 V,
# relative to typ at 25 C. Points: typ at -40, 25 and 105 C, then slow and fast at -40 and 105 C.
# The stage loops return their replica through a 4 um sink against a 1 um diode, which makes the
# pin need flatter in temperature and steeper in process than the tail need.
POINTS = ["typ -40", "typ 25", "typ 105", "slow -40", "slow 105", "fast -40", "fast 105"]
NEED = np.array([1.062, 1.000, 1.023, 1.051, 0.967, 1.058, 1.079])
PTAT = np.array([0.748, 1.000, 1.366, 0.645, 1.189, 0.869, 1.581])
FLAT = np.array([1.092, 1.000, 0.895, 1.113, 0.918, 1.076, 0.881])
NEED_TYP_A = 41.6e-6
DB_PER_NEPER = 35.0  # chain gain against the log of the pin current


def chain_pins():
    best = None
    for share in np.linspace(0, 1, 201):
        error = np.log((share * PTAT + (1 - share) * FLAT) / NEED)
        centre = -(error.max() + error.min()) / 2
        spread = np.abs(error + centre).max()
        if best is None or spread < best[0]:
            best = (spread, share, centre, error + centre)
    spread, share, centre, error = best
    pin = NEED_TYP_A * np.exp(centre)
    print(f"Chain pins: {share * 100:.0f} % PTAT/R, {(1 - share) * 100:.0f} % V_GS/R, "
          f"{pin * 1e6:.1f} uA typ, within {spread * 100:.1f} % of the need")
    for point, miss in zip(POINTS, error):
        print(f"  {point:9s} {miss * 100:+5.1f} %, about {DB_PER_NEPER * miss:+.2f} dB on the chain")
    ptat_w = share * pin / I_CORE * CORE_PMOS_W_UM
    flat_w = (1 - share) * pin / I_FLAT * 8.0
    print(f"  per pin: w={ptat_w:.1f}u on MIRROR, w={flat_w:.1f}u on FLAT, l=1u, "
          f"cascode w={pin * 1e6 / CASCODE_UA_PER_UM:.0f}u l={CASCODE_L_UM:g}u")
    print(f"  The netlist takes w={NETLIST_PIN_W_UM[0]}u and w={NETLIST_PIN_W_UM[1]}u, which centres "
          f"chain_ac in 80.5 to 83.0 dBOhm over the corners and the range")


# TAIL LOOPS
# Each stage's replica carries 20 uA. Its pair devices are 2.2 times wider a uA than the pair,
# which offsets their lower V_DS (the replica drain sits a PMOS V_SG below VDD, the pair's drain
# I*R/2 below it), so the replica tail sits about 20 mV under the tail's own V_DS.
STAGES = [("offset_stage", 2e-3), ("la1", 2e-3), ("la_stage", 1e-3), ("buffer", 2e-3)]
I_REPLICA = 20e-6
REPLICA_WIDENING = 2.2


def pair_side(cell):
    widths = []
    for line in (CELLS / f"{cell}.sp").read_text().splitlines():
        match = re.match(r"XM1\w* \S+ INP TAIL VSS sg13_lv_nmos w=([0-9.]+)u l=([0-9.]+)u", line)
        if match:
            widths.append(float(match.group(1)))
            length = match.group(2)
    return sum(widths), length


def tail_loops():
    for cell, tail in STAGES:
        side_um, length = pair_side(cell)
        replica_um = REPLICA_WIDENING * side_um * I_REPLICA / tail
        print(f"{cell:12s} tail {tail * 1e3:.0f} mA, pair {side_um:g} um a side at L={length}u: "
              f"replica w={replica_um:.2f}u a side, replica tail 1/{tail / I_REPLICA:.0f} of XMT")


def main():
    core()
    cascodes()
    flat_branch()
    tia_outputs()
    chain_pins()
    tail_loops()


if __name__ == "__main__":
    main()
