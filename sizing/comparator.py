import numpy as np

from sizing.gmid import lookup, table

CORNERS = {"typ": 1.2, "slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32}

# Mismatch of sg13_lv_nmos in the kit's statistical models
AVT_MV_UM = 3.9
SIGMA_DL_NM = 2.0

PAIR_W_UM = 60.0
PAIR_L_UM = 2.0
TAIL_W_UM = 2.0
TAIL_L_UM = 1.0
LATCH_W_UM = 24.0
LATCH_L_UM = 1.0
LATCH_PMOS_W_UM = 8.0
FILTER_R_OHM = 2.0e3  # rppd w=1u l=7.5u
MIM_F_PER_UM2 = 1.5e-15
FILTER_MIM_SIDE_UM = 36.5
X_MIM_SIDE_UM = 20.0
TAU_LIMIT_NS = 7.0
OFFSET_LIMIT_MV = 0.7


def tail_current(corner, vdd):
    """Drain current of the clocked tail with its gate at VDD."""
    data = table("nmos", corner)
    pick = np.isclose(data["l_um"], TAIL_L_UM)
    return float(np.interp(vdd, data["vgs"][pick], data["id_per_w"][pick])) * TAIL_W_UM * 1e-6


def pair_gm_id(corner, current):
    """gm/ID of one pair device carrying half the tail current."""
    data = table("nmos", corner)
    pick = np.isclose(data["l_um"], PAIR_L_UM)
    density = current / 2 / (PAIR_W_UM * 1e-6)
    order = np.argsort(data["id_per_w"][pick])
    return float(np.interp(density, data["id_per_w"][pick][order], data["gm_id"][pick][order]))


def main():
    # PAIR MISMATCH
    area = PAIR_W_UM * PAIR_L_UM
    sigma_vt = AVT_MV_UM / area ** 0.5 * 2 ** 0.5
    latch_vt = AVT_MV_UM / (LATCH_W_UM * LATCH_L_UM) ** 0.5 * 2 ** 0.5
    print(f"pair w={PAIR_W_UM:g}u l={PAIR_L_UM:g}u, WL {area:.0f} um2, dVT sigma {sigma_vt:.2f} mV")
    print(f"latch nmos w={LATCH_W_UM:g}u l={LATCH_L_UM:g}u, dVT sigma {latch_vt:.2f} mV before the preamp gain")
    print(f"latch pmos w={LATCH_PMOS_W_UM:g}u l={LATCH_L_UM:g}u, tail w={TAIL_W_UM:g}u l={TAIL_L_UM:g}u, "
          f"reset pmos w=2u (X nodes) and w=1u (latch) at l=0.3u")

    # EVALUATION CURRENT AND PREAMP GAIN
    # The kit draws L with an absolute 2 nm sigma, so the pair's length term is dL/L over gm/ID.
    for corner, vdd in CORNERS.items():
        current = tail_current(corner, vdd)
        gm_id = pair_gm_id(corner, current)
        length_term = SIGMA_DL_NM * 2 ** 0.5 * 1e-3 / PAIR_L_UM / gm_id * 1e3
        latch_vgs = lookup("nmos", corner, LATCH_L_UM, 10.0)["vgs"]
        gain = gm_id * latch_vgs
        total = (sigma_vt ** 2 + length_term ** 2 + (latch_vt / gain) ** 2) ** 0.5
        print(f"  {corner:9s} tail {current * 1e6:4.0f} uA, pair gm/ID {gm_id:4.1f}, dL term {length_term:.2f} mV, "
              f"preamp gain about {gain:.1f}, offset sigma about {total:.2f} mV (target {OFFSET_LIMIT_MV:g})")

    # INPUT FILTER
    # Gate capacitance counts in full, although the pair only inverts during evaluation
    mim = MIM_F_PER_UM2 * FILTER_MIM_SIDE_UM ** 2
    x_mim = MIM_F_PER_UM2 * X_MIM_SIDE_UM ** 2
    for corner in CORNERS:
        gate = lookup("nmos", corner, PAIR_L_UM, 12.0)["cgg_per_w"] * PAIR_W_UM * 1e-6
        scale = 1.1 if corner.startswith("slow") else (0.9 if corner == "fast_cold" else 1.0)
        tau = FILTER_R_OHM * scale * (gate + mim * scale) * 1e9
        print(f"  {corner:9s} Cgg {gate * 1e15:4.0f} fF, MIM {mim * scale * 1e15:5.0f} fF, "
              f"tau {tau:.1f} ns (limit {TAU_LIMIT_NS:g}), X node MIM {x_mim * scale * 1e15:.0f} fF")


if __name__ == "__main__":
    main()
