import sys

from sizing.gmid import CORNERS, lookup

UNIT_A = 0.4e-6
BITS = 6

# The reference diode is 40 units on 16 uA of IREF_DAC. Its current charges the gates of every
# unit after EN rises, so five times the old 3.2 uA lets the units grow four times in area and
# still settle well inside the 1 us between EN and TRIM_EN.
REFERENCE_UNITS = 40

# Local mismatch of sg13_lv_nmos in the kit: threshold in mV um, and an absolute width spread
AVT_MV_UM = 3.9
DW_UM = 0.004

# 9.6 um2 units at the old W/L give about 1.25 % sigma, which keeps the 31 to 32 transition
# within 1.5 steps at 3 sigma. On 3.2 uA of reference, units of 1u by 20u had left the DAC 27 steps
# short 0.5 us after power-up (dac_settle at typ).
UNIT_W_UM = 0.6
UNIT_L_UM = 16.0
SWITCH_L_UM = 0.13


# One 0.15 um switch finger a unit
SWITCH_FINGER_UM = 0.15


# PEDESTAL
# The pedestal sinks units from INP, so each unit moves the code that trims a part up by one step.
# At a corner with step s (uA) and mean input offset n (steps, with MEASURED_PEDESTAL units in
# place), 10 uA of light needs code 31 + n, and 5 or 15 uA need 5/s steps less or more. The 5 uA end
# then keeps 31 + n - 5/s steps above code 0 and the 15 uA end 32 - n - 5/s steps below code 63, and
# one more pedestal unit moves one step of margin from the 15 uA end to the 5 uA end. The margin is
# counted in uA, steps times s, because the offset that it must hold is a current at the input. The
# pedestal is the whole number of units with the most margin at the worst corner and end. That is
# a slow corner, since the step is smallest there with rppd at wcs, and there the two ends then
# keep the same number of steps within one.
# s is dac_dc's step_ua and n is offset_dc's input_offset_steps without mismatch, which stands for
# the mean of its mismatch samples. Both move when the TIA or the chain changes: rerun dac_dc and
# offset_dc at the four corners, enter the figures below and regenerate cells/dac.sp.
MEASURED_PEDESTAL = 5
MEASURED = {
    # corner: (step_ua, input_offset_steps)
    "typ": (0.3982, -0.912),
    "slow_hot": (0.3778, 0.440),
    "slow_cold": (0.3929, -0.545),
    "fast_cold": (0.4212, -2.643),
}


def margins(units, step, offset):
    shift = units - MEASURED_PEDESTAL
    low = 31 + offset + shift - 5 / step
    high = 32 - offset - shift - 5 / step
    return low, high


def pedestal_units():
    def least(units):
        return min(min(margins(units, step, offset)) * step for step, offset in MEASURED.values())
    return max(range(16), key=least)


PEDESTAL_UNITS = pedestal_units()


def switch_w_um(units):
    # Every group sets its node through fingers of one width at one current density. Switches
    # scaled only above 4 units left the group nodes 60 mV apart, and the 31 to 32 step 4 % high.
    return SWITCH_FINGER_UM * units


def unit_figures(corner):
    # Tables stop at L = 2 um, so a unit of W/L is looked up as a 2 um device of the same W/L
    density = UNIT_A / (UNIT_W_UM * 1e-6) * UNIT_L_UM / 2.0
    best = None
    for gm_id in [x / 4 for x in range(20, 81)]:
        try:
            figures = lookup("nmos", corner, 2.0, gm_id)
        except ValueError:
            continue
        error = abs(figures["id_per_w"] - density)
        if best is None or error < best[0]:
            best = (error, figures)
    return best[1]


def unit_sigma_pct(figures):
    sigma_vt_mv = AVT_MV_UM / (UNIT_W_UM * UNIT_L_UM) ** 0.5
    threshold = figures["gm_id"] * sigma_vt_mv * 1e-3 * 100
    width = DW_UM / UNIT_W_UM * 100
    return (threshold ** 2 + width ** 2) ** 0.5


def report():
    area = UNIT_W_UM * UNIT_L_UM
    print(f"unit sink: w={UNIT_W_UM}u l={UNIT_L_UM}u, {UNIT_A * 1e6:.1f} uA, WL = {area:.1f} um2")
    for corner in CORNERS:
        figures = unit_figures(corner)
        headroom = figures["vdsat"] + 0.05 + 0.1
        print(f"  {corner:9s} gm/ID {figures['gm_id']:4.1f}  VGS {figures['vgs']:.3f} V  "
              f"VDS,sat {figures['vdsat']:.3f} V  unit sigma {unit_sigma_pct(figures):.2f} %  "
              f"INN needs {headroom:.2f} V")

    # The 31 to 32 transition is the worst: 63 units differ in sign
    worst = max(unit_sigma_pct(unit_figures(corner)) for corner in CORNERS)
    print(f"31 to 32 transition: sigma {worst * 63 ** 0.5 / 100:.2f} LSB, "
          f"3 sigma {3 * worst * 63 ** 0.5 / 100:.2f} LSB against 0.5")
    print(f"reference diode: {REFERENCE_UNITS} units, IREF {REFERENCE_UNITS * UNIT_A * 1e6:.1f} uA")
    print(f"pedestal: {PEDESTAL_UNITS} units; margin in steps at 5 and 15 uA of light")
    for corner, (step, offset) in MEASURED.items():
        low, high = margins(PEDESTAL_UNITS, step, offset)
        print(f"  {corner:9s} step {step:.4f} uA  offset {offset:+.2f} steps  "
              f"5 uA {low:5.1f} ({low * step:4.1f} uA)  15 uA {high:5.1f} ({high * step:4.1f} uA)")
    widths = ", ".join(f"{switch_w_um(2 ** k):g}u" for k in range(BITS))
    print(f"switches bit 0 to {BITS - 1}: w = {widths}, l={SWITCH_L_UM}u, "
          f"{SWITCH_FINGER_UM:g} um fingers, gates at the rails")


# cells/dac.sp is written by `python3 -m sizing.dac --netlist`
def netlist():
    unit = f"w={UNIT_W_UM}u l={UNIT_L_UM}u"
    def switch(units):
        return f"w={switch_w_um(units):g}u l={SWITCH_L_UM}u ng={units}"

    data = " ".join(f"D{k}" for k in reversed(range(BITS)))
    complement = " ".join(f"DB{k}" for k in reversed(range(BITS)))
    lines = [f"* Generated by sizing/dac.py --netlist",
             f".subckt dac INP INN {data} {complement} VDD VSS IREF",
             "",
             "* REFERENCE",
             f"XMREF IREF IREF VSS VSS sg13_lv_nmos w={UNIT_W_UM * REFERENCE_UNITS:g}u l={UNIT_L_UM}u "
             f"ng={REFERENCE_UNITS}  ; {REFERENCE_UNITS} units on {REFERENCE_UNITS * UNIT_A * 1e6:.1f} uA of IREF_DAC"]
    for k in reversed(range(BITS)):
        lines += ["", f"* BIT {k}"]
        note = "  ; one finger a unit, so every group node sits at one voltage" if k == BITS - 1 else ""
        lines += [f"XMSN{k} INN D{k} GROUP{k} VSS sg13_lv_nmos {switch(2 ** k)}{note}",
                  f"XMSV{k} VDD DB{k} GROUP{k} VSS sg13_lv_nmos {switch(2 ** k)}"]
        note = (f"  ; 0.4 uA unit, {UNIT_L_UM:g} um long; its gate area sets the reference settling"
                if k == BITS - 1 else "")
        lines += [f"XMU{k}_{j} GROUP{k} IREF VSS VSS sg13_lv_nmos {unit}{note if j == 0 else ''}"
                  for j in range(2 ** k)]
    lines += ["", "* PEDESTAL",
              f"XMSP INP VDD PEDESTAL VSS sg13_lv_nmos {switch(PEDESTAL_UNITS)}"]
    lines += [f"XMP{j} PEDESTAL IREF VSS VSS sg13_lv_nmos {unit}" for j in range(PEDESTAL_UNITS)]
    lines += ["", "* INP DUMMY SWITCHES",
              "* Held off, they give INP the switch capacitance that INN sees."]
    lines += [f"XMD{k} INP VSS DUMMY{k} VSS sg13_lv_nmos {switch(2 ** k)}" for k in reversed(range(BITS))]
    lines += [f"XMDV{k} VDD VSS DUMMY{k} VSS sg13_lv_nmos {switch(2 ** k)}" for k in reversed(range(BITS))]
    lines += [".ends"]
    print("\n".join(lines))


if __name__ == "__main__":
    if "--netlist" in sys.argv[1:]:
        netlist()
    else:
        report()
