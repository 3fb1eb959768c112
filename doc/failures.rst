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

Stronger negcap peaks at slow_cold
   With the pre-layout allowance (10 fF on each input, 15 fF on each output), tia_ac gave
   1.756 GHz at slow_hot. A 7.5 um C1 raised slow_hot to 1.90 GHz but peaked the TIA by 0.85 dB
   at slow_cold, and 8.5 um by 2.5 dB. At slow_cold the pair runs at gm/ID 14 with its PMOS
   sources well in saturation, so its gain is 4.96 against 4.08 at slow_hot, where the sources sit
   60 mV above V_SD,sat. C1 is now 7 um (75 fF), which gives 1.87 GHz at slow_hot with the
   allowance and 0.74 dB of TIA peaking at slow_cold, while the chain's peaking stays at 0.39 dB.

Flat negcap current moved the peaking to the hot corner
   Feeding the negcap tails from the V_GS/R branch instead of the PTAT core took the slow_cold
   peaking from 0.85 to 0.58 dB, but slow_hot fell to 1.86 GHz, and a larger C1 that restored
   2.0 GHz at slow_hot peaked another corner by 2.8 dB (tia_ac with the allowance, four corners).
   The negcap stays on the PTAT core.

Cascoded TIA pair starved its PMOS sources
   An NMOS cascode on the input pair, its gate from a replica of the pair and R_S, was meant to
   remove the pair's Miller capacitance. The output common mode rose to 0.83 V at slow_hot, the
   PMOS sources kept only 8 to 23 mV above V_SD,sat, and the bandwidth fell to 1.26 to 1.82 GHz
   over the corners (tia_ac with the allowance). The output node, whose capacitance the negcap
   already cancels, is where the bandwidth is decided, so the Miller charge taken off the input
   is not worth the headroom at 1.08 V.

Wider PMOS sources cost more than their headroom gave
   PMOS sources at 4 and 5 um a unit instead of 3 um held 74 to 84 mV above V_SD,sat at
   slow_hot, but their drain capacitance took the bandwidth there from 1.82 to 1.77 and 1.73 GHz.

A longer input pair trades offset for bandwidth
   With mismatch on the TIA pair alone, offset_dc over 30 samples at typ gave 2.51 uA of
   input-referred sigma at L = 0.13 um, 1.86 uA at L = 0.2 um with the same width and 1.09 uA at
   L = 0.26 um and twice the width. At L = 0.2 um the output common mode fell to 0.75 V at
   slow_hot and the bandwidth with the allowance to 1.78 GHz with 0.8 dB of peaking, below the
   specification's 1.8 GHz before any wiring is drawn. The pair stays at L = 0.13 um.

TIA layout
----------

Output wiring of the first layout
   The first drawn TIA passed DRC and LVS but reached only 1.75 GHz at slow_hot and 1.77 GHz at
   slow_cold (tia_alone on the extracted TIA, against 1.90 and 1.96 GHz on the schematic). Each
   output carried 38 fF of wiring, 13 fF of it to the other output. The PMOS rows were
   interleaved, so OUTP and OUTN tracks ran side by side over them, the two Metal4 output buses
   ran 0.7 um apart for 40 um, and the input pair's gate track ran over the bars of the other
   input. The PMOS sources are now mirrored with one drain net a row, every gate track lies
   beyond the bars, signal wires are 0.2 um wide with no via pads where a crossing wire encloses
   the via, and the buses are 1.2 um apart over about half the length. Each output now carries
   26 fF, 4.5 fF of it to the other, and the TIA reaches 1.85 GHz at slow_hot and 1.86 GHz at
   slow_cold. Widening the wires to 0.3 um alone cost 20 MHz at slow_hot.

Negcap source wiring raises the peaking
   SP and SN each carry 27 fF of extracted wiring, 19 fF of it to VSS, mostly along the 56 um tail
   rows. This capacitance acts like a larger C1. On the schematic, 19 fF from each source node to
   ground raised tia_alone from 1.90 to 1.97 GHz at slow_hot and its peaking from 0.14 to 0.55 dB
   at slow_cold. The extracted TIA peaks 0.83 dB at slow_cold against 0.14 dB on the schematic.
   The layout keeps this wiring, and C1 is the value to trim if the chain's peaking needs it.

First DRC runs of the layout
   The kit's deck found five kinds of error, each fixed in the script:

   - pSD.b, because each PMOS PCell draws its own pSD and neighbours 0.5 um apart left 0.14 um
     gaps. One pSD rectangle now covers each PMOS row.
   - NBL.b, because every ntap1 PCell draws nBuLay. The ntap tiles are now 2 um apart.
   - M1.b, where a dummy's or diode's strips were tied up to a gate bar that stopped 0.025 um
     short of them. The bar's Metal1 now reaches over every tied strip.
   - M2.b and M3.b, where 0.29 um via pads on 0.2 um wires left notches. Vias on wire crossings
     take no pads.
   - M2.c and V2.c, where track positions off the 5 nm grid lost the 0.005 um enclosure after
     snapping. Track, trunk and bus positions are snapped before any via is placed.

LVS needs the negcap schematic
   The first LVS run stopped because cells/tia.sp instantiates negcap without defining it. The
   configuration lists negcap as a cell with an empty layout key, so its schematic is read while
   its devices stay inside the TIA's layout.

Tail row shorter than the core
   A trial table with six pair groups at L = 0.2 um, a 48-finger tail, split negcap groups and
   other resistor, XRS and C1 sizes failed LVS. The tail row, placed from x = 0.5 um, ended short
   of the negcap column and the capacitor, whose trunks then met no rail, and the resistor row's
   height came from its last resistor only. The tail row is now centred on the core with its rails
   spanning both, and the row height is the tallest resistor's. The trial then passed DRC and LVS
   against a matching schematic on a throwaway configuration.

Negcap source shorted to VSS by the larger capacitor
   With C1 at 9.5u the layout failed LVS with SP merged into VSS. The top plate's second Metal3
   strap sat 1.5 um inside the plate's right edge and the diode's VSS trunk at the diode's right
   end, and on the larger plate the two overlapped. The capacitor column now follows the
   capacitor's size. The capacitor starts 1.9 um past the negcap row's last strip with the diode
   centred under it, one SP and one SN trunk run 1.5 and 2.5 um inside its left edge, and the
   bias and VSS trunks stay over the diode's right half. The negcap rows' source tracks run on
   to these two trunks, so no source trunk crosses the negcap rows any more. A table edit alone
   then passed DRC and LVS for C1 of 8u, 9u, 10u and 11u with R_S of 2.5u, 2.8u and 3.5u, each
   against a throwaway copy of the schematic.

Output wiring of the reworked TIA
   Once LVS passed, each output carried 27.4 fF of wiring, 7.5 fF of it to the other output, each
   input 10.0 fF, and tia_alone reached 1.807 GHz at slow_hot. Magic couples facing edges of one
   metal up to 8 um apart, by about 41 aF/um divided by the spacing in um on Metal2, so every
   track that ran the length of its row beside another signal added up. The negcap and input gate
   tracks were 0.4 um apart, the crossing output trunks 0.3 um, and the two input trunks ran
   0.4 um apart across the whole core. Tracks now stop at their last tap or trunk, each trunk sits
   between the taps of its net, signal gate tracks are 1.2 um apart with the dummies' track last,
   crossing trunks are 1 um apart, the input trunks two devices apart and the output buses 1.8 um
   apart. Each output now carries 21.2 fF, 3.6 fF of it to the other, and each input 5.6 fF.
   Moving the buses further apart cost more in longer crossing trunks than it saved.

Negcap source wiring of the reworked TIA
   SP and SN carried 18.7 and 19.4 fF of wiring to VSS, most of it along the 57 um tail rows, where
   the drain track ran 0.6 um from a 0.6 um VSS source track and 1.1 um from the tap rail. The
   tail's sources now run up in Metal1 into a Metal1 strip along the taps, so the drain track has
   no VSS track beside it, and the tail's gate bar meets Metal2 only at the bias trunk. SP and SN
   now carry 14.3 and 15.0 fF to VSS and 4.9 and 5.7 fF to IBN. SN also carries the bottom plate,
   which lies over the diode and the bias trunk. Moving the bias and VSS trunks out from under it
   took only 0.4 fF off SN and widened the cell by 1.4 um, so they stay. With the output changes above, tia_alone reaches 1.871 GHz at
   slow_hot and peaks 1.40 dB at slow_cold, against 1.929 GHz and 0.92 dB on the schematic.

Tail fingers doubled the simulation time
   The first CI run on the extracted TIA took 368 CPU minutes, and one trim run at typ took
   3.7 minutes. Magic extracts every finger as its own device, and the two 80-finger negcap tails
   and the 10-finger diode made 170 of the TIA's 237 devices, against 38 in the schematic. The
   tails and the diode now have 10 um fingers (next entries), which leaves 118 devices. The link
   bench now takes a 1 ns largest step, which gave the same eye, bit errors and power at typ.

Latch-up distance with the taller tails
   With 10 um tail fingers the tail taps moved out, and KLayout's LU.b (N+ active in the p-well
   at most 20 um from a tie) flagged the axis near the capacitor column. One tap tile now sits
   on the axis beyond the capacitor, and its VSS trunk runs out to both tail tap rails.

Less tail capacitance, more negcap peaking
   Tails of 16 fingers of 10 um carried less junction and wiring capacitance on SP and SN, which
   had been loading C1's ends and had masked part of it. With C1 at 9.5 um the TIA then peaked
   4.1 dB at slow_cold with 1.32 V (tia_ac at the range), against 2.0 dB before, and its phase
   margin fell to 57 degrees. With the final 24-finger tails, C1 is 8.5 um (110 fF), which gives
   at most 1.96 dB of TIA peaking over the range and 1.84 GHz at slow_hot in the receiver. A 9 um
   C1 gave 2.43 dB and 1.86 GHz.

Tail fingers wider than the diode's
   The crossings run (headroom) then showed the negcap tail 35 mV below V_DS,sat at slow_hot and
   the offset stage's tail only 20 mV above it. The diode still had 2 um fingers against the
   tails' 10 um, and the kit's narrow-width terms made the 8:1 mirror carry more than eight times
   the diode's current. The extra current pulled the TIA's common mode from 0.766 to 0.724 V. The
   diode now has 10 um fingers too (30 um in three), and the tails 240 um in 24 fingers, which
   gives 55 mV of tail margin at slow_hot and a common mode of 0.763 V (headroom, on the
   schematic).

Benches that probed inside the TIA
   With the TIA extracted, the start-up and headroom benches failed at every point, because they
   read the negcap tail and the TIA's PMOS diode by their schematic names and the extraction
   renumbers devices. The start-up bench now reads the same two currents where the bias cell
   sources them, and the headroom bench reads the negcap tail margin from a schematic copy of the
   negcap cell held at the TIA's output and bias voltages. tia_op, which lists the TIA's own
   devices, runs with --schematic.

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

Load resistors set a third of the chain offset
   With per-device mismatch switched off everywhere but the stages after the TIA, chain_offset at
   typ gave 3.32 mV sigma at the offset stage's input (200 samples), and 1.48 mV with mismatch in
   the loads alone (30 samples). rppd matches to about 1.6 % over sqrt(WL in um2) (a mismatch run of
   single resistors at typ), so the 2u by 1.19u loads of LA1 alone gave 1.4 mV at its input. The
   loads are now 12u by 5.83u, 6u by 4.08u and 4u by 5.47u, which costs under 2 fF a node.

Narrow finger groups raised V_GS
   Splitting every pair into eight two-finger devices a side, at the same total width, took the
   offset stage's tail margin to -1 mV and LA2's to 41 mV at slow_hot with a 0.75 V input common
   mode (chain_offset's chain, one-off). V_GS rises by about 30 mV from 12 um to 3 um fingers at
   L = 0.2 um, a narrow-width effect of the model. The offset stage keeps two devices a side, LA1
   and the buffer use four with fingers of 7.5 and 5.5 um.

Longer pairs lost gain at slow_hot
   LA pairs at L = 0.2 um and LA1 at L = 0.3 um cut the estimated offset after the TIA to about
   2.7 mV, but the gain after the TIA fell 1.7 to 2.1 dB from typ to slow_hot against 0.2 dB before
   (one-off chain decks at typ and slow_hot), because
   gm/ID at these lengths falls faster with temperature than the PTAT tails rise. Only LA1 moved to
   L = 0.2 um, and the gain after the TIA now spans 16.71 to 17.89 dB over the four corners
   (chain_ac) against 18.61 to 20.04 dB before.

Offset after the TIA held up by the pole floors
   Holding every stage pole at its earlier slow_hot value, the offset stage's input at 121 fF and
   17.5 dB after the TIA, a search over pair lengths, widths, finger groups and the gain split
   (one-off chain decks at typ and slow_hot, offset estimated from single-device spreads) found no
   sizing under about 3.0 mV, against 2.2 mV wanted. The offset stage alone gives 2.0 mV, since
   its area is capped by the capacitance it puts on the TIA and its V_GS by the tail margin. Every
   later stage is capped by the pole of the stage driving it. chain_offset at typ now gives
   3.01 mV (200 samples, mismatch after the TIA only) against 3.32 mV before. Going lower needs
   more tail current in LA1 to LA3, or more transimpedance in front.

Whole-receiver offset not lower in offset_dc
   offset_dc at typ gave 3.85 uA of input-referred sigma over 300 samples with the new chain and
   3.66 uA with the old one. With mismatch only after the TIA the same bench gave 2.70 against
   2.91 uA (100 samples), and with mismatch only in the DAC 0.41 against 0.35 uA (60 samples).
   The remainder, mostly the TIA, differs by about one standard error between the two 300-sample
   runs, because ngspice hands out the draws of a seed in device order and the device lists
   changed. The TIA's own share has to come down before offset_dc can show the chain's 0.2 uA.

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

The landed tail loop rang on a supply step
   A 50 mV supply step with 1 ns edges closed the link's eye at slow_cold to 138.75 mV (design
   review U1). The tails' gates rose 1 mV through their gate-drain capacitance when the drains
   stepped, and the replica loops, crossing over near 40 MHz with a second pole near 12 MHz,
   pulled them back over 40 ns with overshoot. A loop crossing over at a few MHz, with a small
   return mirror, keeps the gate still through the step (Chain tails).

Narrow bias outputs moved the tails by corner
   To cut each loop's bias pin to an eighth, the LA2 and LA3 pins were first drawn as 1.16 um
   PMOS devices with a single-finger 6.8 um sink. The tails then came out 16 to 26 % off the
   landed currents, differently at each corner (one-off operating points at the four corners),
   because narrow fingers do not scale with width. Every pin now uses a quarter of the landed
   fingers, and each sink XMS is one landed finger, trimmed in width to hold the landed tail
   currents within 2 %.

Stacked tail halves cost the headroom
   Splitting each tail into two stacked devices of L = 0.5 um with one gate cut the EN-low
   tails' leakage with EN low at ff, 105 C and 1.32 V from 298 to 105 uA (one-off operating
   point), but the upper half's V_DS - V_DS,sat
   fell to 30 mV in LA2 at slow_hot with 105 C and 1.08 V (headroom), and halves of 0.75 and
   0.25 um gave 15 mV. An EN footer of 800 um under each tail gives the same stack when off and
   drops only 1 to 2 mV when on.

A clock resistor stopped the start-up run
   With TRIM_CLK fed through 50 Ohm, as the other benches feed it, the startup bench at typ,
   105 C and 1.32 V stopped with the timestep too small just after EN rose at 27 us (startup at
   typ, one of four range points). The clock runs only while EN is low and drives one kit gate,
   so the bench drives the pin directly, as it did in the CI run of 184bd8b.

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

Major DAC steps high by the switch drops
   The 31 to 32 step was 1.038 steps at typ without mismatch (dac_dc). Switches scaled only above
   four units, and of different finger widths, left the group nodes between 0.578 and 0.639 V, and
   the units' output conductance (about 0.1 /V at L = 8 um) turned that into 0.1 % between the
   groups, 4 % of a step at the MSB. One 0.15 um switch finger a unit puts every group node at one
   voltage, and every step of every corner and crossing lies within 0.999 to 1.001 steps.

Larger DAC units starved the trim search
   Units of 1u by 20u bring the unit sigma to 0.7 to 1.0 %, but their 18 pF of gate hangs on
   IREF_DAC, whose 3.2 uA charges it after power-up. dac_settle at typ left the DAC 27 steps short
   at 0.5 us and settled in 2.7 us, against 0.53 us before, and the trim bench at slow_hot ended at
   codes 60 to 63 with 13 to 56 mV after trim (10 samples). 0.4u by 10u was still 5 steps short at
   slow_hot. The units stay at 0.3u by 8u until the reference current or the trim sequence changes.

Follower on the DAC reference
   A source follower driving the unit gates from the reference drain, with a diode sink and a
   0.8 pF capacitor on the drain, settled in 0.8 us but overshot by 5 steps at slow_cold and sank
   5 % less at typ (dac_settle), because the reference then sits at about 0.9 V of V_DS against
   0.64 V under the units. At 1.08 V it also leaves the IREF_DAC source about 0.15 V. It was dropped.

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
   was reverted, and the tail loops and the bias of the next entries removed the supply term.

Chain gain over process once the supply term was gone
   With flat tails, the 78/22 mix of PTAT/R and V_GS/R left chain_ac 2.4 dB off at the slow and fast
   corners in opposite directions (chain_ac with the chain pins scaled, nine process and temperature
   points at 1.08 and 1.32 V): slow needs about 8 % less current and fast 8 % more, since R_F and the
   loads follow the rppd corner and no mix of two 1/R currents follows it further. The stages' return
   sink is now 4 um long against a 1 um diode. The long device is relatively stronger at slow and
   weaker at fast, so for one pin current the tail falls at slow and rises at fast, which adds the
   missing process trend. The pins then take 22 % PTAT/R and 78 % V_GS/R, and chain_ac gives 80.84
   to 82.70 dBOhm over the four corners and every supply and temperature crossing.

A search start lost on a clock edge
   In a mode-change run (modes at typ), a TRIM_EN edge that fell on a TRIM_CLK edge started no
   search, and the code of the previous search stayed. The logic read TRIM_EN twice on that edge,
   once for the start and once into the register that remembers it, and saw it low for one and
   high for the other, so the start was never seen again. The logic now samples TRIM_EN into one
   register and takes both from it, and the search starts one clock later (1.4 us in the trim and
   link benches).

DAC units larger than the reference could charge
   Units of 1u by 20u cut the unit sigma to under 1 %, but the 3.2 uA of IREF_DAC charged their
   18 pF of gate in 2.7 us (dac_settle), and the trim at slow_hot ended at codes 60 to 63. The
   reference now runs 16 uA into a 40-unit diode, and 0.6u by 16u units (9.6 um2) settle within
   0.65 us of EN at slow_hot. Over 30 samples the largest transition is 1.20 steps at 3 sigma
   at slow_cold (dac_dc), against 1.55 steps in the worst sample with the old units.

The gain spread leaves the DAC step no room for mismatch
   With the chain inside 80.4 to 82.8 dBOhm over the range at 100 MHz, one DAC step is 5.0 to
   5.8 mV at the output without mismatch (offset_dc), because the DC gain sits 0.4 dB above the
   100 MHz gain. The 31 to 32 transition keeps a 3 sigma spread of a third of a step with the new
   units, and with mismatch the step reached 7.23 mV at fast_cold with 1.32 V (dac_step, 10
   samples, in the first CI run on the final circuit). The gain curves over temperature,
   about 1.2 dB higher at 25 C than at -40 or 105 C at typ, and the low end is held at 80 dBOhm by
   fast and 105 C, so the window cannot be narrowed by a shift alone.

Operating point lost with the extracted TIA
   The crossings run gave no chain_ac and dac_step figures at ss, -40 C and 1.32 V (also a point of
   the range rows). ngspice's gmin stepping, source stepping and transient operating point all
   failed with NaN in the bias core, while the schematic converged. Lumping the VSS diffusion's
   area onto one dummy and the floating wire pieces were each ruled out by editing the extracted
   netlist. With rshunt = 1e12 the point converges and gives 81.92 dBOhm, the schematic's figure.
   Set in the sign-off options, it stopped the comparator's transient at ff, -40 C and 1.32 V
   (timestep too small on the clock), so chain_ac and dac_step set it in their own decks. tia_loop
   sets it too, since its operating point at slow_cold converged only by the transient fallback.

Trim runs stopped at reltol 1e-3
   At reltol 1e-3 a trim run took about half the time of 1e-4 and ended with the same codes and
   offsets within 3 uV at typ and slow_hot. In the first CI run with it, two of the 60 trim runs
   (15 uA at slow_hot, samples 1 and 2) stopped with the timestep too small during the search.
   Both completed at 5e-4 and 2e-4. At 2e-4 the CI run took 248 CPU minutes, 148 of them in the
   trim's 60 runs. At 5e-4 a trim took 1.6 minutes against 2.5, but one run of 60 (5 uA at
   fast_cold, sample 9) stopped in the same way, so the trim and modes benches stay at 2e-4. The
   start-up bench now takes a 100 ns largest step, which gave the same figures.
   Most of a trim run's time steps fall on the comparator's cycles, about 240 of them a clock.
   The trim bench's clock then started at 1.2 us, after the dark reading, and its largest step
   became 5 ns, which took a run at typ from 136 to 80 s with the same code and the offsets within
   0.1 uV. Since the search gates the comparator's clock with CMP_EN, the comparator fires only
   inside a search, and the clock of every bench runs from 100 ns again, so that the logic can
   count its restart wait.

A 3-unit pedestal missed both coverage ends
   The coverage run of the CI left 1.4 uA more margin at the bottom end than at the top at
   slow_hot, so a 3-unit pedestal was tried to move 0.8 uA to the top. With two devices fewer,
   ngspice drew every mismatch sample anew, and the 30-sample sigma rose from about 2.2 to about
   2.8 uA. The top end then gave -1.26 uA at slow_hot and the bottom end -2.11 uA at fast_cold
   (coverage, 30 samples at each corner), so the pedestal went back to 5 units. The 30-sample
   estimate of 3 sigma moves by about 1 uA between draws (doc/attempts).
