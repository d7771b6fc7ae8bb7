| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slow range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 | 34.194 | % | ff | 1.765 | 34.194 | missed on the schematic |
| Fast range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 | 25.735 | % | ss | 3.261 | 25.735 | missed on the schematic |
| Slow range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 | 16.341 | % | ff | 16.341 | 18.248 | met on the schematic |
| Slow range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 | 22.569 | % | tt | 21.441 | 22.569 | met on the schematic |
| Fast range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 | 15.946 | % | ss | 15.946 | 18.159 | met on the schematic |
| Fast range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 | 24.295 | % | ss | 21.989 | 24.295 | met on the schematic |
| Tap 16 rising delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.021767 |  | tt, sigma/mean of 30 samples | 0.021767 | 0.021767 | met on the schematic |
| Tap 16 falling delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.020317 |  | tt, sigma/mean of 30 samples | 0.020317 | 0.020317 | met on the schematic |
| Slow-range line power, 100 kHz input, without bench current and trim logic (schematic) | at most 300 | 246.37 | nW | tt | 246.37 | 246.37 | met on the schematic |
| Slow range: the trim search settles within one code of the best code (model) | at most 1 |  | codes |  |  |  | not measured |
| Fast range: the trim search settles within one code of the best code (model) | at most 1 |  | codes |  |  |  | not measured |
| Slow range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 |  | % |  |  |  | not measured |
| Fast range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 |  | % |  |  |  | not measured |
| Whole circuit, slow range, typical code: every tap within 5% of nominal on both edges at OUT | at most 5 | 2.531 | % | tt | 2.531 | 2.531 | met on the schematic |
| Whole circuit at every corner: each of the 16 taps passes both edges to OUT, one clean edge each | at least 32 | 32 | edges | tt | 32 | 32 | met on the schematic |
| Self-checking bench of the trim search around the line model | at most 0 |  | failures |  |  |  | not measured |
| Reset test in Icarus: no output unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| The trim logic through the kit's OpenROAD flow: routed with no violation | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Stretch: slow-range line power at most 100 nW at typical | at most 100 | 246.37 | nW | tt | 246.37 | 246.37 | missed on the schematic (stretch) |
| Stretch: every slow-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 8.519 | % | tt | 8.519 | 8.519 | missed on the schematic (stretch) |
| Stretch: every fast-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 4.145 | % | tt | 4.145 | 4.145 | met on the schematic (stretch) |
