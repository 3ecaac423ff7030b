ring_pull_4sigma, first attempt: a halved release kick
======================================================

The replica's two kick capacitors were halved in area, with the replica's MIM retrimmed to L = 18.23 um, so that
the ring starts at about half its amplitude and a ring that grows at 4 sigma stays smaller over the count.

Run: ring bench with foursigma=1 at the five locked corners (``signoff sim signoff/ragtune.toml ring --samples 0``),
and CI's 20 samples at ff_cold, on a scratch state that was not kept.

The runs simulated the sections and the replica extracted, and the comparator, DAC and bias tree from their
schematics.

Result: the pull of the counted ring with 4-sigma growth read -4.8% at ff_cold against the row's 0.5%, about what
it read with the full kick, because a ring that grows at 4 sigma ends near the same amplitude whatever its start.
The 4-sigma decay case lost every edge at two corners, and one mismatch sample at ff_cold read a low phase of 119 ns
against 125 ns. The kick was kept at its full size.

Design notes: Growth at 4 sigma pulls the ring.
