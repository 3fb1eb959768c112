import numpy as np

from model.spice import SimulationError, deck, read_columns, run

STAGES = ["offset", "la1", "la2", "la3", "buffer"]
NODES = [("xrx.xcore.tiap", "xrx.xcore.tian"), ("xrx.xcore.osp", "xrx.xcore.osn"), ("xrx.xcore.la1p", "xrx.xcore.la1n"),
         ("xrx.xcore.la2p", "xrx.xcore.la2n"), ("xrx.xcore.la3p", "xrx.xcore.la3n"), ("outp", "outn")]
CODES = 64


def harness(code, light_ua=10):
    """The receiver as benches/harness/fixed_code.inc places it, with the code from one source.

    The code pins follow the voltage of vselect, through 100 Ohm as in the harness, so that the
    search sets a code with one alter and no reload of the circuit.
    """
    lines = [
        "vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 0.2",
        "xrx inp inn outp outn en trim_clk cmp cmp_en code5 code4 code3 code2 code1 code0 vdd 0 rx",
        "ren en vdd 1k",
        "cphotodiode inp 0 200f",
        "cdummy inn 0 200f",
        "cserdes_p outp 0 100f",
        "cserdes_n outn 0 100f",
        "* TRIM_CLK is held high and CMP_EN low, so the comparator stays in reset.",
        "rclock trim_clk vdd 1k",
        "rcompare cmp_en 0 1k",
        f"vselect select 0 {code}",
        f"ilight inp 0 dc {light_ua}u ac 1",
    ]
    for bit in range(6):
        weight = 2 ** bit
        lines.append(f"rcode{bit} code{bit} code{bit}_source 100")
        lines.append(f"bcode{bit} code{bit}_source 0 v = {{vdd}} * (floor(v(select) / {weight} + 0.5 / {weight})"
                     f" - 2 * floor(v(select) / {2 * weight} + 0.25 / {weight}))")
    return "\n".join(lines) + "\n"


def trim_search(folder, header, netlist, light_ua=10):
    """DAC code of the trim search at the average light, by operating points.

    Each trial bit stays when OUTP lies above OUTN, the comparator's decision in the search. The
    output step of one code is the slope between the two trials nearest the final code.
    """
    body = harness(0, light_ua) + f"""
.control
* The operating point with the extracted TIA needs the shunt at some corners, as in chain_ac.
option rshunt=1e12
save v(outp) v(outn)
let code = 0
let bit = {CODES // 2}
while bit > 0.5
  let trial = code + bit
  alter vselect dc = $&trial
  op
  let difference = v(outp) - v(outn)
  echo "trial_$&trial = $&difference"
  if difference > 0
    let code = trial
  end
  let bit = bit / 2
end
echo "trim_code = $&code"
if code < 0.5
  alter vselect dc = 0
  op
  let difference = v(outp) - v(outn)
  echo "trial_0 = $&difference"
end
.endc
"""
    figures = run(folder, "trim_search", deck("Trim search by operating points", header, netlist, body))
    return search(figures)


def search(figures):
    """Replay the search from its echoed trials; a trial left out is an error."""
    code = 0
    trials = {}
    for bit in (32, 16, 8, 4, 2, 1):
        trial = code + bit
        key = f"trial_{trial}"
        if key not in figures:
            raise SimulationError(f"the trim search has no operating point at code {trial}")
        trials[trial] = figures[key]
        if trials[trial] > 0:
            code = trial
    if code == 0:
        if "trial_0" not in figures:
            raise SimulationError("the trim search ended at code 0 without its operating point")
        trials[0] = figures["trial_0"]
    if figures.get("trim_code") != code:
        raise SimulationError(f"ngspice ended the search at {figures.get('trim_code')}, the replay at {code}")
    nearest = sorted((abs(trial - code), trial) for trial in trials if trial != code)[0][1]
    step = abs(trials[nearest] - trials[code]) / abs(nearest - code)
    return {"code": code, "offset_v": trials[code], "step_v": step}


def sweeps(folder, header, netlist, code, light_ua=10):
    """DC transfer of every stage over the light, the AC transfer of every stage and the noise.

    The light runs from 0 to 20 uA in the eye test, and the sweep goes 5 uA beyond each end.
    """
    probes = " ".join(f"v({p}) v({n})" for p, n in NODES)
    differences = "\n".join(f"let stage{k} = v({p}) - v({n})" for k, (p, n) in enumerate(NODES))
    vectors = " ".join(f"stage{k}" for k in range(len(NODES)))
    body = harness(code, light_ua) + f"""
.control
option rshunt=1e12

* OUTPUT NOISE FROM 1 MHZ TO 20 GHZ
* It runs first, because a save list would leave the noise analysis nothing to store.
noise v(outp, outn) ilight dec 20 1meg 20g
setplot noise2
let onoise_v = onoise_total
echo "onoise_v = $&onoise_v"

* DC TRANSFER
save {probes}
dc ilight -5u 25u 0.5u
{differences}
wrdata dc_sweep.txt {vectors}

* AC TRANSFER
ac dec 40 10meg 30g
{differences}
wrdata ac_sweep.txt {vectors}
.endc
"""
    figures = run(folder, "block_sweeps", deck("Stage transfers and noise", header, netlist, body),
                  ["dc_sweep.txt", "ac_sweep.txt"])
    if "onoise_v" not in figures:
        raise SimulationError("the noise analysis printed no output noise")
    light, dc = read_columns(folder / "dc_sweep.txt", len(NODES))
    frequency, ac = read_columns(folder / "ac_sweep.txt", len(NODES), complex_values=True)
    return {"light_a": light, "dc": dc, "frequency_hz": frequency,
            "ac": ac, "onoise_v": figures["onoise_v"]}
