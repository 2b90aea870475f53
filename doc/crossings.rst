Crossings
=========

The three corners of the sign-off pair slow transistors with cold, low supply and slow passives,
and fast transistors with hot, high supply and fast passives. The crossings below pair them the
other way. They run once per circuit, outside CI, with ``make crossings``, which draws the arrays
and then runs ``signoff sim crossings/crossings.toml kdac rx vcm idd startup bandpass trim psrr``
(no mismatch). The configuration repeats the specification's limits and the project rows without
their ``at`` points, so each bench runs at the crossing's own supply and temperature. The mirror
arrays are simulated from their extracted layouts, the rest from the schematic netlists.

The figures below come from that run on commit 76cc331, except start-up. The first run left out
start-up's post-processing step in the crossings configuration, so no settling time was printed;
``signoff sim crossings/crossings.toml startup`` gave those figures after the fix. Nothing
stopped working and every row was met, so no block needed mending and no crossing became a row.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - passives
     - supply
     - temperature
   * - ss_hot_low
     - ss
     - wcs
     - 3.0 V
     - 105 C
   * - ff_hot_low
     - ff
     - bcs
     - 3.0 V
     - 105 C
   * - ff_cold_high
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - ss_cold_bcs
     - ss
     - bcs
     - 3.0 V
     - -40 C
   * - ff_hot_wcs
     - ff
     - wcs
     - 3.6 V
     - 105 C

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - \|K/code - 1\| (%)
     - 3
     - 0.017
     - 0.038
     - 0.052
     - 0.093
     - 0.149
   * - K at the Z swing ends (%)
     - 3
     - 0.092
     - 0.081
     - 0.045
     - 0.149
     - 0.153
   * - rX (Ohm)
     - 1000
     - 440
     - 419
     - 299
     - 324
     - 412
   * - trim code (crossing)
     -
     - 5 (4.81)
     - 29 (28.74)
     - 29 (28.74)
     - 29 (28.61)
     - 5 (4.90)
   * - f0 at code 4 after trim (%)
     - 4
     - 2.54
     - 1.93
     - 1.48
     - 0.97
     - 1.96
   * - f0 at every code after trim (%)
     - 4
     - 2.63
     - 2.04
     - 1.62
     - 1.17
     - 2.00
   * - ripple rejection (dB)
     - 34
     - 42.1
     - 43.5
     - 43.7
     - 40.3
     - 39.8
   * - Q error, trim 16 (%)
     - 10
     - 4.95
     - 6.20
     - 5.85
     - 5.84
     - 4.87
   * - gain error, trim 16 (%)
     - 10
     - 5.57
     - 6.53
     - 7.37
     - 7.49
     - 5.42
   * - supply current, code 7 (mA)
     - 2
     - 1.38
     - 1.40
     - 1.41
     - 1.36
     - 1.42
   * - VCM buffer phase margin (deg)
     - 45
     - 88.3
     - 87.9
     - 87.5
     - 87.6
     - 88.3
   * - start-up (us)
     - 200
     - 47.6
     - 34.0
     - 34.3
     - 33.3
     - 49.0
   * - V2 and VOUT from VCM after start-up (mV)
     - 50
     - 2.2
     - 1.6
     - 3.5
     - 3.1
     - 2.9

Notes on the run:

- The trim is made at 3.3 V and 27 C, so crossings that share a process and passive corner share
  a trim code. ss with bcs passives trims to code 29 like the fast process, because the capacitors
  set most of the spread.
- The two ff crossings at 105 C gave 43.5 dB (bcs) and 39.8 dB (wcs) of ripple rejection. The
  crossing with wcs passives is the lowest point of this run and sits just under the 40 dB design
  aim, with 5.8 dB to the limit.
- The supply current at code 0, which no row binds, was 1.99 mA to 2.09 mA.
- Not run at the crossings: mismatch, THD, the slow start-up and the recovery bench.
