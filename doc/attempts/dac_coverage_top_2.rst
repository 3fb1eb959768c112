dac_coverage_top, second attempt
================================

Design
   Larger pairs split into two-finger devices in the offset stage, LA1, LA2 and LA3, a TIA input
   pair at L = 0.2 um, and a 4-unit pedestal on INP, placed for equal margin at 5 and 15 uA from
   the nominal offsets of offset_dc.

Run
   The coverage bench, 30 fixed-seed samples at each of the four corners (mean less 3 sigma), on
   the schematic TIA with the first negcap tail mirror.

Result
   The offset sigma fell to about 2.5 uA. The worst margins were -0.32 uA at the top end at
   slow_hot and -1.53 uA at the bottom end at fast_cold.

Why it was not enough
   Both ends missed at once, so no pedestal could mend both. The mean offset of the samples
   moved with the TIA's common mode, which the negcap tail mirror did not yet hold.
