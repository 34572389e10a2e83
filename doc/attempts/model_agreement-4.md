# model_agreement, attempt 4

**Change.** The figure now compares a reference step on transistors with the model, as the loop bench's row describes. The transistor run starts from code 325 held, shows the count and the correction in its first ten cycles, and takes a reference step of 100 ps at its eleventh edge. The model starts from the run's own state at the step (its error, the pole's charge from the cycles before it and the drift of the last three), and both responses are fitted for g through the known pole. The model's g is alpha I_cp / I_ctl with alpha the local slope at the preset (0.445 at tt, where the straight line over the code range gave 0.404).

**Figure.** 20.2% at tt, against at most 20%. The transistor response fits g = 0.261 and the model has 0.291, so the rate part (20.2%) sets the figure, and the largest gap is 5.0% of the 98.5 ps step. At a 5 ps step cap the same run gave 16.5%, but its ring ran 0.23% slow against the 2 ps run, so that run does not count.

The bench run at ss on commit bf341f3, with the fit runs' wire loads of attempt 5 but the same g, gave 27.95%: the transistor response fits g = 0.257 and the model has 0.290 (rate part 27.95%, gap 5.3% of a 96.2 ps step).

**Run.** The transistor deck of `weft.loop.run_check` at tt, run alone from the presets of band 7, code 325 and trim 13 with a 2 ps cap and gear integration (937 s for 26 cycles), and the comparison of `weft.phase.step_comparison` on its errors. This was a scratch run outside `signoff sim`. The ss figure is from `signoff sim signoff/pll.toml loop --corner ss --out build/loop_ss`.
