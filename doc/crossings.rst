Crossings
=========

The specification's corners pair a slow process with the low supply and cold, and a fast process
with the high supply and hot. The supply and temperature ranges also allow the crossings below, and
the passives can sit at the other end of their spread from the transistors. `make crossings` runs
the short benches (ac, idle, startup, loops) once at each crossing, on the whole filter with the
extracted core, without mismatch:

```
make crossings
```

It is the command `signoff sim crossings/crossings.toml ac idle startup loops --corner
ss_high_cold,ss_low_hot,ff_low_hot,ff_high_cold,slow_devices_fast_passives,fast_devices_slow_passives
--samples 0 -j 2 --out build/crossings`, and its log is build/crossings.log. CI does not run it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Crossing
     - MOS, hbt
     - res, cap
     - Supply
     - Temperature
   * - ss_high_cold
     - ss, wcs
     - wcs
     - 2.75 V
     - 0 C
   * - ss_low_hot
     - ss, wcs
     - wcs
     - 2.25 V
     - 85 C
   * - ff_low_hot
     - ff, bcs
     - bcs
     - 2.25 V
     - 85 C
   * - ff_high_cold
     - ff, bcs
     - bcs
     - 2.75 V
     - 0 C
   * - slow_devices_fast_passives
     - ss, wcs
     - bcs
     - 2.25 V
     - 0 C
   * - fast_devices_slow_passives
     - ff, bcs
     - wcs
     - 2.75 V
     - 85 C

Results
-------

The last run, from `make robustness` after the supply-ramp start replaced the stored guesses and
after the larger Q1 to Q6 and the lower vbpc (extracted core, `make crossings`). The limits are the
rows of signoff/ilotra.toml: fo 45 to 80 kHz, Q 1.7 to 2.4, supply current at most 45 uA (a tt row,
printed here for reference), both start-up times at most 50 us, phase margin at least 45 degrees.
The startup bench also ran at 2.25 V and 85 C at each crossing, for the row
output_startup_low_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 10 10 12 12

   * - Crossing
     - fo, kHz
     - Q
     - Supply current, uA
     - Bias t90, us
     - Output t90, us
     - Phase margin, deg
   * - ss_high_cold
     - 48.720
     - 2.0141
     - 18.954
     - 8.4528
     - 40.263
     - 77.28
   * - ss_low_hot
     - 47.602
     - 1.9848
     - 24.414
     - 10.254
     - 42.426
     - 78.04
   * - ff_low_hot
     - 72.270
     - 2.0510
     - 30.161
     - 10.239
     - 31.394
     - 75.95
   * - ff_high_cold
     - 73.226
     - 2.0538
     - 23.239
     - 7.7620
     - 29.488
     - 69.55
   * - slow_devices_fast_passives
     - 72.297
     - 2.0088
     - 22.868
     - 9.6824
     - 31.722
     - 76.44
   * - fast_devices_slow_passives
     - 48.749
     - 2.0560
     - 24.934
     - 8.2394
     - 40.000
     - 71.72

Every crossing now has an operating point in all four benches, and every figure meets its row. The
same run gives stopband_db -55.47 dB at slow_devices_fast_passives, the least margin of the rows it
prints, and sat_margin 51.6 mV at the same crossing. output_startup_low_hot is longest at ss
(42.43 us at 2.25 V and 85 C).

Earlier runs
------------

The first run, with the guesses picked by the supply alone, had no operating point at ss_high_cold,
where 2.75 V picked fast_hot's guesses. The corner now names the guess set of its own process and
temperature (doc/design_notes.rst, "Crossing with the wrong guesses").

The second run, before the start-up change, gave every figure above at ss_high_cold, and at
ss_low_hot an output t90 of 50.388 us, over the 50 us row (bias t90 20.013 us). The other crossings
gave output t90 of 34.87 to 46.552 us. The cause was the slow cascode gate line vbpc in ptat_bias,
now pulled down by its own start-up kick (doc/design_notes.rst, "Bias held off by the slow cascode
line"); the case stays as the own row output_startup_low_hot at 2.25 V and 85 C at every corner.

The third run, the last with stored guesses, had no operating point at ss_high_cold in any of the
four benches, while the run before it, with guesses that differed only in the fourth decimal, had
converged there (fo 48.892 kHz, Q 2.023, 75.7 degrees). The supply-ramp start of the bench fixture
replaced the guesses (doc/design_notes.rst, "Operating point from a dead start").
