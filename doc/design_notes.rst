Design notes
============

Failures met while designing the first cut, with their cause and fix. Figures are from schematic simulation.

Section real parts came out low
-------------------------------

In the block bench cpole_ac the first sections had real parts of 0.304 MHz (cpole_lo) and 0.249 MHz (cpole_hi)
instead of 0.354 MHz. The
drain charge of M_IM, driven in quadrature, acts through the model's transcapacitance as a negative conductance of
about 5 uS at the pole frequency. Width was moved from M_NEG to M_RE in each cell until the fitted real parts sat at
0.354 MHz, and the schematics note the trim beside M_RE and M_NEG.

Noise over the limit in the first cut
-------------------------------------

With cpole_lo at 2 x 50 uA the input-referred noise was 16.1 nV/rtHz at tt and 17.7 nV/rtHz at ss_hot_lowcap in
the tuned bench. The loads carry the whole pair current and give about three quarters of the noise, and the kit's
nfet channel noise in weak inversion is about 1.7 times 2qI, so the plan's 16kT gamma/gm estimate was low. cpole_lo
was scaled to 2.2 times its current (2 x 110 uA) with its MIM and coupling capacitors, keeping k + 1 + 2r = 16.05
and the same current and MIM per unit of g_eff. The input pair went to L = 0.5 um to hold its gate capacitance, and
the M_NEG trim was refitted for the pair's larger gds. Noise is then 12.0 nV/rtHz at ss_hot_lowcap (tuned bench, after the wire loads were added).

cpole_lo pole high after scaling
--------------------------------

With the same MIM per unit of g_eff, the scaled cpole_lo came out 2.6% high against cpole_hi in the tuned bench, because cpole_hi's
input network is a fixed load and a smaller share of the larger node. The cpole_lo MIM was raised until its fitted
pole sat at 1.646 MHz.

Replica slow with the real comparators
--------------------------------------

The first replica carried small nfet dummies and was trimmed against an assumed 50 fF comparator load. The real
comparator presents about 0.5 pF per pin, and with only the I nodes loaded the ring read 3.8% slow against the
sections (tuned.tracking_pct), which calibration cannot see. An equal dummy comparator now loads the replica's Q
nodes at the top level, the internal dummies are gone, and the replica MIM was trimmed to track at tt.

Replica step too large
----------------------

The clamp step current follows the DAC while its resistor is fixed, so the step was 15 mV at code 12 and 19.5 mV
at code 31 in the block bench replica_ring. A step that large compresses the load gm and moves the ring frequency. The clamp resistor was
shortened so the step is 8 to 16 mV over the DAC range.

Replica ring decaying at ss_hot
-------------------------------

With the replica pair at L = 0.5 um its gds tripled, and a trim estimated from gds alone let the ring fall to half
over ten periods at ss_hot, code 0 (block bench replica_ring). The M_NEG trim was centred across the corners, which keeps the ten-period
amplitude ratio within 0.77 to 1.35 at every corner and at codes 0, 12 and 31 (block bench replica_ring, schematic,
before the output wire loads were added).

Comparator regenerating too slowly
----------------------------------

The first comparator used cross-coupled preamp loads in a 7:8 ratio. In the block bench comparator it gave 11 mV of hysteresis and regenerated so
slowly near balance that rep_out lagged the ring by about 125 ns and missed periods. The preamp now has diode
loads, and the hysteresis comes from a small current steered by rep_out.

Comparator missing the first period
-----------------------------------

The pfet source gates of the comparator (about 3.6 pF of L = 8 um devices) slewed from 1 uA after rep_en, so the
first period after wake-up was lost. Sources of W = 2 um, L = 4 um settle within the 1 us before the first release.

Unit copies instead of wide devices
-----------------------------------

A single W = 40 um mirror against a W = 4 um unit gave 0.865 uA a unit instead of 1.0 uA, because current density
depends on width. Every ratio in the bias tree and DAC is built from copies of the unit, the DAC diode included
(12 copies of the W = 5 um, L = 2 um tail unit).

Controller restarted by a second transient
------------------------------------------

A deck with both a .tran line and a run command in its control block ran the transient twice. An Icarus instance
under d_cosim cannot restart, so the second run was meaningless. Benches that co-simulate the controller run a single
transient from their control block.

Comparator second pass not adopted
----------------------------------

The first-cut comparator has 43 to 46 ns of delay against the plan's 20 ns, a systematic offset of -6 mV at ss and
-40 C with a 0.55 V input common mode, and only 0.03 V across its tail there (block bench, schematic). A second
design AC-coupled the inputs through 1 pF to a shifted common mode during a hold after rep_en, with a low-gain
preamp and a separate pfet latch. It cut the input capacitance from 0.5 pF to about 0.25 pF, but at 1.62 V the pair,
load and latch left no room for any gate common mode, so it missed edges on 4 mV rings at ss_cold and at ss_hot
with 0.62 V, and its mismatch offset was about 5 mV at 3 sigma. It was not adopted. The first cut squares the ring
in every whole-circuit run so far, and its delay is the same on every edge of a trial, so it cancels in the count.
A folded or current-mode latch stage is the next candidate.
