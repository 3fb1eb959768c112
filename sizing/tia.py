import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.gmid import CORNERS, lookup  # noqa: E402

# SIZES IN cells/tia.sp AND cells/negcap.sp
PAIR_W, PAIR_L = 36e-6, 0.13                 # XM1, XM2
PMOS_UNIT_W, PMOS_L = 3e-6, 0.13             # XMB diode at IBP
LOAD_UNITS, SUPPLY_UNITS = 11, 8             # XMLP/XMLN, XMCP/XMCN
NEGCAP_W, NEGCAP_L = 20e-6, 0.2              # XNC.XMP, XNC.XMN
TAIL_UNITS = 8                               # XNC.XMTP/XMTN against XNC.XMD
RPPD_SHEET = {"typ": 260.0, "slow_hot": 286.0, "slow_cold": 286.0, "fast_cold": 234.0}
RF_SQUARES, RD_SQUARES = 6.0, 6.0            # rppd w=1u, l=6u both
RS_SQUARES = 2.8 / 5.0                       # rppd w=5u, l=2.8u
C1 = 59e-15                                  # cap_cmim 6.2x6.2 um at typ, +-10 % with the cap corner
TEMPERATURE = {"typ": 25, "slow_hot": 105, "slow_cold": -40, "fast_cold": -40}
SUPPLY = {name: corner[1] for name, corner in CORNERS.items()}

# LOADS OUTSIDE THE CELL
C_PD, C_DAC, C_WIRE = 200e-15, 20e-15, 10e-15
C_OFFSET_STAGE = 110e-15                     # DM .ac at slow_hot, Miller of its crossed drains included

# Overlap capacitance per width, not in the gm/ID tables (PSP cgdol and cgsol at L = 0.13 um)
CGD_OVERLAP = 0.46e-9
CGS_OVERLAP = 0.48e-9
CDB = 0.2e-9


def gm_id_at(device, corner, l_um, id_per_w):
    grid = np.linspace(7, 18, 45)
    density = np.array([lookup(device, corner, l_um, g)["id_per_w"] for g in grid])
    return float(np.interp(id_per_w, density[::-1], grid[::-1]))


def corner_figures(corner):
    sheet = RPPD_SHEET[corner]
    r_f, r_d, r_s = sheet * RF_SQUARES + 50, sheet * RD_SQUARES + 50, sheet * RS_SQUARES + 14
    bias = 40e-6 * (TEMPERATURE[corner] + 273.15) / 298.15 * RPPD_SHEET["typ"] / sheet

    # Pair current: PMOS load plus R_D, with the CM near V_GS + source drop
    v_cm = 0.77
    i_pair = LOAD_UNITS * bias * 0.93 + (SUPPLY[corner] - v_cm) / r_d
    gm_id = gm_id_at("nmos", corner, PAIR_L, i_pair / PAIR_W)
    pair = lookup("nmos", corner, PAIR_L, gm_id)
    gm = gm_id * i_pair
    load = lookup("pmos", corner, PMOS_L, 9.0)
    g_out = gm / pair["gm_gds"] + 9.0 * (LOAD_UNITS + SUPPLY_UNITS) * bias / load["gm_gds"] + 1 / r_d
    gain = gm / g_out

    # Transimpedance with feedforward through R_F
    z_t = (r_f - 1 / gm) * gain / (1 + gain)

    # Input capacitance with the Miller C_gd
    c_gd = CGD_OVERLAP * PAIR_W
    c_gs = pair["cgg_per_w"] * PAIR_W + CGS_OVERLAP * PAIR_W
    c_t = C_PD + C_DAC + C_WIRE + c_gs + (1 + gain) * c_gd

    # Output node: negcap net about -45 fF per node near 1 GHz
    pmos_drain = 0.62e-9 * PMOS_UNIT_W * (LOAD_UNITS + SUPPLY_UNITS)
    c_out = C_OFFSET_STAGE + pmos_drain + CDB * PAIR_W + c_gd * (1 + 1 / gain) + 5e-15
    c_neg = 45e-15 * (1.1 if sheet > 260 else 1.0)
    tau_out = (c_out - c_neg) / g_out
    tau_in = r_f * c_t
    w0 = np.sqrt((1 + gain) / (tau_in * tau_out))
    q = np.sqrt((1 + gain) * tau_in * tau_out) / (tau_in + tau_out)
    half = 1 - 1 / (2 * q * q)
    f_3db = w0 * np.sqrt(half + np.sqrt(half * half + 1)) / (2 * np.pi)
    return dict(bias=bias, i_pair=i_pair, gm_id=gm_id, gain=gain, z_t=z_t, c_t=c_t,
                c_out=c_out, cancel=c_neg / c_out, q=q, f_3db=f_3db, vgs=pair["vgs"], r_s=r_s)


def main():
    print("Sizes")
    print(f"  pair XM1/XM2      W = {PAIR_W * 1e6:.0f} um, L = {PAIR_L} um, ng = 9")
    print(f"  PMOS diode XMB    W = {PMOS_UNIT_W * 1e6:.0f} um, L = {PMOS_L} um")
    print(f"  PMOS load         {LOAD_UNITS} units, negcap supply {SUPPLY_UNITS} units")
    print(f"  negcap pair       W = {NEGCAP_W * 1e6:.0f} um, L = {NEGCAP_L} um, tails {TAIL_UNITS} units")
    print(f"  R_F {RF_SQUARES:.1f} sq, R_D {RD_SQUARES:.1f} sq, R_S {RS_SQUARES:.2f} sq of rppd, C1 = {C1 * 1e15:.0f} fF")
    print()
    print("corner     I_bias  I_D    gm/ID  A     Z_T     C_T,eff  C_out  cancel  Q     f_3dB")
    print("           uA      mA                 dBOhm   fF       fF     %             GHz")
    for corner in CORNERS:
        r = corner_figures(corner)
        print(f"{corner:10s} {r['bias'] * 1e6:5.1f}  {r['i_pair'] * 1e3:5.3f}  {r['gm_id']:5.1f}  {r['gain']:4.2f}  "
              f"{20 * np.log10(r['z_t']):6.2f}  {r['c_t'] * 1e15:6.0f}   {r['c_out'] * 1e15:5.0f}  "
              f"{r['cancel'] * 100:5.0f}   {r['q']:4.2f}  {r['f_3db'] / 1e9:5.2f}")


if __name__ == "__main__":
    main()
