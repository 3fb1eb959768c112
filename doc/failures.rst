Design failures
===============

Each entry is a failure met while the receiver was designed, with its cause and its fix. The run
that showed it is named where it is a bench of the project.

TIA and negative-capacitance cell
---------------------------------

Negcap tails in triode
   The first negcap cell had an L = 0.3 um, 12 um pair on 16 um tails. At slow_hot its tails had
   V_DS - V_DS,sat of -123 mV, so the cross-coupled pair gained DC gain and inflated the TIA's
   apparent gain to 8.2 against 6.2 (tia_op at slow_hot). Wider tails (64 um), a 20 um pair and a
   higher common mode from the source resistor brought the margin to +51 mV.

PMOS loads without headroom at slow_hot
   PMOS load sources at L = 0.2 um kept only 67 mV of V_SD margin at slow_hot, which left no room
   to raise the common mode. At L = 0.13 um the margin grew to 136 mV but A fell to 4.2. A larger
   R_D (3.7 kOhm), 13 load units and a 36 um pair brought A back to 4.8 (tia_op at slow_hot).

Neutralising capacitors raised the peaking
   Cross-coupled 14 fF cap_cmim neutralising capacitors raised the TIA peaking to 1.9 dB at
   slow_cold and lowered its bandwidth (tia_ac), so they were removed.

Offset stage loaded the TIA twice as much as budgeted
   The TIA was sized against 60 fF of offset-stage input per output, but the stage first drawn
   (110 um by 0.3 um, 33 um2) held the TIA at 1.46 GHz at typ in tia_ac. Even at 10 um2 an .ac of
   the real stage gives 110 fF at slow_hot, because the estimate left out the gate overlaps and the
   Miller term of its crossed drains. The pair is now 50 um by 0.2 um, and the TIA gets its
   bandwidth from a lower R_D and a stronger negcap cell (next entries).

Negcap pair at short L starved its tails
   A negcap pair at L = 0.13 or 0.16 um gained bandwidth but left its tails 9 to 51 mV above
   V_DS,sat at slow_hot, because its V_GS is 0.1 to 0.14 V higher than at 0.3 um (headroom). The pair
   is now at L = 0.2 um on tails twice as wide.

Lower R_D pulled the common mode down
   Lowering R_D to 1.6 kOhm, which damps the slow_cold peaking that a stronger negcap brings,
   dropped the slow_hot output common mode to 0.766 V and with it the offset stage's tail margin.
   A shorter source resistor restored 0.782 V.

Offset stage, LA and buffer
---------------------------

LA poles set by gate overlap
   With L = 0.2 um pairs 40 um wide, the LA2 pole was 3.5 GHz, because the gate overlap and the
   Miller term dominate the node (chain_dev at typ). L = 0.13 um pairs 30 um wide raised it to
   5.3 GHz, still short of the 7 GHz budget.

Tail mirrors in weak inversion
   With L = 0.5 um tails in weak inversion the mirrors lost 9 % at slow_cold and gained 15 % at
   fast_cold, because the diode's V_DS differs from the tail's (chain_dev). L = 1 um tails cut the
   slow_cold error to about -5 % and recovered about 1 dB of chain gain there.

Buffer tail on the LA3 common mode
   A buffer pair at L = 0.13 um left its tail 9 to 40 mV of margin at slow_hot. L = 0.15 um, for a
   lower V_GS, gave 65 mV (chain_dev at slow_hot).

Tail loop with a cascode gate on the replica's source
   The first replica loop took the cascode gate of its PMOS return mirror from the replica's
   source. That node follows the input common mode, which in the offset stage is the TIA's and moves
   only 0.09 V over the supply, so the mirror's V_SD moved 0.13 V and the offset stage's ratio fell
   1.1 % from 1.08 to 1.32 V (one-off operating-point listing at typ, -40 C). A follower one V_GS
   below the replica's drain now sets the cascode gate, and every stage stays within 0.6 %.

Tail loop latched during the supply ramp
   At slow_cold the startup bench drew 29.6 mA after the ramp, with the tail gates at VDD. While
   the replica was still off, the follower node of the return cascode charged high, the cascode
   stayed off once the bias came up, and the loop drove the tail gate to the rail. The follower's
   bias now comes from the tail gate itself, so a high tail gate pulls that node down again.

Bias, DAC and comparator
------------------------

NMOS sink output high by DIBL
   IBP_TIA read 49 uA for 40 uA when mirrored straight from the beta-multiplier's diode, which sits
   at 0.3 V while the pin sits at 0.6 V (startup). A low-voltage cascoded sink with its own
   reference gives 41 uA at typ.

DAC MSB step low
   The MSB step was 0.23 uA against a 0.41 uA LSB, because a 0.3 um MSB switch dropped 0.29 V at
   12.8 uA and starved its sinks (dac_dc). Switch widths now scale with the group current above
   four units.

Comparator hysteresis from its latch
   Q did not follow +/-1 mV, because a NAND latch loaded the StrongARM nodes unequally depending
   on its state (comparator_dev). Inverters now isolate a NOR latch.

Comparator input kick
   The tail's 1 V drop at each decision kicked the filtered gates down by 0.66 V through the pair's
   0.5 pF (comparator_dev). MIM capacitors of 2 pF now hold the gates, with the filter resistor cut
   to 2 kOhm to keep tau within 7 ns.

Comparator offset set by its latch
   The first comparator's offset sigma was about 15 mV (comparator_offset, typ). Its hard tail
   switch left the pair at about 0.6 V of overdrive, and the pair's channel charge kicked the bare
   drain nodes above VDD, so the pair had a gain near 1 and the 4u/0.13u latch NMOS, with the
   kit's 2 nm length mismatch, set the offset. A current-limiting tail (pair at gm/ID 11), 0.6 pF on
   X1 and X2 and 24u/1u latch devices give 0.65 mV over 30 samples at typ.

A long and narrow latch made it worse
   A 2u/4u latch gave 2.9 mV sigma with a 2.6 mV mean, because the latch's share goes as its
   threshold mismatch times its gm/ID. The latch stays wide at L = 1 um.

Comparator offset bench at a fixed common mode
   The offset bench held the input common mode at 1.08 V, which is the whole supply at the slow
   corners, and five samples at slow_hot gave 1.4 mV sigma. At VDD - 0.12 V, where the buffer
   output sits, the same samples give 0.95 mV.

Comparator too slow for a 20 MHz bench
   With a 1u/1u tail, resolving 1 mV took 28 ns at slow_hot, longer than the evaluation phase of the
   20 MHz offset bench. A 2u tail resolves in 15 ns.

Core that sat at a third operating point
   With M1 cascoded and the PMOS cascode gate fed from a copy of the core current, the operating
   point found 11 to 25 uA instead of 33 uA at typ, with M1's cascode in triode, the PMOS mains at
   7 mV and the start-up kick half on (one-off listing of the bias over the corners and the range).
   M1 is now a plain diode, the PMOS cascode gate follows MIRROR through an NMOS follower, and the
   kick lifts BASE and SHIELD from the supply instead of bridging MIRROR to BASE.

Device fingers that did not match
   M1 drawn as one 40 um finger against M2's 5 um fingers gave 11 uA instead of 32 uA in the core
   (same listing at typ). Matched devices of the bias now share one finger width.

Cascode gate fed from the supply
   SHIELD fed through an rppd from VDD moved 86 mV over the supply and took M2's V_DS with it, so
   the core moved 5 % from 1.08 to 1.32 V (same listing). A PMOS follower from BASE cut that to 0.7 %
   but left M2 in triode at fast_cold and 105 C, since both its terms fall with temperature. SHIELD
   is again V_GS plus a PTAT drop from the core, with a small supply-fed share and the kick to keep
   it off zero.

Constant-gm core for the process trend
   A beta multiplier in moderate inversion (K = 2, L = 0.5 um) was tried to give the chain more
   process spread than PTAT/R. Its small I*R made it move 1 to 1.7 % over the supply, and its law
   followed the V_DS of M1 and M2 more than R (same listing). It was reverted.

IBP_TIA sink behind a plain cascode
   The TIA's diode on IBP_TIA sits a PMOS V_SG below VDD, so the sink's drain follows the supply,
   and its cascode alone let IBP_TIA move 1.2 % (1.7 % at slow_hot) from 1.08 to 1.32 V. A gain
   stage that drives both the reference and the output cascode moved the reference instead. A
   small amplifier now holds the output's tail at the reference's V_DS, with the reference cascode
   on its own bias, and IBP_TIA moves under 1 %.

TIA bias too high at the hot corners
   With the TIA on the cascoded PTAT core alone, IBP_TIA at slow_hot was 12 % above the old core's,
   which was low there because it followed the supply. The TIA's load margin fell from 59 to 39 mV
   (headroom at slow_hot) and tia_ac gave 1.843 GHz against 1.876 GHz. The TIA outputs now take 20 %
   V_GS/R, which brings the load margin back to 53 mV.

Whole receiver
--------------

Trim logic never left the unknown state
   In the first link run the search never started and TRIM_DONE stayed low. TRIM_CLK only began at
   0.5 us, after RST_N had risen, and Icarus saw no edge on RST_N (it starts low), so the
   registers were never reset and stayed unknown. The bench clock now runs from 100 ns, so the
   asynchronous reset is seen at the first clock edge while RST_N is low.

Chain gain low at slow_cold
   chain_ac gave 76.9 dBOhm at slow_cold against 82.3 dBOhm at typ, each stage after the TIA
   losing about 1.2 dB. The beta-multiplier's reference fell to 25 uA at slow_cold, 0.63 times
   its typical value, while the pairs sit in moderate inversion where gm/ID does not rise as 1/T.
   A constant-gm core at the pairs' current density was tried first and made the spread worse
   (76.3 to 82.5 dBOhm), since the offset stage and the buffer do not track an L = 0.13 um core and
   the tail mirrors add about 5 % that follows VDD. The chain tails now take 78 % of a cascoded
   PTAT/R core and 22 % of V_GS/R, on 2 um long mirrors, and chain_ac holds 81.1 to 81.9 dBOhm
   over the four corners.

Input-referred offset twice the budget
   A 300-sample run of offset_dc at typ gave 5.5 uA of input-referred offset sigma against the
   plan's 2.5 uA. Mismatch switched on one block at a time showed the TIA pair and the short-L LA
   pairs far above their area's share. The kit draws a 2 nm length mismatch once a device,
   whatever its width, and at L = 0.13 um that alone is 2.3 mV of V_GS a device. The pairs and the
   TIA's PMOS sources are now split into two-finger devices, the finger groups of their layout,
   which brought 24 samples from 5.2 to 3.9 uA for about 0.13 GHz of TIA bandwidth at slow_hot.

Chain gain follows the supply
   At the crossings of the supply range, chain_ac gave 84.19 dBOhm and a 7.07 mV DAC step at
   slow_cold with 1.32 V, and 79.96 dBOhm at typ and 78.31 dBOhm at fast_cold with 1.08 V. The 2 um
   tail mirrors gain 10 % of current from 1.08 to 1.32 V, because the tail's V_DS follows the supply
   while the diode's does not, and a longer L does not lower that slope. A mirror held at the
   tail's V_DS by a replica of the pair cut the supply term from 3.3 to 2.1 dB, but dropped
   fast_cold to 79.0 dBOhm, since the mirror error had been adding current at the fast corner. It
   was reverted, and the crossings stay open until the tail bias follows the process corner.

Chain gain over process once the supply term was gone
   With flat tails, the 78/22 mix of PTAT/R and V_GS/R left chain_ac 2.4 dB off at the slow and fast
   corners in opposite directions (chain_ac with the chain pins scaled, nine process and temperature
   points at 1.08 and 1.32 V): slow needs about 8 % less current and fast 8 % more, since R_F and the
   loads follow the rppd corner and no mix of two 1/R currents follows it further. The stages' return
   sink is now 4 um long against a 1 um diode. The long device is relatively stronger at slow and
   weaker at fast, so for one pin current the tail falls at slow and rises at fast, which adds the
   missing process trend. The pins then take 22 % PTAT/R and 78 % V_GS/R, and chain_ac gives 80.84
   to 82.70 dBOhm over the four corners and every supply and temperature crossing.
