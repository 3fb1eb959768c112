import numpy as np

from sizing.bias import FIRST_CORE  # noqa: E402
from sizing.gmid import CORNERS, lookup

# SIZES IN cells/tia.sp AND cells/negcap.sp
PAIR_DEVICES, PAIR_DEVICE_W, PAIR_L = 4, 9e-6, 0.13      # XM1A to XM1D a side, ng=2 each
PAIR_W = PAIR_DEVICES * PAIR_DEVICE_W
UNIT_W, PMOS_L = 3e-6, 0.13                              # XMB diode at IBP
LOAD_DEVICES, LOAD_DEVICE_W = 3, 11e-6                   # XMLPA to XMLPC a side
SUPPLY_DEVICES, SUPPLY_DEVICE_W = 2, 12e-6               # XMCPA and XMCPB a side
LOAD_UNITS = LOAD_DEVICES * LOAD_DEVICE_W / UNIT_W
SUPPLY_UNITS = SUPPLY_DEVICES * SUPPLY_DEVICE_W / UNIT_W
NEGCAP_W, NEGCAP_L = 20e-6, 0.2                          # XNC.XMP, XNC.XMN
NEGCAP_DIODE_W, NEGCAP_TAIL_W = 16e-6, 128e-6            # XNC.XMD, XNC.XMTP and XMTN at L = 0.5 um
TAIL_UNITS = NEGCAP_TAIL_W / NEGCAP_DIODE_W
RPPD_SHEET = {"typ": 260.0, "slow_hot": 286.0, "slow_cold": 286.0, "fast_cold": 234.0}
RF_SQUARES, RD_SQUARES = 6.0, 6.0                        # rppd w=1u l=6u both
RS_SQUARES = 2.8 / 5.0                                   # rppd w=5u l=2.8u
C1 = 75e-15                                              # cap_cmim 7 x 7 um at typ
CAP_CORNER = {"typ": 1.0, "slow_hot": 1.1, "slow_cold": 1.1, "fast_cold": 0.9}
SUPPLY = {name: corner[1] for name, corner in CORNERS.items()}
BIAS = dict(zip(CORNERS, 40e-6 * np.r_[1.0, FIRST_CORE]))

# LOADS OUTSIDE THE CELL
C_PD, C_DAC, C_WIRE = 200e-15, 20e-15, 10e-15
C_OFFSET_STAGE = 110e-15                     # DM .ac at slow_hot, Miller of its crossed drains included
I_INPUT = 12.4e-6                            # light and pedestal on INP, code 31 on INN, through R_F

# Overlap and junction capacitance per width, not in the gm/ID tables (PSP cgdol, cgsol, cjd at L = 0.13 um)
CGD_OVERLAP = 0.46e-9
CGS_OVERLAP = 0.48e-9
CDB = 0.2e-9

# Negcap parasitics fitted to a one-off DM .ac of the negcap cell alone at typ and slow_hot
# (1 to 3 GHz). The tail drains add to C1 at the sources, and the pair's own drain and overlap
# capacitance sits on the outputs.
C_NEGCAP_SOURCE = 40e-15
C_NEGCAP_OUTPUT = 65e-15


def gm_id_at(device, corner, l_um, id_per_w):
    grid = np.linspace(7, 18, 45)
    density = np.array([lookup(device, corner, l_um, g)["id_per_w"] for g in grid])
    return float(np.interp(id_per_w, density[::-1], grid[::-1]))


def negcap_admittance(corner, omega):
    # Per output node in DM: Y_S (s C_gs - gm) / (gm + s C_gs + Y_S), with Y_S = s (2 C1 + C_source)
    tail = TAIL_UNITS * BIAS[corner]
    gm_id = gm_id_at("nmos", corner, NEGCAP_L, tail / NEGCAP_W)
    pair = lookup("nmos", corner, NEGCAP_L, gm_id)
    gm, c_gs = gm_id * tail, pair["cgg_per_w"] * NEGCAP_W
    s = 1j * omega
    y_source = s * (2 * C1 * CAP_CORNER[corner] + C_NEGCAP_SOURCE)
    return y_source * (s * c_gs - gm) / (gm + s * c_gs + y_source) + s * C_NEGCAP_OUTPUT, gm


def corner_figures(corner):
    sheet = RPPD_SHEET[corner]
    r_f, r_d, r_s = sheet * RF_SQUARES + 50, sheet * RD_SQUARES + 50, sheet * RS_SQUARES + 14
    bias, vdd = BIAS[corner], SUPPLY[corner]

    # PMOS sources lose current by CLM where V_SD at the output is below the diode's V_SG
    diode = lookup("pmos", corner, PMOS_L, gm_id_at("pmos", corner, PMOS_L, bias / UNIT_W))

    # Operating point, taking the negcap supply sources as equal to the negcap tails
    v_out = 0.78
    for _ in range(30):
        copy = 1 - diode["gm_id"] / diode["gm_gds"] * (diode["vgs"] - (vdd - v_out))
        i_pair = LOAD_UNITS * bias * copy + (vdd - v_out) / r_d
        gm_id = gm_id_at("nmos", corner, PAIR_L, i_pair / PAIR_W)
        pair = lookup("nmos", corner, PAIR_L, gm_id)
        v_in = pair["vgs"] + 2 * i_pair * r_s
        v_out = 0.5 * v_out + 0.5 * (v_in + I_INPUT * r_f)

    gm = gm_id * i_pair
    sources = (LOAD_UNITS + SUPPLY_UNITS) * bias * copy
    g_out = gm / pair["gm_gds"] + sources * diode["gm_id"] / diode["gm_gds"] + 1 / r_d
    gain = gm / g_out
    z_t = (r_f - 1 / gm) * gain / (1 + gain)

    # Input capacitance with the Miller C_gd, as budgeted
    c_gd = CGD_OVERLAP * PAIR_W
    c_gs = pair["cgg_per_w"] * PAIR_W + CGS_OVERLAP * PAIR_W
    c_t = C_PD + C_DAC + C_WIRE + c_gs + (1 + gain) * c_gd
    # The PMOS sources' gate overlap counts in full, since the diode at IBP holds their gates
    pmos_drain = (0.62e-9 + CGD_OVERLAP) * UNIT_W * (LOAD_UNITS + SUPPLY_UNITS)
    c_out = C_OFFSET_STAGE + pmos_drain + CDB * PAIR_W + 5e-15

    # DM half circuit, input and output nodes, with R_F and C_gd between them
    # The negcap's admittance depends on frequency, so the response is solved on a grid and
    # peaking stands in for Q. For two poles the plan's Q <= 0.75 is peaking under 0.05 dB.
    f = np.logspace(7, 10.5, 1400)
    s = 2j * np.pi * f
    y_nc, gm_nc = negcap_admittance(corner, 2 * np.pi * f)
    y_f = 1 / r_f + s * c_gd
    y_in = s * (C_PD + C_DAC + C_WIRE + c_gs) + y_f
    y_out = g_out + s * c_out + y_nc + y_f
    response = (gm - y_f) / (y_in * y_out + y_f * (gm - y_f))
    z = np.abs(response)
    f_3db = f[np.argmax(z < z[0] / np.sqrt(2))]
    peaking = 20 * np.log10(z.max() / z[0])

    y_2g, _ = negcap_admittance(corner, 2 * np.pi * 2e9)
    return dict(bias=bias, i_pair=i_pair, gm_id=gm_id, gain=gain, z_t=z_t, c_t=c_t, c_out=c_out,
                v_out=v_out, gm_nc=gm_nc, g_nc=y_2g.real, c_nc=y_2g.imag / (2 * np.pi * 2e9),
                f_3db=f_3db, peaking=peaking)


def main():
    print("Sizes")
    print(f"  pair XM1/XM2      {PAIR_DEVICES} x W = {PAIR_DEVICE_W * 1e6:.0f} um a side "
          f"({PAIR_W * 1e6:.0f} um), L = {PAIR_L} um, ng = 2")
    print(f"  PMOS diode XMB    W = {UNIT_W * 1e6:.0f} um, L = {PMOS_L} um")
    print(f"  PMOS load         {LOAD_DEVICES} x {LOAD_DEVICE_W * 1e6:.0f} um a side ({LOAD_UNITS:.0f} units)")
    print(f"  negcap supply     {SUPPLY_DEVICES} x {SUPPLY_DEVICE_W * 1e6:.0f} um a side ({SUPPLY_UNITS:.0f} units)")
    print(f"  negcap pair       W = {NEGCAP_W * 1e6:.0f} um, L = {NEGCAP_L} um, "
          f"tails {NEGCAP_TAIL_W * 1e6:.0f} um on a {NEGCAP_DIODE_W * 1e6:.0f} um diode ({TAIL_UNITS:.0f} units)")
    print(f"  R_F and R_D {RF_SQUARES:.0f} sq (1.6 kOhm typ), R_S {RS_SQUARES:.2f} sq of rppd, "
          f"C1 = {C1 * 1e15:.0f} fF")
    print()
    print("corner     I_bias  I_D    V_out  gm/ID  A     Z_T     C_T,eff  C_out  negcap at 2 GHz       f_3dB  peak")
    print("           uA      mA     V                  dBOhm   fF       fF     gm mS  G mS   C fF   GHz    dB")
    for corner in CORNERS:
        r = corner_figures(corner)
        print(f"{corner:10s} {r['bias'] * 1e6:5.1f}  {r['i_pair'] * 1e3:5.3f}  {r['v_out']:5.3f}  "
              f"{r['gm_id']:5.1f}  {r['gain']:4.2f}  {20 * np.log10(r['z_t']):6.2f}  {r['c_t'] * 1e15:6.0f}   "
              f"{r['c_out'] * 1e15:5.0f}  {r['gm_nc'] * 1e3:5.2f}  {r['g_nc'] * 1e3:5.2f}  "
              f"{r['c_nc'] * 1e15:5.0f}  {r['f_3db'] / 1e9:5.2f}  {r['peaking']:4.2f}")


if __name__ == "__main__":
    main()
