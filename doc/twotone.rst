Two-tone record
---------------

Equal complex tones at +5 and +8 MHz (Q lagging I) put their third-order product at +2 MHz, in the passband.
IIP3 is the tone level at which the product, referred to the input by the gain at +2 MHz and extrapolated with
slope 3 from the three lowest levels, equals the tone. Levels are in dBV of differential peak voltage per path and
per tone at the input pins. The code at each corner is that of a trim search that repeats ragtune_ctrl's rule in
the same ngspice session.

The figures come from the model, whose section I-V curves, admittances and pair transfers are fitted to forced
copies of the extracted sections at that corner and code, without mismatch. The highest level is the last one
whose swings stay inside the fitted span.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - gain at +2 MHz (dB)
     - IIP3 (dBV)
     - highest level in the fitted span (dBV)
   * - tt
     - 17
     - 36.4
     - -14.1
     - -30
   * - ss_hot
     - 25
     - 37.2
     - -13.2
     - -30
   * - ss_hot_lowcap
     - 19
     - 37.2
     - -13.0
     - -30
   * - ss_cold
     - 14
     - 36.6
     - -16.0
     - -30
   * - ff_cold
     - 10
     - 36.4
     - -15.8
     - -30

One level at tt was also run on transistors (the whole circuit with the sections extracted, in a transient),
and the model was fed the pin voltages of that run.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - value
   * - tone level at the pins (dBV)
     - -36.00
   * - gain at +2 MHz, transistors (dB)
     - 36.38
   * - gain at +2 MHz, model (dB)
     - 36.36
   * - product at +2 MHz at the output, transistors (dBV)
     - -43.65
   * - product at +2 MHz at the output, model (dBV)
     - -43.61
   * - product, model against transistors (dB)
     - 0.04
   * - +5 MHz tone at the output, model against transistors (dB)
     - -0.03
   * - IIP3 from this level, transistors (dBV)
     - -13.98
   * - IIP3 from this level, model (dBV)
     - -14.01

Made by ``make twotone`` at commit 6281439 (``signoff sim benches/records/records.toml twotone --samples 0`` into ``build/records/twotone`` and
``twotone_transistors --corner tt`` into ``build/records/twotone_transistors``), tabled by ``benches/records/twotone_doc.py``.

.. image:: twotone.png
