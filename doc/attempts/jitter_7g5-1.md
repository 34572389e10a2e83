# jitter_7g5, attempt 1

This row's figure: 34.0 ps at tt and 28.6 ps at ff against at most 5 ps, no figure at ss. The run was shared by the model rows.

**Change.** The first model bench: every band's frequency over code, the `vctl` pole from a DAC step in the running ring, the pump ratio at every trim code, the detector's slope near zero, the DAC step at the lock codes, the ring's impulse sensitivity from 24 charge kicks with `.noise` at 12 points of its cycle, the current noise into `vctl` by source, and the flop's timing noise, fed to the phase-domain model with the trim table's reset values (8 for every band). The sign's timing spread was the flop's own noise with the ring's wander over one reference cycle (0.64 ps at tt).

**Figure.** At tt, bw_min 10.15 MHz (at least 12), bw_max 19.63 MHz, peaking 15.6 dB (at most 1.5), rj_4g0625 48.1 ps and rj_7g5 34.0 ps (at most 5). At ff, 9.84 MHz, 18.53 MHz, 15.1 dB, 46.7 ps and 28.6 ps. At ss the linearised loop was unstable at ratio 13, band 6, code 64, and the bench gave no loop figures. Jitter by source at tt and 4.0625 GHz: bias line 47.5 ps, DAC 5.6, diode 4.3, ring 2.1, pump 0.68, flop 0.46 ps.

**Why it misses.** The blocks were the ones before the pump's re-centring and the bias line filter, so no trim reached g = 0.29 (pump ratio 0.18 to 0.72) and the bias line's 22 pA/√Hz reached `vctl` unfiltered. With a timing spread of 0.64 ps the linearised sign's gain put the integral path's zero near the loop bandwidth, which gave the peaking.

**Run.** `signoff sim signoff/pll.toml model --corner tt`, `--corner ss` and `--corner ff` on the model bench's own branch before it met the re-centred pump and the bias line filter.

**Next.** Run on the merged blocks with the bias line filter in the noise run, and take the sign's timing spread with the integral path's limit-cycle dither (attempt 2, in the sign-off run of this landing).
