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

The last run, after the start-up change below (extracted core, `make crossings`). The limits are
the rows of signoff/ilotra.toml: fo 45 to 80 kHz, Q 1.7 to 2.4, supply current at most 45 uA (a tt
row, printed here for reference), both start-up times at most 50 us, phase margin at least 45
degrees. The startup bench also ran at 2.25 V and 85 C at each crossing, for the row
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
     - 48.892
     - 2.0230
     - 18.973
     - 8.4788
     - 40.327
     - 75.70
   * - ss_low_hot
     - 47.808
     - 1.9907
     - 24.436
     - 10.268
     - 42.620
     - 70.27
   * - ff_low_hot
     - 72.608
     - 2.0561
     - 30.187
     - 10.582
     - 31.528
     - 74.164
   * - ff_high_cold
     - 73.514
     - 2.0626
     - 23.261
     - 7.7654
     - 29.571
     - 76.556
   * - slow_devices_fast_passives
     - 72.655
     - 2.0156
     - 22.891
     - 9.6879
     - 31.783
     - 64.362
   * - fast_devices_slow_passives
     - 48.926
     - 2.0631
     - 24.956
     - 8.2463
     - 40.137
     - 77.967

Every figure meets its row. The ss_high_cold row comes from a later run of that crossing alone,
after the fixture's start-up ramp replaced the stored guesses (`signoff sim crossings/crossings.toml
ac idle startup loops --corner ss_high_cold --samples 0`); its startup bench at 2.25 V and 85 C gave
a bias t90 of 10.268 us and an output t90 of 42.626 us. In the run of the other rows, the stored
guesses left ss_high_cold without an operating point in all four benches.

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
