# lock, attempt 2

**Change.** The transistor run gives its start three vctl time constants before the ten cycles of its count and sign. A run at ss (commit bf341f3) started its first regular cycle 4.3 ns after the ring started, while the ring still ran 1.4% fast and fell to its held frequency over about 3 ns. Its error went from +16.1 ps to -11.5 ps in the first cycle and then rose to +9.5 ps towards the +13 ps that the held code leaves, so the fitted ratio over cycles 1 to 9 was 1.03 and the sign check failed, although every count was 16 and the settling run locked. The regular cycles now begin with as many cycles as that settling needs (`loop.settle_cycles`, two at ss and one at tt), and the count, the sign and the reference step follow them.

**Figure.** 0 at ss before the change (lock, against at least 1). The change was made after that run and has not been run at ss. The tt and ff runs on the merged blocks include it.

**Run.** `signoff sim signoff/pll.toml loop --corner ss --out build/loop_ss` on commit bf341f3.
