import subprocess
import sys

from measure.eye import eye, read_stimulus, read_wave
from model.bench import model
from model.blocks import SimulationError
from model.spice import ROOT, command, deck, environment, run

START_NS = 5
TAIL_NS = 3


def transient(folder, header, netlist, code):
    """The link's data phase on the whole receiver, from its operating point at a fixed code.

    The loads and sources are those of the link bench after its search: EN high, TRIM_CLK
    stopped low, the light at its average until the first bit.
    """
    stimulus = folder / "agreement_prbs7.inc"
    with open(stimulus, "w") as handle:
        status = subprocess.run([sys.executable, "-m", "measure.prbs", "--start-ns", str(START_NS)],
                                cwd=ROOT, stdout=handle).returncode
    if status != 0:
        raise SimulationError("measure.prbs could not write the stimulus")
    bits, start_s, unit_s = read_stimulus(stimulus)
    stop_ns = (start_s + len(bits) * unit_s) * 1e9 + TAIL_NS
    lines = [
        f".include {stimulus}",
        "vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 0.2",
        "xrx inp inn outp outn en trim_clk cmp cmp_en code5 code4 code3 code2 code1 code0 vdd 0 rx",
        "venable en_source 0 {vdd}",
        "ren en en_source 1k",
        "cphotodiode inp 0 200f",
        "cdummy inn 0 200f",
        "cserdes_p outp 0 100f",
        "cserdes_n outn 0 100f",
        "vclock trim_clk_source 0 0",
        "rclock trim_clk trim_clk_source 50",
        "rcompare cmp_en 0 1k",
    ]
    for bit in range(6):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vcode{bit} code{bit} 0 {level}")
    body = "\n".join(lines) + f"""
.control
option rshunt=1e12
save v(outp) v(outn)
* The step ceiling is 20 ps. At typ the link's 1 ns ceiling gave 222.3 mV in this deck against
* 233.3 mV with 20 ps, while the link bench itself gave 231.3 mV.
tran 100p {stop_ns:.1f}n 0 20p
let vdiff = v(outp) - v(outn)
wrdata agreement_out.txt vdiff
.endc
"""
    run(folder, "agreement_link", deck("Link data phase at a fixed code", header, netlist, body),
        ["agreement_out.txt"])
    time, volts = read_wave(folder / "agreement_out.txt")
    return eye(time, volts, bits, start_s, unit_s)


def error_pct(model_mv, transistor_mv):
    if transistor_mv <= 0:
        raise ValueError(f"the transistors' eye is closed ({transistor_mv:.4g} mV), so no error can be taken")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def work():
    folder, header, netlist = environment()
    figures, *_ = model(folder, header, netlist)
    measured = transient(folder, header, netlist, int(figures["trim_code"]))
    return {
        "eye_error_pct": error_pct(figures["eye_mv"], measured["eye_mv"]),
        "eye_model_mv": figures["eye_mv"],
        "eye_transistors_mv": measured["eye_mv"],
        "bit_errors": measured["bit_errors"],
        "trim_code": figures["trim_code"],
    }


if __name__ == "__main__":
    sys.exit(command("agreement", work))
