Records through the model
=========================

These records are too long for CI and go through the model of ``ragtune/model.py``. Each is a make target that
runs a command bench of ``benches/records/records.toml`` under ``signoff sim``, and each table below is written by
``python3 -m ragtune.table --rst`` from the run named with it. Nothing here is judged by CI, and misses are kept.

At every point the model is fitted in the ngspice session of the transistor run, at the same corner and on the
same mismatch sample. The replica's complex pole gives its ring period at each of the 32 codes, the controller's
rule (ragtune/trim.py) picks the code from those periods, and the two sections are then fitted as I/Q two-ports at
that code. The transistors' figures in the same tables are the AC response of the whole circuit at the same code,
in the same session. Sections are extracted, every other block is schematic.

Channel
-------

``make channel`` at commit 3c69c20: the five locked corners without mismatch and with the three fixed-seed
mismatch samples that CI's model_agreement row uses. Gain is the wanted output of the I path for a complex input,
and image rejection the worse of the I and Q outputs, at 21 points from 1.5 to 2.5 MHz.

The model and the transistors agree within 0.02 dB on every figure of the table. After calibration the centre lies
within 1.954 to 2.034 MHz. Over the channel the image rejection is at least 29.6 dB (ff_cold, third sample, at the
lower edge of the channel), against 34.3 dB or more at 2 MHz. The gain peaks at 36.3 to 37.4 dB and falls to 32.0
to 33.7 dB at the worse edge of the channel, the 3 dB of the Butterworth edges and the centre error.

.. include:: records_channel.rst

Calibration over supply and temperature
---------------------------------------

``make sweep`` at commit 3c69c20: the model calibrated at tt over 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, and at
ss and ff at the four ends of that grid, all with typical passives and without mismatch.

The code found runs from 11 (ss, 1.98 V, -40 C) to 22 (ff, 85 C), and the centre after calibration lies within
1.951 to 2.007 MHz at every point, against 1.509 to 2.020 MHz at the reset code 12. Temperature sets the code
almost alone. Supply and process each move it by one code at most at typical passives.

.. include:: records_sweep.rst

Model replica against the transistor ring
-----------------------------------------

The model takes the ring frequency from the imaginary part of the replica's small-signal pole. At tt and code 17
that is 2.024 MHz, while the transistor replica rings at 2.008 MHz in the tuned bench (``signoff sim
signoff/ragtune.toml tuned --corner tt --samples 0`` at commit 72d49d9), so the model's ring runs 0.8% fast. The
small-signal pole leaves out the ring's amplitude and the comparator's large-signal load, which are the likely
cause, but this was not checked. The model's codes equal those that ragtune_ctrl finds in the calibrate bench of
the CI run at commit 0d30732 at tt, ss_hot, ss_cold and ff_cold, and read one code lower at ss_hot_lowcap (18
against 19).
