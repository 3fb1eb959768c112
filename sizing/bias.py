"""Sizes of the bias cell: beta multiplier, start-up, cascoded sink and the flat DAC reference."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.gmid import table  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]

I_REF = 40e-6
K = 8
L_UM = 1.0
CORE_NMOS_W_UM = 40.0
CORE_PMOS_W_UM = 40.0
RPPD_OHM_PER_SQ = 264.0  # typ, from a w=1u l=10u op at 25 C

I_FOLLOW = 5e-6
I_FLAT = 8e-6
I_DAC = 3.2e-6
FLAT_SHARE = 0.72  # V_GS/R share of IREF_DAC that cancels the PTAT slope


def at_density(device, corner, id_per_w):
    data = table(device, corner)
    pick = np.isclose(data["l_um"], L_UM)
    column = {name: values[pick] for name, values in data.items()}
    order = np.argsort(column["id_per_w"])
    return {name: float(np.interp(id_per_w, column["id_per_w"][order], values[order]))
            for name, values in column.items()}


def main():
    density = I_REF / (CORE_NMOS_W_UM * 1e-6)
    print(f"M1 w={CORE_NMOS_W_UM:g}u l={L_UM:g}u, M2 w={K * CORE_NMOS_W_UM:g}u (K = {K})")
    for corner in CORNERS:
        m1 = at_density("nmos", corner, density)
        m2 = at_density("nmos", corner, density / K)
        delta = m1["vgs"] - m2["vgs"]
        print(f"  {corner:9s} M1 gm/ID {m1['gm_id']:4.1f} VGS {m1['vgs']:.3f} V  "
              f"M2 gm/ID {m2['gm_id']:4.1f}  dVGS {delta * 1e3:5.1f} mV  R_S {delta / I_REF:6.0f} Ohm")

    # R_S follows the typical dVGS; the body effect of M2 adds about 10 %
    m1 = at_density("nmos", "typ", density)
    m2 = at_density("nmos", "typ", density / K)
    r_s = (m1["vgs"] - m2["vgs"]) / I_REF * 1.1
    print(f"R_S {r_s:.0f} Ohm: rppd w=2u l={r_s / RPPD_OHM_PER_SQ * 2:.1f}u")

    # PMOS outputs must hold 40 uA down to 0.33 V across them at 1.08 V
    pdensity = I_REF / (CORE_PMOS_W_UM * 1e-6)
    print(f"PMOS outputs w={CORE_PMOS_W_UM:g}u l={L_UM:g}u")
    for corner in CORNERS:
        p = at_density("pmos", corner, pdensity)
        print(f"  {corner:9s} gm/ID {p['gm_id']:4.1f} VSG {p['vgs']:.3f} V VSD,sat {p['vdsat']:.3f} V "
              f"(0.33 V available at 1.08 V)")

    # V_GS over R branch
    follow = at_density("nmos", "typ", I_FOLLOW / 5e-6)
    r2 = follow["vgs"] / I_FLAT
    print(f"V_GS/R: XMA w=5u at {I_FOLLOW * 1e6:.0f} uA, VGS {follow['vgs']:.3f} V, "
          f"R2 {r2 / 1e3:.1f} kOhm: rppd w=0.5u l={r2 * 0.5 / RPPD_OHM_PER_SQ:.0f}u")
    flat_w = FLAT_SHARE * I_DAC / I_FLAT * 8.0
    ptat_w = (1 - FLAT_SHARE) * I_DAC / I_REF * CORE_PMOS_W_UM
    print(f"IREF_DAC {I_DAC * 1e6:.1f} uA: XMDQ w={flat_w:.2f}u from the 8 uA branch, "
          f"XMDP w={ptat_w:.2f}u from the core")
    print("The netlist takes R_S l=17.5u and R2 l=76u from the start-up and flatness runs, and")
    print("XMDQ and XMDP scaled by 0.95 so the DAC step sits mid-window over the corners")


if __name__ == "__main__":
    main()
