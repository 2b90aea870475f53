Design review
=============

The plan was broken by working concrete cases through it before any circuit existed (R1 to R9), and
again by a second reading of the plan (C1 to C4). Each finding is kept here with its failing case,
its severity, the fix or the reason for none, and the run or test that covers it. Severity is high
where a binding row of the specification fails as planned.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Mirror units held at a VDS equal to the diode's VGS keep Z in saturation only from 1.23 V to
       1.72 V at slow_cold, while V1 swings from 1.05 V to 1.95 V at code 4, so Z_B clips.
     - high
     - Wide-swing cascode mirrors with a cascoded reference branch in the DAC and in the plain CCII.
     - kdac prints K at Z = VCM +- 0.55 V (k1_zhi, k1_zlo, k7_zhi, k7_zlo) at every corner.
   * - R2
     - isolbox n-wells tied to VDD put 40 fF to 100 fF from VDD onto V2 and X_B, worth 2 mV to
       5 mV at VOUT for 100 mV of ripple.
     - high
     - Each isolbox n-well is tied to its own p-well's source, and the kit's isolbox is instanced
       in tl_input at its drawn size.
     - psrr bench, with the well diodes in the netlist.
   * - R3
     - The ripple table used the wrong transfer for V2, counted VCM ripple once, and left out M3's
       drain, which follows VDD and moves X_B through DIBL.
     - high
     - Ripple budget rebuilt on the filter's own transfers, M3 and M4 at L = 1 um.
     - psrr bench at every corner.
   * - R4
     - The post-trim f0 budget closed only by root sum of squares; at a corner the terms add.
     - high
     - rX share halved, linear budget of -3.6 % (code 4) and -3.85 % (every code).
     - trim command bench at four supply and temperature points per process.
   * - R5
     - A flipped voltage follower puts VCM one VGS away from VDD/2, which moves with the corner.
     - high
     - VCM buffer is a unity-gain amplifier with a differential input.
     - vcm bench prints vcm_offset_mv, zout_ohm and the phase margin at every corner.
   * - R6
     - The ripple bench at trim 16 puts the slow corner's f0 near 1.55 MHz and reads 3 dB to 4.6 dB
       better than a trimmed part.
     - medium
     - psrr is a command bench that trims first.
     - psrr bench (alktrim.psrr).
   * - R7
     - VIN's DC within 0.1 V of VDD/2 puts X_A beyond its window at slow_cold.
     - medium
     - VCM is a pin and VIN's DC stays within 50 mV of it.
     - thd_vin_limits row at slow_cold with VIN's DC at VCM +- 50 mV.
   * - R8
     - 20 um^2 mirror units give about one chance in three that the worst of 30 samples passes 3 %.
     - medium
     - 40 um^2 units, systematic error below 0.5 %.
     - k_error row, 30 samples at each corner.
   * - R9
     - The trim search can round from code 31 to 32, which the bus wraps to 0, and a crossing below
       code 0 returns 0 with no flag.
     - medium
     - The search clamps at 0 and 31 and reports a crossing beyond either end.
     - tests/test_search.py, crossings at codes -0.7 and 31.7.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - M3's gate-drain and drain capacitance couple VDD into V2, X_B and, through the mirrors, into
       Z. The first schematic confirmed it and found more: the ripple row read 14.7 dB at tt.
     - high
     - Not by a cascode on M3, which does not fit the X window at slow_cold. M3's drain capacitance
       is balanced by a capacitor from VDD to XN, the PMOS gate lag by small feed capacitors, the
       I0 sink follows a copy of the I0 source, the DAC steers with cascode pairs, and a tap from
       VDD into XN cancels M3's drain effect on X_B. The steps are in doc/failures.rst.
     - ripple_rejection row: 43.6 dB, 47.7 dB and 38.5 dB at tt, slow_cold and fast_hot.
   * - C2
     - Mismatch of K(code)/K(4) adds to the every-code f0 error after trim, and no row with samples
       sees it.
     - medium
     - Covered. Each mismatch sample is trimmed at 3.3 V and 27 C as a tester would trim that die,
       then f0 is measured at every code at the ends of the budget: 2.81 % worst at the slow
       process, 105 C, 3.0 V, and 2.57 % at the fast process, -40 C, 3.6 V (5 samples each).
     - every_code_mismatch_slow and every_code_mismatch_fast rows.
   * - C3
     - Nothing held Q or the gain at f0, so capacitance at X_B or excess phase could move both by K
       and still pass every row.
     - medium
     - Project rows q_tracking and inband_gain (10 % each) on the bandpass bench at every corner.
       The case held in the other direction: loop delay raised Q by up to 43 % at code 7. The phase-lead
       compensation in doc/failures.rst holds both within 6.1 %.
     - q_tracking and inband_gain rows.
   * - C4
     - The low side of the Y window has no margin at slow_cold with VIN's DC 50 mV low, and the THD
       bench did not exercise it.
     - medium
     - Project row thd_vin_limits at slow_cold with VIN's DC at both limits: -60.8 dBc worst. The
       mirror offsets on V2 come from mismatch samples, see D8 below.
     - thd_vin_limits and thd_vin_limits_mismatch rows.

Review of the first landing
---------------------------

The first landing was read again as a designer would, with single benches run at the crossings,
under mismatch and through code changes. No binding row failed. The rows below changed circuits,
benches or rows. Their figures are of the netlists in ngspice named in each row; rows with samples
come from the project configuration's own rows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - sg13_hv_pmos models no n-well junction, so Y, X, V2, X_B, the bank tops and the VCM
       buffer's TAIL and VCM missed 36 fF to 80 fF each. With the junctions in, the bandpass bench
       at tt gave a Q error of 8.8 % and a gain of 0.93 at code 7.
     - high (q_tracking, inband_gain)
     - The kit's ddnwpsub on every well off a rail, placed through isolbox with its inner diode
       shorted. Lead on X_B, C1/C2 balance and the numerator lead retuned; the CCII gate-lag
       resistors went from 10 kOhm to 5 kOhm, which lowered the output noise at f0 from
       451 nV/rtHz to 353 nV/rtHz at tt, code 4.
     - ``signoff sim signoff/alktrimbandpass.toml kdac rx bandpass trim psrr thd idd vcm startup --corner tt,slow_cold,fast_hot --samples 0``:
       Q error 7.65 %, gain error 6.89 %, f0 after trim 2.55 %, ripple 47.6 dB worst.
   * - D2
     - Under mismatch at slow_cold, V1 and V2 sat near 0.1 V from VCM at code 1, and the 0.1 V
       operating-point guard took it for the false equilibrium. Matched units written with m=
       shared one mismatch draw.
     - high once mismatch rows run
     - Matched units as separate instances. The largest cause, the CCII's Z/X mirror error,
       reduced at its source (matched cascodes, mirror units of twice the area), and the I0
       sink follows a five-unit replica. Guard at 0.25 V, where Y of B leaves its window; tests
       on both sides of it. V1, V2 and VOUT offsets printed at every code by bandpass and trim.
     - tests/test_post.py; project row q_tracking_mismatch (bandpass, 30 samples at slow_cold).
   * - D3
     - The start-up bench timed VOUT against its own last value, so a part parked away from VCM
       passed, and IREF was present before VDD rose.
     - medium
     - V2 and VOUT are compared with VCM at the end of every start-up and recovery bench, as a
       printed figure under a project row (50 mV), so the offset is visible at every corner. A
       second bench ramps VDD over 1 ms and brings IREF 100 us later. A third starts from the
       operating point at code 0, where V2 rests 460 mV to 990 mV below VCM, and steps the code lines
       to 4 through 1 kOhm with 2 ns edges. Worst: 3.9 mV end offset, 8.9 us from IREF, 1.44 us
       recovery.
     - startup_end, startup_slow, startup_slow_end, recovery and recovery_end rows.
   * - D4
     - A failed meas in the kdac bench kept the previous slot's value, and K at the Z swing ends was
       printed but not judged.
     - medium
     - Both averages are cleared before each slot, and the deck quits with an error on a short
       transient or a slot below K = 0.5. K at Z = VCM +- 0.55 V is judged at the specification's
       3 %: 1.04 % worst of 30 samples at each corner.
     - k_error_swing row.
   * - D5
     - The ripple row was met at the three corners, but ff at 105 C and 3.0 V gave 37.3 dB, and the
       cancelling capacitors were tuned at three corners only.
     - medium (margin)
     - The output buffer's M3 drain moved onto a cascode with a filtered gate, which removes its
       part at the source. XCz in the CCII set over the twelve supply and temperature ends, where
       the worst is now 40.5 dB (ss, 105 C, 3.6 V). Under mismatch at ff, -40 C, 3.0 V the 10
       samples gave 36.9 dB to 41.7 dB, so the 40 dB aim is not held there (B's part, open).
     - project rows ripple_ends (psrr at 3.0 V and 3.6 V, -40 C and 105 C, every corner) and
       ripple_mismatch (5 samples at the fast process, -40 C, 3.0 V).
   * - D6
     - The failure log quoted ripple figures from runs that were not kept, and trim crossings that
       the present circuit does not give.
     - low
     - Each such line names the command that repeats it.
     - reading
   * - D7
     - The pending list held an own rule check for LU.b and the wide-metal spacing, but signoff's drc
       runs the kit's main and maximal decks, which hold them.
     - low
     - No rule check of our own. The pending row went.
     - ``signoff run signoff/dac_arrays.toml``: drc passed on both arrays, and the ties-missing fault
       fails it on LU.b.
   * - D8
     - No bench applied a mirror offset to V2 in the THD case at the VIN limits.
     - medium
     - Mismatch samples offset V2. THD at slow_cold with VIN's DC at VCM +- 50 mV and 5 samples:
       -60.3 dBc worst.
     - thd_vin_limits_mismatch row.
   * - D9
     - Output noise at tt, code 4, trim 15: 451 nV/rtHz at f0 and 569 uVrms from 0.1 MHz to
       20 MHz, against 41 nV/rtHz and 50 uVrms for the same R and C with ideal conveyors. The
       CCII's two 10 kOhm gate-lag resistors, added for compensation, made about 2 dB of it.
     - medium
     - Lag resistors cut to 5 kOhm with the capacitance raised to keep the lag. The noise bench
       runs at every corner in CI and gives 352 nV/rtHz at f0 at tt (an estimate). Each lag
       resistor is still the largest single device (141.6 and 136.4 nV/rtHz at f0), 31 % of the
       output noise power together, below the DCCCII's mirror arrays as a group (214.8 nV/rtHz).
       Halving them again moved Q at fast_hot out of its row (doc/failures.rst), so this stays.
     - noise bench and its printed-only row; ``make noise-attribution`` (doc/noise.rst).

Review of the built specification
---------------------------------

The built macro was read again and used as an integrator would, from the README, in a deck of its
own. The rows below are the findings of that reading and of the integration trial, and each figure
names its run. E2 and E3 were closed with the 4-bit arrays.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - id
     - failing case
     - severity
     - fix
     - run or test
   * - E1
     - After the trim at 27 C, f0 at code 4 fell by about 3 % from -40 C to 105 C at every corner
       (rppd's +170 ppm/K and rX), and the model's yield within 2 % was 6.36 % at slow_cold.
     - high for the stretch row trim_yield
     - An rhigh segment of 2 um x 2.34 um (1.74 kOhm at tt) in series with each resistor, so that
       R + Rh + rX has no slope between res_typ and res_wcs, and C1, C2 and the compensation capacitors
       xcl1 and xcl2 scaled with R'. The model fits the rhigh part of R, draws its local mismatch and the die's
       rhigh to rppd ratio, and the tester's last rounding step aims at the centre of the drift.
       After the trim, f0 at code 4 stays within 0.32 % (tt), 0.35 % (slow_cold) and 0.62 %
       (fast_hot) over -40 C to 105 C (model sweep, extracted), and trim_yield is 99.99 % (tt),
       99.15 % (slow_cold) and 99.95 % (fast_hot) (model bench, extracted, the clean-clone CI run
       of commit 7b44a36).
     - model bench (trim_yield) at the three corners in CI; ``make model-sweep`` (doc/model.rst);
       trim rows
   * - E2
     - The array units are two long fingers, so the P array is 37 um x 190 um, and bit 2 sits on the
       outer ring, where a curved gradient along the long axis falls mostly on it.
     - medium
     - The 4-bit arrays keep the two-finger unit in an 18 x 4 grid (P 89.8 x 130.8 um, N 110.4 x
       85.8 um), with every group point-symmetric and B, C and D at nearly the same mean squared
       distance from the centre. Near-square 8-finger units in an 8 x 8 grid were drawn too and
       tripled the whole filter's simulation time (doc/failures.rst). Quadratic gradient error at
       codes 2 to 15: 0.024 % to 0.036 %, against up to 0.084 % for the 3-bit plan.
     - ``make gradient`` (doc/gradient.rst, model of the placement plans); tests/test_gradient.py
   * - E3
     - Supply current rises as the code falls (code 0 draws the most), because an unselected group
       sends its P half to VSS and its N half from VDD.
     - medium
     - An unselected group has its one cascode off and carries no current. The current now rises by
       about 85 uA a code, from 0.71 mA at code 0 to 1.99 mA at code 15 at tt, and the project row
       supply_current_code15_highest holds code 15 above every other code at the three corners.
     - idd at every code 0 to 15 and corner (figures in the README)
   * - E4
     - Subcircuit names (bias, vcm, ccii, tl_input, trim_bank) were global, and a chip deck's own
       ``.subckt vcm`` replaced the macro's with only a warning.
     - medium (integration)
     - Every subcircuit below the top cell carries the prefix alktrim\_.
     - tests/test_include.py runs doc/instance.sp beside tests/cases/chip_cells.spice (bias, vcm and
       ccii of a chip deck) and fails if f0 or the peak gain moves or ngspice reports a redefined
       subcircuit. A chip cell named alktrim_vcm must be reported, which checks the check.
   * - E5
     - Every operating point without gmin stepping first printed a singular matrix at the bias
       cell's rppd strap (n.xfilter.xbias.xrstrap.nr1#i1): the IREF pin was held by its current
       source alone.
     - low
     - The pin sits on the reference diode and the strap feeds the gate line NB. NB, NC and the
       supply current did not move, and the pin fell by the strap's 2.7 mV to 3.2 mV (0.727 V at
       tt, 0.817 V at slow_cold, 0.621 V at fast_hot; operating points of 9665a97, schematic).
     - tests/test_include.py fails on "singular matrix" in the instance deck's log, with and
       without noopiter.
   * - E6
     - The README labelled rX "schematic" though the rx bench simulates the extracted arrays,
       called 1.39 mA the worst of three corners though the row runs at tt, and said that later
       commits changed documents only.
     - low
     - The README says which corners a row runs at and what changed after the run. The datasheet
       names each row's source from the cells that the run marks as extracted.
     - reading; tests/test_datasheet.py
   * - E7
     - The IR-drop comment of the array script said that every group sees the same mean drop.
     - low
     - The comment gives the group means from the script's placement and rails: C sits 27 uV (P)
       and 15 uV (N) further from the rail than R and A, 0.02 % and 0.01 % of current.
     - reading (layout/dac_arrays.py)
   * - E8
     - The README did not say that the kit's .spiceinit needs PDK=ihp-sg13g2, where it lives, which
       bits are least significant, what code 0 does, or the IREF pin voltage. IREF tolerance,
       source impedance and a larger load were not simulated.
     - medium (integration)
     - README integration section. An interface bench trims once at 10 uA, then runs code 4 with
       IREF at 9 and 11 uA, a 0 Ohm source and 5 pF on VOUT, and code 0. On 190835c (schematic)
       f0 moves 0.16 % at most, Q and gain 1.42 % at most. At code 0 VOUT sits 238 mV (slow_cold)
       to 692 mV (fast_hot) below VCM, and the supply current is the highest, 2.10 mA at fast_hot
       (idd).
     - interface bench at the three corners, printed-only row interface_f0_shift and the
       datasheet's interface section; tests/test_interface.py
   * - E9
     - The pending reason of k_error_stretch repeated the plan's estimate of ten times the unit area.
     - low (record)
     - The reason gives the measured figures: kdac with 30 samples at tt (extracted arrays), K at
       code 1 has a sigma of 0.386 % and a mean of +0.115 %, so 3 sigma within 1 % needs about 1.34
       times the unit area (1.7 times with the mean).
     - kdac with samples; signoff/pending
   * - E10
     - The clean-clone CI took 1,618 s, and trim and psrr took about 60 % of it, because every
       supply and temperature end trimmed the same die again.
     - medium (CI)
     - The project's row ripple_ends reads the bench psrr_ends, which trims once at 3.3 V and 27 C
       and then measures the ripple at each end of the process. The locked rows keep their points.
       The README tables the CPU minutes of every bench. The clean-clone CI run of commit 7b44a36
       took 1402 s on 8 cores.
     - the clean-clone CI run; tests/test_psrr.py, tests/test_runtime.py
   * - E11
     - The datasheet's response plot was untrimmed (trim 16), so slow_cold and fast_hot sat about
       18 % off target, the plots named no run, and the noise table printed raw figure names.
     - low (record)
     - The response plot reads the trim bench's own sweeps (response1.raw to response7.raw in each
       point folder) at the corner's supply and temperature where the trim bench ran there, names
       the point and its trim code, and marks the targets. Every plot carries the run's name, and
       the noise table gives plain names.
     - tests/test_datasheet.py

Review of the plan beyond the specification
-------------------------------------------

The plan for the later work (fourth K bit, independent Q, standby, the rhigh segments, the drawn
passive network) was read against the built circuit and its figures. F1 and F2 were closed with
the fourth K bit. F3 is closed for K and waits for the Q control for its Q term.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - id
     - failing case
     - severity
     - fix
     - run or test
   * - F1
     - The measured Q/sqrt(K) trend of codes 1 to 7, extended, puts Q about 24 % high at code 15 at
       fast_hot and 8.5 % low at slow_cold, because the delay left after compensation grows with K.
     - high
     - The gate load of the off units is taken out by a lead on the reference cascode sources that
       each bit switches in while it is off, so B's delay stays within 0.2 ns over the codes, and
       the CCII's gate lag is rhigh, which shortens where the mirror slows. q_tracking and
       inband_gain hold codes 1 to 15 at the three corners (README). At the crossing of fast
       transistors and fast passives at -40 C they miss by 2.5 % and 3.2 % (doc/crossings.rst,
       signoff/pending).
     - bandpass at every code at the three corners; q_tracking_mismatch at codes 1, 7, 8 and 15;
       ``make crossings``
   * - F2
     - An unselected group whose P and N halves return in series still draws its current, and the
       code-15 budget started from 1.28 mA and not from the measured 1.39 mA.
     - high
     - No current in an unselected group, and Iq cut by 8 % (90 uA to 83 uA, M3 and M4 at 3.32
       times M1 and M2) for the fourth bit alone, because the Q output's cost is not known yet and
       a larger cut slows the mirror that the code-15 compensation works against. Code 7 draws
       1.31 mA and code 15 1.99 mA at tt.
     - idd at every code and corner
   * - F3
     - The input range of 200 mV sqrt(K)/Q reaches 400 mV at q = 0.5, past the Y and X windows at
       slow_cold, and V1 swings 0.8 V peak at code 15.
     - high
     - For K alone the input range at f0 is min(200 mV, 0.55 V / sqrt(1 + Q^2)), 200 mV up to code
       7 and 134 mV at code 15 (datasheet). THD at code 15 and f0 with 134 mV holds -61.7 dBc at
       slow_cold. The Q term waits for the Q control.
     - thd_code15 at slow_cold; the Q ends with the Q control
   * - F4
     - The post-trim budget closed at tt only: one code is 1.96 % at ss, rhigh's +-25 % corners
       against rppd's +-10 % leave slope at the resistor corners, supply costs about 0.35 %, and the
       model drew no die-to-die rhigh to rppd ratio.
     - high for the stretch row trim_yield
     - Rh sized for no slope between res_typ and res_wcs, so the slow corner with its largest code
       drifts least; the model draws rhigh (8.33 %) and rppd (3.3 %) sheet resistance apart for
       each die from the kit's statistical library; the last rounding step aims at the centre of
       the drift that the model predicts, from a table of three points; the budget per corner is in
       doc/model.rst. trim_yield: 99.99 %, 99.15 % and 99.95 % at tt, slow_cold and fast_hot (the
       clean-clone CI run of commit 7b44a36, extracted).
     - model bench at the three corners in CI; ``make model-sweep``; tests/test_search.py
   * - F5
     - CI stood at 1,618 s of its 30 minutes, and more codes and drawn cells each add to it.
     - high (CI)
     - One trim per process in the project's end rows (psrr_ends), the long sweeps as make targets
       outside CI (model-sweep, crossings, noise-attribution), and a table of CPU minutes per bench
       in the README. Benches share no results and write no cache, so the trim codes are not reused
       across benches. The clean-clone CI run of commit 7b44a36 took 1402 s on 8 cores.
     - the clean-clone CI run


Review of the drawn passive network and the fourth-bit work order
-----------------------------------------------------------------

The filter with rhigh in each resistor and the drawn passive network was read again (G1 to G7),
and the work order for the fourth K bit was read against the built netlists (H1 to H5). The rows
below carry the fixes made with the fourth bit. Figures named "CI" come from the clean-clone run
that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The model's yield was thought optimistic at slow_cold's -40 C end, where the model and the
       transistors seemed to move f0 differently.
     - high for trim_yield
     - The model bench runs the nominal die on transistors at its own trim code at the trim point
       and at each supply and temperature end, prints the model minus the transistors there, and
       the yield with those offsets taken against the trim point (yield_end_offset_pct). The
       project row model_ends holds the worst end within 0.5 %. The model now carries the capacitor
       across R1, the CCII's rhigh gate lag and B's delay per code.
     - model bench at the three corners (model_ends, CI); tests/test_model.py
   * - G2
     - doc/crossings.rst described a filter that no longer existed.
     - medium (record)
     - ``make crossings`` run again on commit d2da291. Two crossings miss: Q and gain 12.5 % and
       13.2 % low at codes 12 to 14 at ff, bcs, -40 C, 3.6 V, and ripple 33.9 dB at ff, wcs,
       105 C, 3.6 V. Both are in signoff/pending.
     - ``make crossings``
   * - G3
     - Figures called extracted included estimated top-level wires.
     - medium (record)
     - Labels say "extracted arrays and network, estimated top-level wires". The bandpass bench at
       tt with every top-level wire load doubled (commit a49aa99) moved f0 at code 4 by -0.53 %
       (1.8435 to 1.8337 MHz), Q at code 4 by -0.77 % and at code 15 by -2.5 %, and the worst Q and
       gain errors from 7.64 % and 8.31 % to 9.47 % and 9.71 %. The Q rows are the ones that the
       drawn top level will move.
     - bandpass at tt, once, outside CI
   * - G4
     - The integrator's include is the schematic view, about 3 % above the signed-off filter in f0.
     - high (integration)
     - Loads inside the drawn cells' schematics fail signoff's LVS ("ideal elements fail"), and
       loads in a parent count twice (H3). ``make include`` writes
       build/alktrimbandpass_extracted.inc with the extracted cells; the README says which view
       each include is; doc/instance.sp uses the schematic view's own tt trim code (14). The views
       row prints the committed include's gap (2.8 % to 3.4 %) and stays open in signoff/pending.
     - views bench at the three corners (view_gap); tests/test_views.py; tests/test_include.py
   * - G5
     - alktrim/judge.py judged figures against the locked rows.
     - high (rule)
     - judge.py, its test and its case are gone; ``make trim`` runs the trim bench through
       ``signoff sim``, and the datasheet takes each row's status from the report of its run.
     - reading; tests/test_datasheet.py
   * - G6
     - The pin conditions came from an old schematic run, and the ripple benches take VIN's DC from
       a copy of the VCM pin, so part of VCM's ripple cancels.
     - medium
     - The README's pin conditions and code-0 table come from the CI run's interface and idd
       benches. psrr prints the rejection again with VIN's DC from a quiet VDD/2 source: 38.96,
       36.77 and 42.50 dB against 39.16, 36.88 and 42.88 dB at tt, slow_cold and fast_hot
       (commit a49aa99), so the copy of VCM helps by 0.1 dB to 0.4 dB.
     - psrr at the three corners (rejection_quiet_db); interface and idd in CI
   * - G7
     - An integrator's deck prints r3_cmc "vmax" warnings during the operating point.
     - low
     - The README says what they are and that both starts give the same response;
       tests/test_include.py fails if a deck prints them and the paragraph is gone.
     - tests/test_include.py
   * - H1
     - An off unit in triode loads the reference gate more than an on unit, so the mirror delay
       changes with the code.
     - high
     - Measured 1.24 (P) and 1.27 (N) times the load of an on unit (AC at tt, schematic). Per-bit
       leads on the reference cascode sources, switched in while a bit is off, hold B's delay at
       7.31, 7.29, 7.30 and 7.28 ns at codes 1, 7, 8 and 15 at tt (8.15 to 7.20 ns without them).
     - bandpass at every code; the model prints B's delay per code
   * - H2
     - Fifteen codes add about 40 % to CI.
     - high (CI)
     - The steering fault runs one kdac at tt (k_error_typical); the mismatch rows of Q and f0 run
       at codes 1, 7, 8 and 15 (and 4 for the trim); kdac slots of 4 us at 50 ns steps, AC sweeps at
       200 points a decade, THD at 200 steps a cycle, ripple at 4 ns steps, each checked against
       the finer run; a run budget per bench (``minutes``); the longer sweeps are ``make
       mismatch-sweep`` and ``make crossings``. The README keeps the CPU table of the CI run.
     - the clean-clone CI run
   * - H3
     - Wire loads in a parent count twice once the child is extracted.
     - high (G4)
     - No loads were added to a parent; the extracted view reaches integrators through ``make
       include``.
     - views bench
   * - H4
     - The ripple cancellation was sized for three bits.
     - high
     - XCz raised from 15 fF to 30 fF for the Z-side cascodes of bit 3. ripple_rejection holds
       (36.9 dB worst, slow_cold) and ripple_mismatch holds (39.3 dB), but ripple_ends misses at
       the slow process at 105 C and 3.6 V (33.5 dB); 20 fF and 40 fF did not help there
       (doc/failures.rst, signoff/pending).
     - psrr, psrr_ends, psrr_mismatch at the three corners
   * - H5
     - The 12 % to 15 % current cut came from a budget with the Q output in it.
     - medium
     - Iq cut by 8 % (90 uA to 83 uA) for the fourth bit alone; code 15 draws 1.99 mA at tt. The Q
       output will take its own cut once its cost is known.
     - idd at every code and corner
   * - H6
     - ripple_mismatch's reason said the fast process spreads most; the slow process was never run
       with mismatch, and fails there.
     - medium (documents)
     - The reason, about and README name the fast point only; ripple_ends lists the slow failures.
     - reading
