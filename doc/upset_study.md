# Upset study

The upset study shows, after extraction, which single and double strikes the hardened latch whf_srdnu_1 survives. It is not built yet. The latch has its layout; the study comes after its Liberty views, and its rows stand in signoff/pending until then. This page states the method that the study will follow, so that the cases it must cover are fixed before it is written.

## Strikes

A double-exponential current with a rise time constant of 5 ps and a fall time constant of 50 ps is injected into one node, or into two nodes with the same charge on each. The polarity pushes a node toward the other rail. The time step is at most 2 ps while the pulse lasts. The fixed stress case is a 10 mA trapezoid of 500 ps with 50 ps edges.

The struck nodes are the eight pre-latch nodes Q1 to Q4 and NQ1 to NQ4, alone and in all 28 pairs, and also the nodes of the output stage, alone and paired with each pre-latch node:

| Node | Why it is struck |
|---|---|
| C-element node | It drives both outputs, so one strike can put Q and Q_N wrong together |
| Keeper node | It holds the C-element node while the C-element inputs disagree |
| Middle node of the Q_N chain | It drives Q_N alone |
| Q and Q_N | The output pins themselves |

Strikes on the output stage were added after a simulation of whf_celem2_1, the C-element on its own, on the hand schematic at the typical corner (reports/upset/celem2_node_strike.md, made by benches/celem2_strike/run.py). With the always-on keeper of the first version and both inputs agreeing, 500 fC on the C-element node held the output wrong for 421 ps (inputs high) and 611 ps (inputs low), and about 16 fC to 22 fC glitched the output. With the conditional keeper the same run gives 331 ps and 354 ps, and 26 fC to 32 fC. With the inputs disagreeing, where only the keeper holds the node, every strike of 500 fC on the C-element node or the keeper node flips the output for good, and the least such charge is 9.3 fC to 12.2 fC. The sign-off run repeats the agreeing cases on the extracted cell through the rows celem2_cn_strike_upset and celem2_cn_strike_glitch of signoff/whichfirst.toml.

## Classes

Each case falls in one class.

| Class | Meaning |
|---|---|
| Upset | Q or Q_N is on the wrong side of VDD/2 at 5 ns after the pulse, or at any later time of the case |
| Glitch | Q or Q_N crossed VDD/2 toward the wrong rail and came back; its width is recorded |
| Latent | The outputs hold, but the pre-latch is still wrong at 5 ns after the pulse |
| Clean | Everything is back at 5 ns |

A latent case is not finished at 5 ns. A latent pre-latch can hold nodes that float with both of their feedback devices off, and leakage then decides, over microseconds, whether the latch recovers or walks on to flip the output. Every latent case is therefore continued until the pre-latch recovers or reaches a state that no longer changes, at both corners and in the Monte Carlo samples, with the continuation that doc/simulation.md describes (section "Latent continuation"). It runs in windows of 1 us at a 1 ns maximum step and carries the slope of every moving node forward to VDD/2, so a node that floats at its rail and drifts is followed to its flip. An output flip at any time in that continuation counts as an upset, and a case still moving after the last window is listed as a miss. The static supply current of every latent case is recorded.
