| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slow range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 | 21.715 | % | ff | 4.5 | 21.715 | missed on the schematic |
| Fast range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 | 17.655 | % | ss | 6.136 | 17.655 | missed on the schematic |
| Slow range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 | 17.238 | % | ff | 17.238 | 19.456 | met on the schematic |
| Slow range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 | 23.688 | % | ss | 20 | 23.688 | met on the schematic |
| Fast range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 | 17.89 | % | ff | 17.89 | 19.051 | met on the schematic |
| Fast range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 | 27.103 | % | ss | 20.389 | 27.103 | met on the schematic |
| Tap 16 rising delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.019716 |  | tt, sigma/mean of 30 samples | 0.019716 | 0.019716 | met on the schematic |
| Tap 16 falling delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.027638 |  | tt, sigma/mean of 30 samples | 0.027638 | 0.027638 | met on the schematic |
| Slow-range line power, 100 kHz input, without bench current and trim logic (schematic) | at most 300 | 246.37 | nW | tt | 246.37 | 246.37 | met on the schematic |
| Slow range: the trim search settles within one code of the best code (model) | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Fast range: the trim search settles within one code of the best code (model) | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Slow range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 | 4.464 | % | ss | 0.546 | 4.464 | met on the schematic |
| Fast range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 | 4.083 | % | ss | 0.983 | 4.083 | met on the schematic |
| Whole circuit, slow range, typical code: every tap within 5% of nominal on both edges at OUT | at most 5 | 4.047 | % | tt | 4.047 | 4.047 | met on the schematic |
| Whole circuit at every corner: each of the 16 taps passes both edges to OUT, one clean edge each | at least 32 | 32 | edges | tt | 32 | 32 | met on the schematic |
| bias_dac's reference loop (IREF through the unit gates' follower): phase margin, worse of both ranges (schematic) | at least 45 | 59.09 | deg | tt | 59.09 | 61.28 | met on the schematic |
| Self-checking bench of the trim search around the line model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Reset test in Icarus: no output unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| The trim logic through the kit's OpenROAD flow: routed with no violation | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 | 91.67 | ns | tt | 91.67 | 91.67 | met |
| Worst hold slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 | 0.13 | ns | tt | 0.13 | 0.13 | met |
| Stretch: slow-range line power at most 100 nW at typical | at most 100 | 246.37 | nW | tt | 246.37 | 246.37 | missed on the schematic (stretch) |
| Stretch: every slow-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 10.899 | % | tt | 10.899 | 10.899 | missed on the schematic (stretch) |
| Stretch: every fast-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 19.305 | % | tt | 19.305 | 19.305 | missed on the schematic (stretch) |
