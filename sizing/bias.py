import numpy as np

from sizing.gmid import CORNERS as CORNER_SETTINGS, table

CORNERS = list(CORNER_SETTINGS)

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
NETLIST_DQ_W_UM = 2.28
NETLIST_DP_W_UM = 0.81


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
    print(f"XMDQ w={NETLIST_DQ_W_UM}u ({NETLIST_DQ_W_UM / flat_w:.2f}x) and XMDP w={NETLIST_DP_W_UM}u "
          f"({NETLIST_DP_W_UM / ptat_w:.2f}x), so the DAC step sits mid-window over the corners")

    # Cascoded copy of the core for the chain, and the cascoded sink for IBP_TIA
    print(f"Chain core XMG1 w={CORE_NMOS_W_UM:g}u, XMG2 w={K * CORE_NMOS_W_UM:g}u, l={L_UM:g}u, "
          f"XRG as R_S, cascodes XMGC1 w=5u and XMGC2 w=40u at l=0.5u")
    print(f"IBP_TIA sink XMTIAP and XMTIAC w={CORE_NMOS_W_UM:g}u l={L_UM:g}u, 4:1 on XMREF w=10u "
          f"carrying a 10 uA copy (XMPS w=10u)")
    chain_mix()


# CHAIN TAILS
# Currents relative to typ at slow_hot, slow_cold and fast_cold, from .op runs of the whole
# receiver. NEED is the tail current that holds the chain at one gain, found with ideal sources
# on the IB pins. The pairs sit at gm/ID 10 to 16, so the need lies between PTAT/R and 1/R.
# The chain gets its own cascoded core, so IBN_TIA, IBP_TIA and IREF_DAC keep the first core
# and the DAC step stays as it was.
CASCODED_PTAT = np.array([1.150, 0.675, 0.907])
VGS_OVER_R = np.array([0.895, 1.106, 1.091])
FIRST_CORE = np.array([1.070, 0.635, 0.955])
NEED = np.array([1.094, 0.768, 0.948])
I_CHAIN_CORE = 36.7e-6
I_FLAT_TYP = 7.26e-6
I_TAIL_PIN = 39.3e-6


def chain_mix():
    # The first core loses 17 % at slow_cold by DIBL, so it does not enter the mix
    shares = np.linspace(0, 1, 101)
    error = [np.ptp(np.r_[0, np.log(q * CASCODED_PTAT + (1 - q) * VGS_OVER_R) - np.log(NEED)])
             for q in shares]
    ptat_share = float(shares[int(np.argmin(error))])
    flat_share = 1 - ptat_share
    mixed = ptat_share * CASCODED_PTAT + flat_share * VGS_OVER_R
    print(f"Chain tails: {ptat_share * 100:.0f} % cascoded PTAT/R, {flat_share * 100:.0f} % V_GS/R")
    for corner, have, need, first in zip(CORNERS[1:], mixed, NEED, FIRST_CORE):
        print(f"  {corner:9s} current {have:.3f} of typ, need {need:.3f}, "
              f"about {35 * np.log(have / need):+.2f} dB on the chain (first core alone {first:.3f})")
    mirror_w = ptat_share * I_TAIL_PIN / I_CHAIN_CORE * 40
    flat_w = flat_share * I_TAIL_PIN / I_FLAT_TYP * 8
    print(f"  per pin: PMOS w={mirror_w:.1f}u on MIRROR, w={flat_w:.1f}u on FLAT, l=1u")

if __name__ == "__main__":
    main()
