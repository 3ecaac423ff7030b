ring_pull_4sigma, second attempt: a trim of the replica's real part
===================================================================

Three binary groups of trim units (W = 0.42 um, L = 4.8 um, 1, 2 and 4 units a node) were switched at the gate
between the M_RE role and the M_NEG role, so the node's load width stayed fixed and one step moved the real part by
about 0.6% of the ring frequency. The dummy comparator on the Q nodes read the amplitude through a small MIM that
stepped its preamplifier gate at the release, and the controller set the word from that reading in the first
three trials. Built on the scratch branch trim, commit dbfdf98.

Run: ring bench with foursigma=1 at the five locked corners, and tuned at the five corners without mismatch
(``signoff sim signoff/ragtune.toml ring --samples 0`` and ``tuned --samples 0``).

The runs simulated the sections and the replica extracted, and the comparator, DAC and bias tree from their
schematics.

Result: the pull read -0.55% (ss_hot_lowcap) to -0.81% (ss_hot) against 0.5%, because the rule keeps the highest
word whose ring still grows past the threshold, so every trimmed ring grows 1.2 to 1.75 times over a trial. One
more step of damping after the search left -0.58% at tt and -0.72% at ff_cold (commit 3ff9ba3). Tracking moved to
-1.25% at ff_cold against the row's 0.5%, likely because units of W = 0.42 um are binned apart from the 31 um load
fingers. The trim was not kept.

Design notes: Replica trim of the real part.
