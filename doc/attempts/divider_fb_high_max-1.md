# div_fb_high_max, attempt 1

**Change.** The hold-off lag in the static 2/3 cells (`Rlag`) goes from 24 kOhm to 16 kOhm, so that its time constant with `Clag` falls from 120 ps to 80 ps at tt. The lag widens the divided clock's high time only at the ratios where the last cell divides by two (16 to 23), and it sets both ends of the row: the greatest high time is at ratio 17 at ss and the least at ratio 23 at ff.

**Figure.** With junction areas on every device and the 24 kOhm lag, ratio 17 at ss was high for 2.016 ns, against at most 2.0 ns. Single source runs of ratio 17 at ss gave 1.992 ns at 20 kOhm and 1.969 ns at 16 kOhm, and ratio 23 at ff gave 1.249 ns at 24 kOhm and 1.230 ns at 16 kOhm, against at least 1.2 ns. At 16 kOhm the whole bench at ss gives 1.296 to 1.969 ns, with every ratio counted right.

**Run.** `signoff sim signoff/pll.toml div --corner ss` before and after the change, each in its own run folder, and single source runs of ratios 17 (ss) and 23 (ff) built by the bench's own deck function.
