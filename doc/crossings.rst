Crossings
=========

The three corners of the sign-off pair slow transistors with cold, low supply and slow passives,
and fast transistors with hot, high supply and fast passives. The crossings below pair them the
other way. They run once per circuit, outside CI, with ``make crossings``, which draws the arrays
and then runs ``signoff sim crossings/crossings.toml kdac rx vcm idd startup bandpass trim psrr``
(no mismatch). The configuration repeats the specification's limits and the project rows without
their ``at`` points, so each bench runs at the crossing's own supply and temperature. The mirror
arrays and the passive network are simulated from their extracted layouts, the rest from the
schematic netlists with estimated wires between the blocks.

The figures below come from that run on commit d2da291 (four K bits, 15 codes), with ``-j 4``,
12.4 minutes on 8 cores. Two crossings miss rows that the three sign-off corners meet:

- ff_cold_high (fast transistors, fast passives, -40 C, 3.6 V): Q and gain run 12.5 % and 13.2 %
  low at codes 12 to 14 (Q 3.27 at code 14, gain 0.868 at code 12). The loop-delay compensation
  leans on rhigh's corner following the MOS corner (doc/failures.rst). At -40 C rhigh, and with it
  the CCII's gate lag, is at its highest while the fast mirror is quick, so the leads take out
  more delay than the loop has and the damping grows with K.
- ff_hot_wcs (fast transistors, slow passives, 105 C, 3.6 V): ripple rejection 33.9 dB against
  34 dB, the same hot, high-supply weakness that ripple_ends shows at the slow process.

Both stand in signoff/pending. Every other row was met at every crossing.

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
   * - \|K/code - 1\|, codes 1 to 15 (%)
     - 3
     - 0.221
     - 0.121
     - 0.003
     - 0.113
     - 0.084
   * - K at the Z swing ends (%)
     - 3
     - 0.294
     - 0.187
     - 0.052
     - 0.172
     - 0.139
   * - rX (Ohm)
     - 1000
     - 476
     - 454
     - 324
     - 351
     - 446
   * - trim code (crossing)
     - 
     - 2 (2.31)
     - 27 (26.79)
     - 27 (26.79)
     - 26 (26.55)
     - 2 (2.48)
   * - f0 at code 4 after trim (%)
     - 4
     - 0.81
     - 0.69
     - 0.28
     - 0.95
     - 1.62
   * - f0 at every code after trim (%)
     - 4
     - 0.88
     - 0.71
     - 0.49
     - 1.09
     - 1.99
   * - \|Q/sqrt(code) - 1\|, codes 1 to 15, trim 16 (%)
     - 10
     - 3.47
     - 3.99
     - 12.54
     - 4.32
     - 9.41
   * - \|gain at f0 - 1\|, codes 1 to 15, trim 16 (%)
     - 10
     - 5.31
     - 6.67
     - 13.16
     - 7.05
     - 9.41
   * - ripple rejection, trimmed (dB)
     - 34
     - 34.4
     - 42.1
     - 43.5
     - 42.3
     - 33.9
   * - VCM phase margin (deg)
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
     - 49.1
   * - start-up end offset (mV)
     - 50
     - 3.1
     - 3.6
     - 2.0
     - 1.5
     - 4.4
   * - supply current, code 7 (mA)
     - 
     - 1.301
     - 1.320
     - 1.332
     - 1.283
     - 1.337
   * - supply current, code 15 (mA)
     - 
     - 1.969
     - 2.000
     - 2.021
     - 1.938
     - 2.030
   * - code 15 less the highest other code (uA)
     - 0
     - 83.5
     - 85.0
     - 86.2
     - 81.8
     - 86.6
