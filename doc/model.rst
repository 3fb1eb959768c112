Receiver model
==============

The model in ``model/`` predicts the vertical eye and the BER of the receiver from block
simulations at one corner. Each block is fitted from its own sweeps inside the whole receiver,
loaded by its next stage, at the DAC code that the trim search finds at that corner. The model
then runs the PRBS7 pattern through the fitted chain and measures its eye with the link bench's
own eye code (``measure/eye.py``).

Equations
---------

The photocurrent ``i(t)`` passes through the TIA and five stages (offset stage, LA1, LA2, LA3
and buffer).

- The TIA is linear. Its differential output is ``v0 = Z(s) (i - I0)``, where ``Z(s)`` is its
  transimpedance with its fitted poles and zero, and ``I0`` is the light at which its output
  crosses zero at the trimmed code.
- Each stage ``k`` is a limiter followed by its poles:
  ``vk = Hk(s) [Lk tanh(gk (vk-1 - xk) / Lk)]``, with ``Hk(0) = 1``. ``gk`` is the stage's
  small-signal gain, ``Lk`` its output limit and ``xk`` its input offset.
- Each response is ``gain (1 - s/z1) ... / ((1 - s/p1)(1 - s/p2) ...)``. Its time response is the
  sum of one first-order section a pole, each stepped exactly for an input that is linear between
  samples (5 ps apart), so a waveform is the superposition of the sections' ramp responses.
- The eye is that of ``measure.eye`` on the predicted output: every bit is sliced at the phase
  with the fewest errors and then the widest opening, and the eye is the lowest one less the
  highest zero.
- The BER takes the level nearest the threshold (0 V) at that phase, at 10 uA peak to peak,
  less one DAC step at the output for the residual offset after trim, against the output noise:
  ``Q = (worst level - one DAC step) / onoise`` and ``BER = erfc(Q / sqrt(2)) / 2``. Since the
  level and the noise are both taken at the output, Q is the same as the input-referred level
  against the input-referred noise.

Parameters
----------

Every parameter comes from ngspice runs that the bench makes at the corner, through the header
and the netlist that signoff supplies (kit models, corner, temperature, supply, the extracted
TIA). The receiver is placed as ``benches/harness/fixed_code.inc`` places it: 0.2 Ohm supply,
200 fF on each input, 100 fF SerDes loads, EN through 1 kOhm and TRIM_CLK held high.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - DAC code
     - Six operating points at 10 uA of light, one a trial bit, keeping a bit when OUTP lies
       above OUTN, as the trim search does
   * - One DAC step at the output
     - The slope between the final code and the nearest other trial
   * - ``Z(s)``, ``Hk(s)``
     - AC sweep of the receiver from 10 MHz to 30 GHz. Each stage's response is the ratio of its
       output to its input. The gain is the value at 10 MHz, and the poles and zero are fitted
       up to 10 GHz (below)
   * - ``I0``, ``gk``, ``Lk``, ``xk``
     - DC sweep of the light from -5 to 25 uA. ``I0`` comes from a straight line through the
       TIA's output, and the stages' values from a tanh fit of each stage's output against its
       input
   * - Output noise
     - ``.noise`` of the output from 1 MHz to 20 GHz, as in the noise bench. The input-referred
       figure divides it by the chain's gain at 100 MHz

The pole and zero fit is linear in the coefficients of ``gain N(s) - H(s) D(s) = 0`` and is
reweighted a few times by ``|H| / |D|`` (Sanathanan and Koerner). Each block takes the stable fit
of least error among 3 poles with 1 zero, 2 with 1, 2 poles and 1 pole. An all-pole fit could
not follow the TIA, whose negcap cell gives it a dip near 1 GHz and a peak near 1.5 GHz; with
one zero the TIA is followed within 0.4 dB up to 3 GHz and every stage within 0.1 dB up to
10 GHz at typ. The bench prints both errors (tia_fit_error_db, stage_fit_error_db).

Offset
------

The model uses the offset after trim. At the nominal circuit the eye includes the offset left at
the searched code (offset_after_trim_mv). With mismatch the search leaves at most about one DAC
step, and the BER takes away one whole step from the worst level. The spread before trim is not
used: it is 2.55 uA sigma input-referred at typ (Input-referred offset, Record), which the
search removes.

What the model leaves out
-------------------------

- Noise of clocked circuits (the comparator, the code drivers) and of the bias. The noise is the
  stationary output noise of ``.noise`` with the comparator in reset.
- Supply and substrate coupling, and the supply's own noise.
- Pattern-dependent offset. The limiters and filters carry the pattern's memory within the
  chain, but no slow drift of the bias or of the tail loops with the pattern's mean.
- Mismatch in the eye. The eye is that of the nominal circuit at its own code. Mismatch enters
  the BER only as one DAC step of residual offset.
- Timing jitter and the slicer. The BER is vertical only, at the best phase.
- Nonlinearity of the TIA and any stage's memory of large signals other than its tanh.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Prints
   * - model
     - ``python3 -m model.bench``
     - eye_mv, ber, q and the parameters; writes ``ber_curve.csv`` (BER from 2 to 20 uA peak to
       peak) and ``eye_curve.csv`` (the envelopes of the ones and of the zeros over one unit
       interval about the slicing instant) in its run folder
   * - agreement
     - ``python3 -m model.agreement``
     - eye_error_pct, eye_model_mv, eye_transistors_mv

The agreement bench runs the model and then the link's data phase on the whole receiver: the
PRBS7 stimulus of ``measure.prbs`` at 20 uA peak to peak and 10 uA average, from 5 ns, on
``cells/rx.sp`` with the link's loads, EN high, TRIM_CLK and CMP_EN held low as after the search, and
the code pins held at the model's searched code. The transient starts from the operating point
with a 20 ps step ceiling, and its eye is measured with ``measure.eye`` as in the link bench. It
thus skips the 2.2 us of power-up and search that the link bench simulates.

Either bench exits non-zero, with no figure, when an ngspice run fails, writes no output, prints
a value that is not a number, or when a fit or the eye measurement fails.

Results
-------

The model figures come from one run of
``signoff sim signoff/receiver.toml model --corner typ,slow_hot,slow_cold,fast_cold`` at commit
6e26408, and the agreement figures from one run of the same command with the agreement bench at
commit 0d3a89e (the model's code is the same in both). Every block is the schematic but the TIA,
which is its C-only extraction. The CI run on commit bcfae78 (a clean clone, the run of the
README's results table) gave the same eyes, BERs and agreements at all four corners.

.. list-table:: Model
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Eye, PRBS7 20 uA pp, mV (eye_mv)
     - 236.6
     - 218.2
     - 185.5
     - 226.0
   * - BER at 10 uA pp (ber)
     - 2.0e-25
     - 3.5e-17
     - 1.1e-26
     - 4.8e-31
   * - Q at 10 uA pp
     - 10.4
     - 8.3
     - 10.6
     - 11.5
   * - Code of the search
     - 30
     - 31
     - 30
     - 28
   * - Output offset at that code, mV
     - 0.50
     - 2.51
     - 2.28
     - 2.92
   * - One DAC step at the output, mV
     - 5.85
     - 5.39
     - 5.11
     - 5.67
   * - TIA transimpedance, dBOhm
     - 61.79
     - 62.00
     - 62.43
     - 61.28
   * - TIA bandwidth of the fit, GHz
     - 2.21
     - 1.83
     - 1.95
     - 2.56
   * - Chain gain at 100 MHz, dBOhm
     - 82.89
     - 82.62
     - 81.82
     - 82.09
   * - Input-referred noise, uA rms
     - 0.40
     - 0.44
     - 0.33
     - 0.36
   * - Buffer limit, mV
     - 286
     - 320
     - 210
     - 265
   * - TIA fit error to 3 GHz, dB
     - 0.36
     - 0.57
     - 0.45
     - 0.21
   * - Largest stage fit error to 10 GHz, dB
     - 0.08
     - 0.11
     - 0.14
     - 0.07

.. list-table:: Agreement with the transistors
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Model eye, mV
     - 236.6
     - 218.2
     - 185.5
     - 226.0
   * - Transistor eye at the fixed code, mV
     - 233.3
     - 213.3
     - 179.4
     - 225.7
   * - Error, % (eye_error_pct)
     - 1.4
     - 2.3
     - 3.4
     - 0.1

The model's eye lies above the transistors' at every corner, by 0.3 to 6.1 mV.

The transient at a fixed code was checked once against the link bench at typ. A run of
``signoff sim signoff/receiver.toml link --corner typ`` at commit af2148e (the circuit is the same
at both commits) gave 231.3 mV at code 30, against 233.3 mV here, so the two transients differ by
0.9 %. The first version of the agreement bench used the link's 1 ns step ceiling and gave
222.3 mV at typ, 3.9 % under the link. With a 20 ps ceiling and otherwise the same deck it gave
233.3 mV, and with TRIM_CLK held high in place of low 221.5 mV at 1 ns, so the difference came
from the step ceiling and not from the comparator's state.

CPU time
--------

signoff ran two corners at a time in both runs. The model bench took 237 CPU seconds for the
four corners, about 1 minute a corner, and the agreement bench 632 CPU seconds, about 2.6
minutes a corner. The agreement's transient alone took 96 CPU seconds at typ. In each bench the
six operating points of the search take about 36 CPU seconds at typ, because each needs about
900 Newton iterations with gmin stepping.

Planted fault
-------------

``tests/faults/la_tail_dropped_zero.patch`` types the tail of LA2 and LA3 (``cells/la_stage.sp``)
at w=80u in place of w=800u. Applied to a copy of the project, the model bench at slow_cold gave
an eye of 2.5 mV (LA2 and LA3 at -13.0 and -13.4 dB), against 185.5 mV without it. In
``signoff run signoff/receiver.toml --only faults`` at commit 0d3a89e the patched copy missed
model_eye at all four corners, with eyes from 2.5 to 6.4 mV. The CI run on commit bcfae78
caught it, with the other two planted faults of the receiver.
