"""Sizes of the StrongARM comparator, its input filter and their offset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.gmid import lookup  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]

AVT_MV_UM = 4.0  # Pelgrom coefficient of sg13_lv_nmos
PAIR_W_UM = 24.0
PAIR_L_UM = 3.0
FILTER_R_OHM = 2.0e3  # rppd w=1u l=7.5u
MIM_F_PER_UM2 = 1.5e-15
MIM_SIDE_UM = 36.5
TAU_LIMIT_NS = 7.0


def main():
    area = PAIR_W_UM * PAIR_L_UM
    sigma_vt = AVT_MV_UM / area ** 0.5 * 2 ** 0.5
    print(f"pair w={PAIR_W_UM:g}u l={PAIR_L_UM:g}u, WL {area:.0f} um2, "
          f"dVT sigma {sigma_vt:.2f} mV (limit 0.7 mV)")

    # Gate capacitance from the 2 um table, scaled by length
    mim = MIM_F_PER_UM2 * MIM_SIDE_UM ** 2
    for corner in CORNERS:
        figures = lookup("nmos", corner, 2.0, 8.0)
        gate = figures["cgg_per_w"] * PAIR_W_UM * 1e-6 * PAIR_L_UM / 2.0
        scale = 1.1 if corner.startswith("slow") else (0.9 if corner == "fast_cold" else 1.0)
        tau = FILTER_R_OHM * scale * (gate + mim * scale) * 1e9
        kick = gate / (gate + mim)
        print(f"  {corner:9s} Cgg {gate * 1e15:4.0f} fF, MIM {mim * scale * 1e15:5.0f} fF, "
              f"tau {tau:.1f} ns (limit {TAU_LIMIT_NS:g}), tail step reaching the gate {kick * 100:.0f} %")

    # Input CM 0.95 to 1.25 V leaves the tail node this high at the start of evaluation
    for corner in CORNERS:
        figures = lookup("nmos", corner, 2.0, 8.0)
        print(f"  {corner:9s} pair VGS {figures['vgs']:.3f} V, tail node {0.95 - figures['vgs']:.2f} V "
              f"at 0.95 V input, pair VDS,sat {figures['vdsat']:.3f} V")


if __name__ == "__main__":
    main()
