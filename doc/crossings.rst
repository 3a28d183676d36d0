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

The last run, from `make robustness` after the start-up follower on vcas and the QCC collector
resistor were added (extracted core, `make crossings`). The limits are the rows of
signoff/ilotra.toml: fo 45 to 80 kHz, Q 1.7 to 2.4, supply current at most 45 uA (a tt row,
printed here for reference), both start-up times at most 50 us, phase margin at least 45 degrees.
The startup bench also ran at 2.25 V and 85 C and with a 1 us ramp at each crossing, for the rows
output_startup_low_hot and npn_vce_ramp_1us. The last column is the highest VCE of any conducting
npn13G2 on the 10 us and the 1 us ramp, for which the specification sets a limit at fast_hot alone.

.. list-table::
   :header-rows: 1
   :widths: 24 9 8 10 9 9 9 12

   * - Crossing
     - fo, kHz
     - Q
     - Supply current, uA
     - Bias t90, us
     - Output t90, us
     - Phase margin, deg
     - VCE on ramps, V
   * - ss_high_cold
     - 48.782
     - 2.0134
     - 18.952
     - 8.4507
     - 40.010
     - 77.28
     - 1.628, 1.707
   * - ss_low_hot
     - 47.661
     - 1.9838
     - 24.410
     - 10.253
     - 42.216
     - 78.04
     - 1.370, 1.438
   * - ff_low_hot
     - 72.403
     - 2.0500
     - 30.156
     - 10.239
     - 31.257
     - 75.95
     - 1.276, 1.332
   * - ff_high_cold
     - 73.361
     - 2.0519
     - 23.236
     - 7.7614
     - 29.272
     - 69.55
     - 1.479, 1.601
   * - slow_devices_fast_passives
     - 72.407
     - 2.0085
     - 22.866
     - 9.6818
     - 31.554
     - 76.44
     - 1.557, 1.612
   * - fast_devices_slow_passives
     - 48.825
     - 2.0551
     - 24.931
     - 8.2380
     - 39.790
     - 71.71
     - 1.312, 1.421

Every crossing has an operating point in the ac, startup and loops benches, and every figure above
meets its row. The idle bench has none at ff_low_hot with trim code 011, where a transient from the
supply ramp gives a smallest saturation margin of 30.9 mV (doc/design_notes.rst, "npn13G2 VCE on
supply ramps"), and at ss_low_hot code 011 the input stage's cascodes run at -31.9 mV against Vdsat
(doc/design_notes.rst, "Crossings at the trim extremes"). The same run gives stopband_db -54.42 dB
at slow_devices_fast_passives, 0.58 dB past its row, which the specification holds at its three
corners. output_startup_low_hot is longest at ss (42.22 us at 2.25 V and 85 C).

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
