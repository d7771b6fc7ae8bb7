| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slow range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 | 22.512 | % | ff | 3.881 | 22.512 | missed on the schematic |
| Fast range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 | 12.842 | % | ss | 5.998 | 12.842 | missed on the schematic |
| Slow range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 | 17.243 | % | ff | 17.243 | 19.455 | met on the schematic |
| Slow range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 | 23.741 | % | ss | 20.004 | 23.741 | met on the schematic |
| Fast range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 | 17.889 | % | ff | 17.889 | 19.05 | met on the schematic |
| Fast range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 | 27.948 | % | ss | 20.38 | 27.948 | met on the schematic |
| Tap 16 rising delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.019735 |  | tt, sigma/mean of 30 samples | 0.019735 | 0.019735 | met on the schematic |
| Tap 16 falling delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.027628 |  | tt, sigma/mean of 30 samples | 0.027628 | 0.027628 | met on the schematic |
| Slow-range line power, 100 kHz input, without bench current and trim logic (schematic) | at most 300 | 245.5 | nW | tt | 245.5 | 245.5 | met on the schematic |
| Slow range: the trim search settles within one code of the best code (model) | at most 1 | 1 | codes | ff | 0 | 1 | met on the schematic |
| Fast range: the trim search settles within one code of the best code (model) | at most 1 | 1 | codes | tt | 0 | 1 | met on the schematic |
| Slow range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 | 3.828 | % | ss | 0.391 | 3.828 | met on the schematic |
| Fast range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 | 3.022 | % | ss | 0.967 | 3.022 | met on the schematic |
| Whole circuit, slow range, typical code: every tap within 5% of nominal on both edges at OUT | at most 5 | 3.4 | % | tt | 3.4 | 3.4 | met on the schematic |
| Whole circuit at every corner: each of the 16 taps passes both edges to OUT, one clean edge each | at least 32 | 32 | edges | tt | 32 | 32 | met on the schematic |
| bias_dac's reference loop (IREF through the unit gates' follower): phase margin, worse of both ranges (schematic) | at least 45 | 59.07 | deg | tt | 59.07 | 61.27 | met on the schematic |
| Self-checking bench of the trim search around the line model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Reset test in Icarus: no output unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| The trim logic through the kit's OpenROAD flow: routed with no violation | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 | 91.67 | ns | tt | 91.67 | 91.67 | met |
| Worst hold slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 | 0.13 | ns | tt | 0.13 | 0.13 | met |
| Stretch: slow-range line power at most 100 nW at typical | at most 100 | 245.5 | nW | tt | 245.5 | 245.5 | missed on the schematic (stretch) |
| Stretch: every slow-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 10.374 | % | tt | 10.374 | 10.374 | missed on the schematic (stretch) |
| Stretch: every fast-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 19.205 | % | tt | 19.205 | 19.205 | missed on the schematic (stretch) |
