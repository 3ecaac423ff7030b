ring_pull_4sigma, third attempt: an amplitude regulation of the replica's ring
==============================================================================

A leaf block beside the comparators read the ring's envelope with a squarer of unbalanced pairs on MIM-coupled
gates, auto-zeroed while the ring was clamped, and steered four DAC units between a cross-coupled pair and a
diode-like pair on each path, so the replica's real part followed the amplitude while the DC current taken from
each node stayed fixed. The loop was proportional. Built on the scratch branch regulation, circuit at commit
4e423d4.

Run: ring bench with foursigma=1 and tuned at the five locked corners without mismatch, the ring bench with 20
samples at ff_cold, and calibrate_growth at ff_cold (``signoff sim signoff/ragtune.toml ring --samples 0 --at
foursigma=1``, ``tuned --samples 0``, ``ring --corner ff_cold --samples 20``, ``calibrate_growth --corner
ff_cold``).

The runs simulated the sections and the replica extracted, and the comparator, DAC and bias tree from their
schematics.

Result: the pull with 4-sigma growth read -0.50, -0.56, -0.36, -1.04 and -0.82% at tt, ss_hot, ss_hot_lowcap,
ss_cold and ff_cold against 0.5%, and calibrate_growth at ff_cold ended on the code of the die without growth. The
block broke the tracking row at ss_cold (+0.69% against 0.5%), moved the second trial against the first to -0.69 to
+0.45% on 20 samples at ff_cold (11 outside 0.25%), and left 127.9 ns of low phase against 125 ns. Growth read
worse than decay at every corner, so the loop's gain was short at the cold corners, and part of the pull comes from
the loads' response to the pair offset, which a regulation of the amplitude does not remove. The block was not
kept.

Design notes: Amplitude regulation of the replica's ring.
