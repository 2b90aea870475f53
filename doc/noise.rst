Output noise
============

The filter's noise is the noise of its two conveyors, shaped by the band-pass. Every source that
lands on V2 as a current reaches VOUT through about 22.9 kOhm at f0, and every current into X_B is
copied K times into V1. The passive floor of the same filter, R1 and R2 with ideal conveyors, sits
about 18 dB lower. All figures here are small-signal estimates from ngspice's .noise at the
operating point, so they hold no large-signal, clocked or settling noise. No limit of the
specification binds noise, and no row judges these figures.

Noise bench
-----------

``bench/noise.sp`` runs the whole filter at code 4 and trim 16 in the bandpass bench's fixture
(VIN driven through 1 kOhm from a source that rides on the VCM pin, 2 pF on VOUT). In one deck it
finds f0 and the gain at f0 from an AC run (the magnitude peak of VOUT against the source, as in
the bandpass bench), then runs .noise at VOUT from 0.1 MHz to 21 MHz at 100 points a decade. The
post step (``python3 -m alktrim.noise post``) reads the noise spectrum, interpolates it at f0 and
integrates it over 0.1 MHz to 20 MHz, taking the power density as a power law between points. It
fails when the operating point is the false one, when a raw file is missing or garbled, and when
its own integral over the sweep differs by more than 2 % from ngspice's onoise_total.

The input-referred figures divide the output figures by the gain at f0. For a band-pass, the input
density far from f0 grows without bound, so the input-referred total is the band total at VOUT
over the in-band gain, the noise that a tone at f0 sees.

Beside the filter, the same deck holds a reference filter with ideal conveyors, which is a bench
fixture and not part of the macro. It keeps the kit's parts of the filter, an instance of the
passive network alktrim_rc_network at trim 16 (R1, R2, both banks and the V1 balance capacitor),
whose figures below predate the rhigh segments. Each conveyor is
V(X) = V(Y) and a current K I(X) out of Z (K = 1 for A, 4 for B), R2 returns to an ideal VDD/2,
and the output is V2. The phase-advance capacitors that cancel the conveyors' delay have nothing to cancel
there, so they are left out. The reference gets its own 1 kOhm source.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - noise_f0_mhz
     - MHz
     - f0 of the filter from the AC run
   * - noise_gain_f0
     -
     - gain from the source to VOUT at f0
   * - out_noise_f0_est_nv_rthz
     - nV/rtHz
     - output spot noise at f0, estimate
   * - out_noise_band_est_uvrms
     - uVrms
     - output noise from 0.1 MHz to 20 MHz, estimate
   * - in_noise_f0_est_nv_rthz
     - nV/rtHz
     - output spot noise at f0 over the gain at f0, estimate
   * - in_noise_band_est_uvrms
     - uVrms
     - output band noise over the gain at f0, estimate
   * - ideal_f0_mhz
     - MHz
     - f0 of the reference filter
   * - ideal_out_noise_f0_est_nv_rthz
     - nV/rtHz
     - reference output spot noise at its own f0, estimate
   * - ideal_out_noise_band_est_uvrms
     - uVrms
     - reference output noise from 0.1 MHz to 20 MHz, estimate
   * - noise_over_ideal_f0_db
     - dB
     - spot noise of the filter over that of the reference

Results at the corners
----------------------

Each column comes from ``signoff sim signoff/alktrimbandpass.toml noise --corner CORNER
--samples 0`` on commit c392b5e. The mirror arrays are simulated from their extracted layouts
(``make layout`` first), the other blocks from their schematic netlists. There is no mismatch. One
run, the deck and the post together, took 12 s to 17 s on one core at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 (MHz)
     - 1.9111
     - 1.6071
     - 2.2996
   * - gain at f0
     - 0.9488
     - 0.9326
     - 0.9893
   * - output spot noise at f0 (nV/rtHz)
     - 352.39
     - 355.67
     - 350.79
   * - output noise, 0.1 MHz to 20 MHz (uVrms)
     - 445.4
     - 416.4
     - 474.98
   * - input-referred spot noise at f0 (nV/rtHz)
     - 371.4
     - 381.38
     - 354.57
   * - input-referred band noise (uVrms)
     - 469.42
     - 446.5
     - 480.1
   * - reference f0 (MHz)
     - 2.1498
     - 1.7962
     - 2.6095
   * - reference spot noise at f0 (nV/rtHz)
     - 41.61
     - 38.29
     - 44.61
   * - reference band noise (uVrms)
     - 53.27
     - 44.78
     - 62.99
   * - filter over reference at f0 (dB)
     - 18.56
     - 19.36
     - 17.91

The reference lands where the resistors put it. At tt, R1 and the 1 kOhm source reach V2 as the
input does, and R2 reaches it as VCM does, with a gain near Q = 2. With 18.2 nV/rtHz from each
20 kOhm resistor and 4.1 nV/rtHz from the source, that is sqrt(18.6^2 + 36.4^2) = 40.9 nV/rtHz,
against 41.61 nV/rtHz from the bench. The reference has no rX, no Y and Z loads and no phase-advance
capacitors, so its f0 sits about 12 % above that of the filter.

With the rhigh segments
-----------------------

Each of R1 and R2 now carries a 1.74 kOhm rhigh segment (tt) in series with its 20 kOhm of rppd,
and every capacitor of C1 and C2 shrank with R' to hold f0, so the filter's impedances are about
8.5 % higher. The table compares ``signoff sim signoff/alktrimbandpass.toml noise --corner CORNER
--samples 0 --schematic`` on commit 520eab8 (before the passive network) with the same command on
commit ea46416. Every block is simulated from its schematic netlist in both.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - slow_cold, before
     - slow_cold, after
     - fast_hot, before
     - fast_hot, after
   * - f0 (MHz)
     - 1.9112
     - 1.9276
     - 1.6072
     - 1.5813
     - 2.2998
     - 2.3755
   * - output spot noise at f0 (nV/rtHz)
     - 354.70
     - 379.80
     - 357.37
     - 391.32
     - 353.95
     - 372.87
   * - output noise, 0.1 MHz to 20 MHz (uVrms)
     - 447.0
     - 482.81
     - 417.61
     - 456.43
     - 477.07
     - 510.53
   * - input-referred spot noise at f0 (nV/rtHz)
     - 371.64
     - 402.91
     - 381.78
     - 425.28
     - 354.49
     - 375.07
   * - reference spot noise at f0 (nV/rtHz)
     - 41.61
     - 43.70
     - 38.29
     - 40.73
     - 44.61
     - 46.26

The output spot noise at f0 rises by 7.1 % (tt), 9.5 % (slow_cold) and 5.3 % (fast_hot). Most of it
is the conveyors' current noise, which reaches VOUT through impedances that grew with R'. The
rhigh segment makes thermal noise of 4kT/R at its own temperature: in .noise, the segment alone, an
rppd alone and the two in series read within 0.01 % of sqrt(4kTR) at res_typ, res_bcs and res_wcs
and at -40 C, 27 C and 105 C (the kit's noise follows the temperature only when a .control loop
sets both ``set temp`` and ``option temp``). The reference filter, whose noise is that of the
passives, rises by 5.0 %, 6.4 % and 3.7 %. At slow_cold the rhigh segment is a larger share of R
(rhigh moves by +25 % at res_wcs, rppd by +10 %), and f0 at trim 16 moved 1.6 % down.

Attribution
-----------

We attribute the noise by making one part noiseless in a copy of the netlists and comparing the
totals. The per-device entries that .noise prints are not used, because with the kit's OSDI
devices they can add up to several times the total. ``make noise-attribution`` runs this outside
CI at tt, with every block (the mirror arrays too) from its schematic netlist, and writes the table
to ``doc/noise_attribution.rst``. Each run of the filter takes about 8 s on one core. The whole
target, 25 runs of the filter and one of the rppd values on two cores, took 108 s.

The share of a part is sqrt(total^2 - rest^2). This is exact only if making the part noiseless
leaves the transfer of every other source alone, so the copies change nothing but the noise:

- An rppd becomes a copy of the kit's rppd subcircuit with the r3_cmc instance switch
  ``sw_noise=0``. Resistance, substrate capacitance and temperature law stay those of the kit.
- A MOS becomes a copy of the kit's sg13_hv_nmos or sg13_hv_pmos subcircuit whose PSP model card
  has the thermal and flicker coefficients at zero (fnto, nfalw, nfblw, nfclw and their edge
  counterparts). PSP gives the thermal noise of its gate, bulk, well and junction resistances no
  switch, so the same copy also sets those resistances (rshg, rgo, rbulko, rwello, rjunso, rjundo)
  to zero.
- Where one instance of a shared block must go quiet alone (the input stage of the DCCCII, the
  CCII or the output buffer, all three tl_input), the copy gives that instance its own renamed
  tl_input.

Two checks show that the method holds at tt. With every MOS and rppd of the macro and the source
resistor noiseless, 1.2 nV/rtHz of 354.7 nV/rtHz remains at f0, and the f0 of every quiet copy
stays within 0.002 % of the whole filter's. The shares of the disjoint rows add up, as squares, to
354.8 nV/rtHz at f0 and 447.0 uVrms in the band, against a total of 354.7 nV/rtHz and 447.0 uVrms.

Turning an rppd into a plain resistor of the same value with noisy=0 does not work here. The plain
resistor drops the rppd's capacitance to the substrate, which moves f0 by 0.08 %, and that moves the
total more than the resistors' own noise does. Made noiseless that way, R1 and R2 together show no
share at f0 at all, while the quiet copies give them 16.5 nV/rtHz and 34.7 nV/rtHz, near the 17.4
nV/rtHz and 36.4 nV/rtHz that their thermal noise predicts. Both checks are printed with the table.
The same rows also show that the poly resistors make noise in .noise. With every rppd quiet and only
the channel noise of every MOS off, 51.3 nV/rtHz remains at f0, which is the noise of PSP's
parasitic resistances.

Main shares at tt, code 4, trim 16 (from ``make noise-attribution`` on commit c392b5e, schematic):

.. list-table::
   :header-rows: 1

   * - part
     - share at f0 (nV/rtHz)
     - share in band (uVrms)
   * - mirror arrays of the DCCCII, all units
     - 214.8
     - 275.6
   * - of which the four reference units
     - 192.0
     - 246.4
   * - CCII gate-lag resistors XRgp and XRgn
     - 196.6
     - 242.0
   * - of which XRgn alone
     - 141.6
     - 174.3
   * - CCII output mirrors and their cascode bias
     - 147.7
     - 182.8
   * - output buffer
     - 92.1
     - 119.3
   * - I0 source, sink and gate bias of the DCCCII input stage
     - 84.8
     - 105.6
   * - VCM block
     - 37.9
     - 54.8
   * - R2
     - 34.7
     - 43.1
   * - R1
     - 16.5
     - 20.3

The VCM block's share includes the path through the fixture, whose source rides on the VCM pin as
an application's source would. The translinear loops themselves (M1 to M4) make little: 11.7
nV/rtHz in the DCCCII and 5.6 nV/rtHz in the CCII.

Compensation parts
------------------

The two 5 kOhm gate-lag resistors of the CCII output mirrors were added to hold Q and the gain
at f0 over the corners. They are the largest single noise sources of the filter. XRgn alone makes
141.6 nV/rtHz at f0 and XRgp 136.4 nV/rtHz, and together they make 196.6 nV/rtHz, 31 % of the output
noise power at f0 and 29 % in the band. Only the DCCCII's mirror arrays, counted as one group of 32
active units, make more (214.8 nV/rtHz). Their four reference units alone make 192.0 nV/rtHz, a
little less than the two resistors at f0 and a little more in the band (246.4 uVrms against
242.0 uVrms). The circuit is left as it is. The other compensation parts are small: the ripple
cancelling resistor XRcancel makes 10.2 nV/rtHz, the MOS phase-advance capacitor on X_B 1.0 nV/rtHz.

The lag resistors were 10 kOhm before, and ``doc/failures.rst`` records how halving them lowered
the output noise at f0.

Not run
-------

- The attribution ran at tt only, on the schematic netlists, with no mismatch.
- The noise bench runs at code 4 and trim 16 only, with no mismatch and no supply or temperature
  points beyond the corners' own.
- Noise below 0.1 MHz, where the flicker noise of the mirrors rises, is not integrated.
- The model's noise figure is one fitted current at V2 (doc/model.rst), an estimate at f0 only.
