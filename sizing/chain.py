import numpy as np

from sizing.gmid import lookup, table

CORNER = "typ"
I_BIAS = 40e-6
TAIL_L_UM = 2.0

# rppd at tt, 25 C: about 260 Ohm a square plus 67 Ohm um of contact head
R_SHEET = 260.0
R_HEAD = 67e-6

# OFFSET
# Threshold mismatch of sg13_lv_nmos, mV um. The kit also draws a 2 nm length spread once a device,
# which single two-finger devices at typ turned into these V_GS spreads, mV a device. rppd matches
# to about 1.6 % over sqrt(WL) in um2. All three are from mismatch runs of single devices at typ.
AVT_MV_UM = 3.9
LENGTH_SPREAD_MV = {0.13: 1.9, 0.15: 1.9, 0.2: 0.9}
RPPD_MATCH_PCT_UM = 1.6

# Gate overlap and drain junction of sg13_lv_nmos, each side, per width
C_OVERLAP = 0.45e-15 / 1e-6
C_JUNCTION = 0.17e-15 / 1e-6

GAIN_OFFSET = 1.89
GAIN_LA1 = 5.28
GAIN_LA = 5.56
GAIN_BUFFER = 0.4

# BLOCKS
# Each pair side is split into two-finger devices, the finger groups of the interdigitated layout,
# because the kit draws length mismatch once a device. The gain targets sit 0.05 to 0.3 dB above
# the stage gains that chain_ac measures at typ (1.80, 5.21, 5.30 and -0.07 dB), 17.5 dB after the
# TIA. The tables are swept with the source at VSS, while the pair sources sit 0.25 to 0.45 V above it.
BLOCKS = [
    dict(name="offset_stage", gain_db=GAIN_OFFSET, tail=2e-3, length=0.2, gm_id=10.0, devices=2,
         rppd_width=12.0, tail_finger=12.0, tail_fingers=200, extra_load=0.0),
    dict(name="la1", gain_db=GAIN_LA1, tail=2e-3, length=0.2, gm_id=10.7, devices=4,
         rppd_width=6.0, tail_finger=8.0, tail_fingers=200, extra_load=0.0),
    dict(name="la_stage", gain_db=GAIN_LA, tail=1e-3, length=0.13, gm_id=11.3, devices=2,
         rppd_width=4.0, tail_finger=8.0, tail_fingers=100, extra_load=0.0),
    dict(name="buffer", gain_db=GAIN_BUFFER, tail=2e-3, length=0.15, gm_id=10.1, devices=4,
         rppd_width=4.0, tail_finger=12.0, tail_fingers=200, extra_load=110e-15),
]
DIODE_FINGERS = 4


# DEVICE POINTS

def pair_point(length, gm_id):
    # The tables hold L = 0.13 and 0.2 um, so the buffer's 0.15 um is interpolated in L
    swept = [0.13, 0.2]
    if length in swept:
        return lookup("nmos", CORNER, length, gm_id)
    ends = [lookup("nmos", CORNER, l_um, gm_id) for l_um in swept]
    share = (length - swept[0]) / (swept[1] - swept[0])
    return {name: (1 - share) * ends[0][name] + share * ends[1][name] for name in ends[0]}


def at_density(device, corner, length, current_density, names):
    data = table(device, corner)
    pick = np.isclose(data["l_um"], length)
    order = np.argsort(data["id_per_w"][pick])
    density = data["id_per_w"][pick][order]
    return {name: float(np.interp(current_density, density, data[name][pick][order])) for name in names}


def pair_at_density(length, current_density):
    names = ("gm_id", "vgs", "gm_gds", "cgg_per_w")
    if length in (0.13, 0.2):
        return at_density("nmos", CORNER, length, current_density, names)
    ends = [at_density("nmos", CORNER, l_um, current_density, names) for l_um in (0.13, 0.2)]
    share = (length - 0.13) / (0.2 - 0.13)
    return {name: (1 - share) * ends[0][name] + share * ends[1][name] for name in names}


# SIZING

def size(block):
    half = block["tail"] / 2

    # pair width from the gm/ID target, on a grid of 0.5 um a device
    target = pair_point(block["length"], block["gm_id"])
    device_width = round(half / target["id_per_w"] * 1e6 / block["devices"] * 2) / 2
    width = device_width * block["devices"]
    point = pair_at_density(block["length"], half / (width * 1e-6))
    gm = point["gm_id"] * half

    # load for the gain target, with the pair's own r_ds in parallel
    gain = 10 ** (block["gain_db"] / 20)
    load = gain / (gm * (1 - gain / point["gm_gds"]))
    rppd_length = round((load * block["rppd_width"] * 1e-6 - R_HEAD) / R_SHEET * 1e6, 2)
    load = (R_SHEET * rppd_length * 1e-6 + R_HEAD) / (block["rppd_width"] * 1e-6)

    # tail mirror from the 40 uA diode, checked at the tightest headroom corner
    ratio = block["tail_fingers"] / DIODE_FINGERS
    tail_density = I_BIAS / (DIODE_FINGERS * block["tail_finger"] * 1e-6)
    tail = at_density("nmos", "slow_hot", TAIL_L_UM, tail_density, ("gm_id", "vdsat"))
    return dict(block, device_width=device_width, width=width, point=point, gain=gain, load=load,
                rppd_length=rppd_length, drop=block["tail"] * load / 2, ratio=ratio, tail_point=tail)


def input_offset_mv(s):
    # Pair from threshold and length spread of every device, loads through the pair's gm/ID
    side_area = s["width"] * s["length"]
    threshold = AVT_MV_UM * (2 / side_area) ** 0.5
    length = LENGTH_SPREAD_MV[s["length"]] * (2 / s["devices"]) ** 0.5
    load_pct = RPPD_MATCH_PCT_UM / (s["rppd_width"] * s["rppd_length"]) ** 0.5
    load = 2 ** 0.5 * load_pct / 100 / s["point"]["gm_id"] * 1e3
    return (threshold ** 2 + length ** 2 + load ** 2) ** 0.5


def input_capacitance(s):
    width = s["width"] * 1e-6
    return width * (s["point"]["cgg_per_w"] + C_OVERLAP * (1 + s["gain"]))


def output_capacitance(s):
    return s["width"] * 1e-6 * (C_JUNCTION + C_OVERLAP * (1 + 1 / s["gain"]))


def main():
    # CHAIN
    stages = [size(b) for b in BLOCKS]
    chain = [stages[0], stages[1], stages[2], stages[2], stages[3]]
    print(f"{'block':13s} {'W/L a side':>12s} {'gm/ID':>6s} {'VGS':>6s} {'WL um2':>7s} {'R_L':>6s} "
          f"{'IR/2':>6s} {'gain dB':>8s} {'tail gm/ID':>10s} {'tail VDSsat':>11s} {'pole GHz':>9s}")
    for k, s in enumerate(chain):
        load = chain[k + 1] if k + 1 < len(chain) else None
        c = output_capacitance(s) + (input_capacitance(load) if load else s["extra_load"])
        pole = 1 / (2 * np.pi * s["load"] * c) / 1e9
        print(f"{s['name']:13s} {s['width']:6.1f}/{s['length']:<5.2f} {s['point']['gm_id']:6.1f} "
              f"{s['point']['vgs']:6.3f} {s['width'] * s['length']:7.1f} {s['load']:6.0f} {s['drop']:6.3f} "
              f"{s['gain_db']:8.2f} {s['tail_point']['gm_id']:10.1f} {s['tail_point']['vdsat']:11.3f} {pole:9.1f}")
    print()
    for s in stages:
        unit = s["tail_finger"] * DIODE_FINGERS
        print(f"{s['name']}: pair {2 * s['devices']} x w={s['device_width']:g}u l={s['length']:g}u ng=2, "
              f"rppd w={s['rppd_width']:g}u l={s['rppd_length']:g}u, "
              f"diode w={unit:g}u l={TAIL_L_UM:g}u ng={DIODE_FINGERS}, "
              f"tail w={s['tail_finger'] * s['tail_fingers']:g}u l={TAIL_L_UM:g}u ng={s['tail_fingers']} (x{s['ratio']:g})")
    gain_db = sum(s["gain_db"] for s in chain)
    print(f"\nchain gain from the tables {gain_db:.1f} dB")

    # Offset referred to the offset stage's input
    print(f"\n{'block':13s} {'offset at its input mV':>23s} {'referred mV':>12s}")
    gain = 1.0
    total = 0.0
    for s in chain:
        offset = input_offset_mv(s)
        total += (offset / gain) ** 2
        print(f"{s['name']:13s} {offset:23.2f} {offset / gain:12.2f}")
        gain *= s["gain"]
    print(f"after the TIA {total ** 0.5:.2f} mV sigma at the offset stage's input")


if __name__ == "__main__":
    main()
