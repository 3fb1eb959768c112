Chain tails
===========

Every stage of the chain behind the TIA (offset stage, LA1, LA2, LA3 and the buffer) is a
source-coupled pair on rppd loads with one tail. The four cells share one tail scheme, and each
cell keeps only its own sizes and their reasons.

Scheme
------

- The tail XMT (L = 1 um) sits on an EN footer XMTF and takes its gate from the node GATE.
- A replica of the pair and tail (XMRA, XMRB, XMRT and its footer XMRTF) has the stage's inputs on
  its gates, so its source, and with it the replica tail's V_DS, follows the tail's. The replica
  tail carries 1/50 (LA2, LA3) or 1/100 of the tail's current at the same density.
- The replica current returns through a small PMOS mirror (XMPR, XMPM with the cascode XMPC) onto
  the diode XMD. The sink XMS, at half the current of XMD and 4 um long, pulls it from the stage's
  bias pin IB, which the bias cell feeds with 10.6 uA at typ (22 % PTAT/R and 78 % V_GS/R).
- In the receiver IB and GATE are one node. cells/rx.sp joins them when it instantiates rx_core,
  as it joins the TIA's feedback pins to its inputs, so that chain_loop can break each loop there.

The loop holds the replica current at twice the bias current, so the tail current does not follow
the supply at DC although every stage's input common mode, and with it the tail's V_DS, is
VDD - I·R/2 of the stage before.

Why the loop is slow
--------------------

A supply step moves every tail's drain at once, within the 1 ns edge, and no loop can follow
within a bit. What the eye sees is the tail current in the first tens of nanoseconds. We probed
it with a one-off fixed-code run of the receiver at slow_cold (code 31, 10 uA average light,
PRBS7 at 20 uA pp from the operating point, 20 ps step ceiling), with the supply stepped from
1.08 to 1.13 V with 1 ns edges and back 35 ns later:

============================================  ============  ==============
Tails                                          clean eye, mV  stepped eye, mV
============================================  ============  ==============
Landed loop (42 uA pins, 80 um by 2 um mirror)  179.4         141.7
Landed loop, 200 pF on each tail gate           180.4         178.1
Landed loop, 20 pF on each tail gate            179.5         167.5
Landed loop, return mirror held (loop frozen)   182.5         171.0
Slow loop of this note, before the footers      183.1         169.9
============================================  ============  ==============

- A 20 mV step lifted the LA2 tail by 3.2 % at once. Its V_DS rose 11 mV, which at gm/ID 23 and
  gds/ID 0.86 /V gives about 1 %. The rest came from the gate, which rose 1 mV through the tail's
  gate-drain capacitance.
- The landed loop then pulled the gate back over about 40 ns and overshot, and that reaction
  cost more of the eye than the step itself. A still gate recovers almost the whole eye, so the
  output resistance of the tail matters little here and a cascode is not needed.
- The loop's transconductance is gm/ID of the replica times the bias pin's current, whatever the
  replica's size. The bias pins therefore carry a quarter of their former 42 uA, and the return
  mirror is a sixteenth of its former gate area, which moves its pole far above the crossover.
  The loops now cross over at 1.5 to 3.8 MHz with 87 to 90 degrees of margin at typ (chain_loop).
  By a hand estimate the landed LA2 loop crossed over near 40 MHz with the mirror's pole near
  12 MHz, which fits the ringing seen in the design review.
- The bias pin also slews the tail gate at power-up. The tails restart within about 0.5 us of EN
  (restart_outputs), inside the trim logic's wait of 1.1 to 1.2 us.

EN footers
----------

With EN low the tail gates are pulled to VSS, but 8 mm of tail width leaked about 300 uA at ff,
105 C and 1.32 V (296.6 and 328.8 uA in the startup bench at 1.32 and 1.08 V), above the 250 uA
power-down limit. Each tail and its replica now sit on an NMOS footer driven by EN, 800 um at
L = 0.13 um (1600 um for the offset stage). Off, the footer stacks under the tail and the leakage
of the whole receiver falls to 34 uA in an operating point at the same point. On, it drops 1 to
2 mV, which the tail margin row counts: the margin is taken from the footer's drain.

We first split each tail into two stacked halves with one gate, which cut the leakage to 131 uA
but cost 25 mV of tail margin at slow_hot (see Design failures).
