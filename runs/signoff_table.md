Sign-off run of commit 8acbc26 by .ci/run on a clean clone (SIGNOFF FAIL, 2556 s, 269 CPU minutes), with the chain extracted and the other blocks as schematics. The slow-range line bench was stopped at ss and ff by its 30 minute limit, so its rows have no figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slow range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 |  | % |  |  |  | not measured |
| Fast range: every tap within 5% of nominal after trim, both edges, every corner (extracted) | at most 5 | 8.79 | % | ss | 7.062 | 8.79 | missed on the schematic |
| Slow range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 |  | % |  |  |  | not measured |
| Slow range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 |  | % |  |  |  | not measured |
| Fast range, before trim: each tap exceeds the one before by at least 12%, both edges (schematic) | at least 12 | 16.468 | % | ss | 16.468 | 18.617 | met on the schematic |
| Fast range, before trim: each tap exceeds the one before by at most 28%, both edges (schematic) | at most 28 | 23.909 | % | ss | 21.697 | 23.909 | met on the schematic |
| Tap 16 rising delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.033633 |  | tt, sigma/mean of 30 samples | 0.033633 | 0.033633 | missed on the schematic |
| Tap 16 falling delay, slow range, typical code, no re-trim: mismatch sigma over mean (extracted) | at most 0.03 | 0.033893 |  | tt, sigma/mean of 30 samples | 0.033893 | 0.033893 | missed on the schematic |
| Slow-range line power, 100 kHz input, without bench current and trim logic (schematic) | at most 300 | 246.02 | nW | tt | 246.02 | 246.02 | met on the schematic |
| Slow range: the trim search settles within one code of the best code (model) | at most 1 |  | codes |  |  |  | not measured |
| Fast range: the trim search settles within one code of the best code (model) | at most 1 |  | codes |  |  |  | not measured |
| Slow range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 |  | % |  |  |  | not measured |
| Fast range: the model's tap-16 delay within 5% of the extracted transistors | at most 5 |  | % |  |  |  | not measured |
| Whole circuit, slow range, typical code: every tap within 5% of nominal on both edges at OUT | at most 5 | 3.193 | % | tt | 3.193 | 3.193 | met on the schematic |
| Whole circuit at every corner: each of the 16 taps passes both edges to OUT, one clean edge each | at least 32 |  | edges |  |  |  | not measured |
| Self-checking bench of the trim search around the line model | at most 0 |  | failures |  |  |  | not measured |
| Reset test in Icarus: no output unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| The trim logic through the kit's OpenROAD flow: routed with no violation | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the trim logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Stretch: slow-range line power at most 100 nW at typical | at most 100 | 246.02 | nW | tt | 246.02 | 246.02 | missed on the schematic (stretch) |
| Stretch: every slow-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 9.483 | % | tt | 9.483 | 9.483 | missed on the schematic (stretch) |
| Stretch: every fast-range tap within 7% of nominal before trim, typical, mid code | at most 7 | 14.67 | % | tt | 14.67 | 14.67 | missed on the schematic (stretch) |
