Filter model
============

The model (``alktrim/model.py``) describes the band-pass as a small-signal network of five nodes:
VIN (Y of the plain CCII A, behind the 1 kOhm source), X_A, V1, V2 and X_B. Each conveyor is an X
source that follows Y with a gain and a short delay, behind an X impedance of rX in series with a
small inductance. Its Y input has an admittance and also draws a current that follows the
derivative of the X current. Its Z output is an admittance, and a mirror copies the X current to Z
through a first-order lag and a delay. The buffer that copies V2 to VOUT is a gain with one pole.
Every term is fitted from a run of one block alone at the same corner, supply and temperature. The
whole filter is never used to fit a term; it is simulated only to be compared with the model.

With every parasitic at zero the network reduces to the ideal form

.. code-block:: text

   V2/VIN = s C1 R2' / (s^2 C1 C2 R1' R2' + s C2 R2' + K),   R' = R + rX
   f0 = sqrt(K / (C1 C2 R1' R2')) / 2 pi,   Q = sqrt(K C1 R1' / (C2 R2'))

and the tests check that reduction term by term. The model gives H(s) at VOUT, the phase of VOUT
against the VIN pin at the trim tone, and f0, Q and the gain at f0, which are measured on the model's
response over the transistor bench's own frequency grid (400 points a decade, 200 kHz to 10 MHz).

Terms and their block runs
--------------------------

Each block is simulated with AC at 1 kHz and at 1.94 MHz. Conductances, gains and rX come from the
1 kHz point, and capacitances, inductances, lags and delays from the 1.94 MHz point.

.. list-table::
   :header-rows: 1

   * - term
     - printed as
     - fixture
   * - rX and X inductance of each conveyor
     - ``rX_a_ohm``, ``rX_b_ohm``, ``lx_a_uh``, ``lx_b_uh``
     - AC current into X, Y held at VDD/2 through 1 kOhm, Z held at VDD/2; the Y current that the X
       current draws flows through that 1 kOhm and reads as about 0.8 uH more, which is taken out
   * - Y current against the X current
     - ``y_lead_a_ns``, ``y_lead_b_ns``
     - the same run: the Y current over the derivative of the X current
   * - mirror gain, lag and delay
     - ``k_a``, ``lag_a_ns``, ``delay_a_ns``, ``lag_b_k1_ns``, ``delay_b_k1_ns`` and so on for
       codes 7, 8 and 15
     - the same run: Z current against X current. The fall of its magnitude at 1.94 MHz gives the
       lag and the phase left over gives the delay; ``delay_*_ns`` is the whole phase at 1.94 MHz.
       B is run at codes 1, 4, 7, 8 and 15 and its lag and delay are interpolated between them
   * - K of each bit
     - ``k_bit0`` to ``k_bit3``, ``k_code4``, ``k_code15``
     - the same runs of B, the four bits solved from the five codes by least squares
   * - Z admittance
     - ``rz_a_kohm``, ``cz_a_ff``, ``rz_b_code4_kohm``, ``cz_b_code4_ff``, ``cz_b_code15_ff``,
       ``cz_b_pair_ff``
     - AC voltage on Z. A has X into R1 of a network instance. B has a second AC run in each of
       its decks, with X left on its current source, and a code 0 deck built from its two parts
   * - Y admittance, X follower gain and delay, X capacitance
     - ``cy_a_ff``, ``cy_b_ff``, ``follow_a``, ``follow_delay_a_ns``, ``cx_a_ff``, ``cx_b_ff``
     - AC voltage on Y, Z held, X into R1 of a network instance (A) or into a plain 20 kOhm resistor
       (B, code 4), the far-end current read. The delay is the phase of X against Y at 1.94 MHz once
       the X node's own RC is taken out, and the Y admittance is taken without the part that follows
       the X current
   * - buffer gain, pole and Y admittance
     - ``buffer_gain``, ``buffer_pole_ns``, ``cy_buffer_ff``
     - the output stage and its cascode as in the top cell, Y driven, 2 pF load
   * - each trim bank
     - ``bank_fixed_pf``, ``bank_lsb_ff``, ``bank_trim16_pf``, ``bank_coupling_ff``,
       ``bank2_fixed_pf`` and so on
     - ``alktrim_rc_network`` with V1 (or V2) driven, every other node held at VDD/2, at code 0, at
       each bit alone and at each pair of bits on that bank's own trim ports, at the trim point only;
       xcv1, R1's end capacitance and the V1 to V2 coupling are taken out
   * - R1 and R2 with their end capacitance
     - ``r1_ohm``, ``r2_ohm``
     - ``alktrim_rc_network`` with X_A (or X_B) driven and V1 (or VCM) held, the far-end current read
   * - the rhigh part of R1 and R2
     - ``r1_high_ohm``, ``r2_high_ohm``
     - the network's rhigh segment alone (XR1h, XR2h), driven at one end
   * - V1 to V2 coupling inside the network
     - ``cv1_v2_ff``
     - ``alktrim_rc_network`` with V1 driven and V2 held, both banks at trim 16, the V2 current read
   * - xcv1, xcl1, xcx, xcl2, wire loads and keeper wells
     - ``cv1_ff``, ``cl1_ff``, ``cx_cross_a_ff``, ``cl2_ff``
     - each part alone, sized as in its cell, driven at one end; xcx is driven at X_A and held at
       V1, and its far-end current is the part across R1
   * - gm/ID of the mirror units
     - ``gm_id_p_unit``, ``gm_id_n_unit``
     - one P and one N array unit on XP and XN of a code 0 DCCCII (drain at 0.35 V from its rail)

Each admittance is a conductance, a capacitance and an s^2 term, which comes from the change of its
real part between 1 kHz and 1.94 MHz. B's Z admittance is that of code 0, one term for each selected
bit and one term in the pair product of the selected bit weights (the sum of w_i w_j over the pairs
of selected bits, 70 at code 15). The pair term holds the Z capacitance at the higher codes, where
the selected groups load each other's gate line: 365 fF at code 15 at tt, against 298 fF for the sum
of the bits.

The X current of a conveyor is a small difference between the follower's output and the X node, a
few per cent of the X voltage near f0, so a term that moves it by a fraction of a per cent shows in
Q. After the four-bit changes the model lacked xcx across R1 and the CCII's rhigh gate lag (a pole of
about 13 ns at tt), and it put f0 at code 4 3.1 % high and Q at code 15 at 9.67 against 3.62 (tt,
run of commit a49aa99). The X inductance, the Y current that follows the X current and the 22 fF
between V1 and V2 in the network are smaller terms that show in Q at the higher codes, the last
because V1 swings up to seven times as much as V2.

Parts alone are read by instance name from ``spice/alktrimbandpass.spice`` and
``spice/alktrim_rc_network.spice``, with the network's own ``.param`` values put in. The network
fixtures instantiate ``alktrim_rc_network`` itself. Its trim ports are told apart by their own names
(TA0 to TA4 for C1, TB0 to TB4 for C2) and each bank is set at the trim code the model is given, so a
fault in the top cell's trim wiring moves the transistors' f0 and not the model's. In signoff mode
every listed cell comes from ``$SIGNOFF_NETLIST`` (drawn cells extracted) and the levels above it
from their schematic files.

A bank is its capacitance at code 0, the increment of each bit, and the coupling of each pair of
bits, which counts wherever both bits of the pair are on. The bottom-plate lines of two bits couple
only while one is on and the other off, and a network of capacitors between switched nets is exactly
pairwise, so the 16 codes give the bank at all 32 (within 0.33 fF on the extracted network of commit
96db0a4, against all 32 codes read directly). The model built from the bits alone put the crossing
0.8 code low on that network (doc/failures.rst). ``bank_coupling_ff`` prints the largest coupling
term of a bank.

A fit that cannot run fails the bench: a missing vector, a value that is not finite, an rX, K, bank
or resistor outside a physical range, a mirror gain that falls below half or rises by a fifth at
1.94 MHz, a unit current or gm/ID out of range, or B's delays and lags that do not match a rising
list of codes.

Model bench
-----------

``signoff sim signoff/alktrimbandpass.toml model --corner CORNER --samples 0`` fits every term at the
corner's own supply and temperature, then runs the whole filter's AC at codes 1, 4, 7, 8 and 15 and
trim 16 in the bandpass bench's fixture (1 kOhm source, 2 pF load), one deck with a fresh operating
point for each code. Each AC run spans 2.5 times either side of the model's f0 on the bandpass
bench's grid (400 points a decade from 200 kHz), which holds the peak and both -3 dB points. The bench
prints every fitted term, f0, Q and gain of the model and of the transistors at those codes, and
``f0_error_pct`` = \|f0(model) / f0(transistors) - 1\| x 100 at code 4, which the specification's
row model_f0 holds within 3 % at every corner.

For the yield and the ends the bench also fits the trim point (3.3 V, 27 C) and the four supply and
temperature ends. Only the corner's own point drives B at all five codes. Every other point runs B
at code 4 alone and leans on the own point:

- each bit keeps the own point's share of K, scaled by K at code 4 (the four bits read the same K per
  unit within 2e-5 at every corner);
- B's Z admittance keeps the own point's shape over the codes, with one scale each for its
  conductance, capacitance and s^2 term fitted at code 4;
- B's lag and delay are those of code 4 at every code, which differ from those of codes 1 and 15 by
  0.08 ns at tt and 0.22 ns at fast_hot.

A trim point fitted this way stays within 0.05 % in f0 of one fitted at every code (slow_cold, codes
1, 4, 7, 8 and 15, run of commit f940cc1). The banks are fitted once, at the trim point, because they
move by less than 0.05 % between the five points (tt, run of commit a49aa99).

The figures below come from the run of commit 0db967e at the three corners, with the mirror arrays
and the passive network extracted and every other block from its schematic netlist (``--samples 0``,
two corners at a time, other jobs on the machine).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 at code 4, transistors and model
     - 1.8435, 1.8451 MHz
     - 1.5123, 1.5139 MHz
     - 2.2688, 2.2694 MHz
   * - ``f0_error_pct`` (limit 3 %)
     - 0.084 %
     - 0.110 %
     - 0.029 %
   * - f0 of the model against the transistors, codes 1, 7, 8, 15
     - +0.17, +0.01, -0.02, -0.19 %
     - +0.16, +0.07, +0.05, -0.05 %
     - +0.19, -0.12, -0.17, -0.45 %
   * - Q at code 1, transistors and model
     - 0.962, 0.961
     - 0.974, 0.973
     - 0.961, 0.960
   * - Q at code 4
     - 1.895, 1.885
     - 1.958, 1.949
     - 1.917, 1.902
   * - Q at code 7
     - 2.476, 2.452
     - 2.604, 2.583
     - 2.535, 2.497
   * - Q at code 8
     - 2.637, 2.607
     - 2.789, 2.764
     - 2.710, 2.663
   * - Q at code 15
     - 3.617, 3.532
     - 3.932, 3.862
     - 3.890, 3.722
   * - gain at f0 at code 15, transistors and model
     - 0.933, 0.904
     - 0.985, 0.962
     - 1.019, 0.962
   * - B's delay at codes 1, 7, 8, 15 (``delay_b_k1_ns`` and so on)
     - 7.15, 7.06, 7.04, 6.99 ns
     - 6.46, 6.42, 6.41, 6.42 ns
     - 8.22, 8.05, 8.02, 7.88 ns
   * - A's delay and lag
     - 14.86 ns, 13.47 ns
     - 20.30 ns, 19.20 ns
     - 10.93 ns, 9.34 ns
   * - rX of A, X inductance, Y lead
     - 389 Ohm, 0.80 uH, 0.82 ns
     - 351 Ohm, 0.64 uH, 0.74 ns
     - 445 Ohm, 1.08 uH, 0.94 ns
   * - R1, of which rhigh
     - 21.75 kOhm, 1.738 kOhm
     - 24.31 kOhm, 2.504 kOhm
     - 19.40 kOhm, 1.103 kOhm
   * - xcx across R1, V1 to V2 coupling
     - 391 fF, 22.1 fF
     - 430 fF, 22.1 fF
     - 353 fF, 22.1 fF
   * - B's Z capacitance at code 15, of which the pair term
     - 365 fF, 68 fF
     - 372 fF, 66 fF
     - 361 fF, 71 fF
   * - bank 1 at trim 16
     - 6.573 pF
     - 7.206 pF
     - 5.941 pF

The model's f0 agrees within 0.45 % at every compared code. Its Q falls short of the transistors'
by 2.4 % (tt), 1.8 % (slow_cold) and 4.3 % (fast_hot) at code 15, and the shortfall grows with the code, as does that of the gain at f0. The
model's node equations, filled with the whole filter's node voltages at code 15 (tt), put B's X
current 0.4 % high at 1.94 MHz and 1.2 % high at 3.9 MHz, which K carries into V1 fifteen times. The
follower and the X impedance are fitted at 1.94 MHz alone and do not hold that closely at twice the
tone.

The bench's wall time (``model_wall_s``) before and after these changes:

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - slow_cold
     - fast_hot
   * - commit a49aa99, block runs at every code bit at five points, the whole filter at 15 codes
     - 510 s
     - stopped in the yield
     - 497 s
   * - commit 0db967e
     - 201 s
     - 203 s
     - 199 s

Model at the ends
-----------------

The bench also runs the transistors at code 4 at the trim point and at each supply and temperature
end, at the nominal model's own trim code, and prints the model's f0 against theirs at each
(``end_model_minus_transistors_3v_m40c_pct`` and so on). The project row model_ends holds the
largest of the four ends within 0.5 % (``end_error_pct``). The model sits a little above the
transistors everywhere, and its offset moves by less than 0.04 % between the points, so its drift
over supply and temperature is that of the transistors. Run of commit 0db967e:

.. list-table::
   :header-rows: 1

   * - point
     - tt (trim 13)
     - slow_cold (trim 2)
     - fast_hot (trim 27)
   * - 3.3 V, 27 C
     - +0.071 %
     - +0.062 %
     - +0.074 %
   * - 3.0 V, -40 C
     - +0.067 %
     - +0.064 %
     - +0.063 %
   * - 3.0 V, 105 C
     - +0.088 %
     - +0.075 %
     - +0.096 %
   * - 3.6 V, -40 C
     - +0.058 %
     - +0.051 %
     - +0.057 %
   * - 3.6 V, 105 C
     - +0.084 %
     - +0.068 %
     - +0.095 %
   * - ``end_error_pct`` (limit 0.5 %)
     - 0.088 %
     - 0.075 %
     - 0.096 %

Noise estimate
--------------

The bench runs ``.noise`` on the whole filter at code 4 and trim 16 (default sparse solver) and reads
the output density at the transistors' f0. The model carries the thermal noise of R1 and R2 (4kT/R at
the corner's temperature) through its own transfers, and one fitted term: a white current density at
V2 that brings the model's spot density at f0 up to the ``.noise`` figure. It lumps every conveyor,
mirror and lag resistor, so it is an estimate at f0 and not a spectrum.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - ``noise_f0_nv_rthz``, output density at f0 from .noise
     - 380.6 nV/rtHz
     - 392.4 nV/rtHz
     - 372.8 nV/rtHz
   * - ``noise_passive_floor_nv_rthz``, R1 and R2 alone
     - 39.0 nV/rtHz
     - 35.6 nV/rtHz
     - 43.4 nV/rtHz
   * - ``noise_excess_v2_pa_rthz``, fitted current at V2
     - 17.2 pA/rtHz
     - 16.2 pA/rtHz
     - 18.0 pA/rtHz

These are the model bench's figures in the CI run of commit 7b44a36 (extracted arrays and network).

R1 and R2 include their rhigh segments, whose thermal noise is 4kT/R at the corner's temperature
like that of the rppd (checked in .noise for the segment alone, the rppd alone and the two in
series at res_typ, res_bcs and res_wcs and at -40 C, 27 C and 105 C). doc/noise.rst compares the
filter's noise with and without rhigh.

Trim yield
----------

The same bench draws 10,000 dies with a fixed seed (numpy, seed 20240) and runs the tester's search
(``alktrim/search.py``) on each, with the model's phase of VOUT against VIN at 1.94 MHz, code 4,
3.3 V and 27 C. It then judges f0 at every code at 3.3 V and 27 C and at the four supply and
temperature ends (3.0 V and 3.6 V, -40 C and 105 C), with every term fitted again from the block
runs at each point (B at code 4 alone away from the corner's own point, as above). ``yield_pct`` is the share of dies within 2 % of 0.97 MHz sqrt(code) at every
code and every point, against the stretch row trim_yield (at least 99 %).

The tester's search takes the aim of ``search.AIM`` for its last rounding step, as the production
trim does (see below).

The local variations and their standard deviations:

- mirror units: A_VT of 7 mV um (n) and 4.5 mV um (p) over the unit's gate area, times the gm/ID of
  the unit fitted at each point, for every unit of both arrays; K of a bit moves by the mean of the
  P and N group errors against their reference units;
- the CCII's 1:1 output mirrors: the same A_VT over their own unit areas, with the array units'
  gm/ID;
- the rppd segments of R1 and R2: the kit's rppd local variation of sheet resistance, width and
  length (smm_rsh, smm_w and smm_l in the kit's resistor models), 0.095 % for four segments of
  2 um x 38.45 um in series;
- the rhigh segment of R1 and R2: the same parameters of the kit's rhigh model (smm_rsh is 5 %),
  2.35 % for 2 um x 2.34 um;
- the banks, xcv1 and xcl1: the kit's cap_cmim area mismatch (1 % over the square root of the area in
  um^2), for the fixed part and every unit of each bank separately.

One variation is drawn from die to die: the ratio of rhigh to rppd. The kit's statistical library
(``resistors_stat.lib``) draws the two sheet resistances apart, with relative standard deviations of
8.33 % (rhigh) and 3.3 % (rppd), which the bench reads from the kit file. Each die draws both, and
the rhigh part of R1 and R2 moves by (1 + d_rhigh) / (1 + d_rppd) from its value at the corner, so
the ratio moves by about 9 %. The common part of the two is the corner itself, and the trim takes
out what the ratio does to f0 at 27 C. What it leaves is the change of the temperature slope, about
0.12 % of f0 at -40 C for one standard deviation at slow_cold.

The draws are kept per die across the points, so a die's mismatch is the same at every supply and
temperature. rX, the delays and the admittances are not varied.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - trim codes found
     - 13 to 17
     - 3 to 6
     - 27 to 31
   * - crossing beyond code 31.5 (clamped to 31)
     - none
     - none
     - none
   * - share within 2 % at 3.3 V, 27 C
     - 100.00 %
     - 100.00 %
     - 100.00 %
   * - share within 2 % at 3.0 V, -40 C
     - 100.00 %
     - 99.17 %
     - 100.00 %
   * - share within 2 % at 3.0 V, 105 C
     - 100.00 %
     - 99.98 %
     - 100.00 %
   * - share within 2 % at 3.6 V, -40 C
     - 99.99 %
     - 99.97 %
     - 99.95 %
   * - share within 2 % at 3.6 V, 105 C
     - 100.00 %
     - 100.00 %
     - 100.00 %
   * - worst die, worst code and point
     - 2.04 %
     - 2.72 %
     - 2.09 %
   * - ``yield_pct`` (stretch row, at least 99 %)
     - 99.99 %, met
     - 99.15 %, met
     - 99.95 %, met

These figures come from the model bench in the clean-clone CI run of commit 7b44a36, with the mirror
arrays and the passive network extracted, before the fourth K bit.

The four-bit filter gives ``yield_pct`` of 99.91 % (tt), 77.53 % (slow_cold) and 99.87 % (fast_hot)
(run of commit 0db967e), so the stretch row is missed at slow_cold. The dies lost there are at 3.0 V
and -40 C, where 79.20 % stay within 2 %, against 98.39 % or more at every other point. Two things
move them. On transistors at 3.0 V and -40 C, f0 at code 15 sits 0.80 % below sqrt(15/4) times f0 at
code 4 (trim 16), against 0.01 % at tt, and the model gives 0.96 %. The nominal zero-phase code at
slow_cold had also moved from 4.91 to 2.42, while ``search.AIM`` still held -0.12 codes at 4.91, and
that run put the centre of the drift band at -0.33 codes (``aim_codes``). ``search.AIM`` now holds
the four-bit aims (below), and the clean-clone CI run of commit 1a82d53 gives 99.70 % (tt), 81.99 %
(slow_cold) and 99.64 % (fast_hot), so the stretch row stays missed at slow_cold (signoff/pending).
On the schematic netlists (commit ea46416) the 3-bit bench
gave 100.00 %, 99.42 % and 99.75 %. Before the rhigh segments it gave 41.15 %, 6.36 % and 40.08 %
(commit e27ef43, extracted arrays), with f0 falling by about 3 % from -40 C to 105 C after the trim.
doc/failures.rst keeps the steps between, and the drawn network's first run, where the model read the
banks as a sum of their bits and gave 97.26 % at tt. The row is met with the least margin at
slow_cold, where one code is 2.0 % of f0 and the dies lost are at 3.0 V and -40 C.

Trim aim
--------

The trim is made at 3.3 V and 27 C, where f0 sits within half a code of the tone. After the rhigh
segments, f0 still moves with supply and temperature, mostly downward: rppd's and rhigh's second
order coefficients (+0.4 and +2.1 ppm/K^2) raise R at both temperature ends, and f0 sits 0.3 % to
0.4 % lower at 3.0 V than at 3.6 V. The band that holds the drift is therefore not centred on the trim point,
and the tester's last rounding step aims at its centre. It adds an aim in codes to the zero-phase
estimate before it takes the nearest code, so f0 at the trim point lands a little above the tone.

The aim is the centre of the band, in codes at that corner. The bench prints it as ``aim_codes``.
The band is the lowest and highest drift over the points and codes, against the same die's f0 at
code 4 at the trim point, that hold all but 1 % of the dies at each side (``aim_band_low_pct``,
``aim_band_high_pct``), and the size of one code is ``aim_step_pct``, from the nominal model at its
trim code. ``search.AIM`` holds the aim of each corner at that corner's nominal zero-phase code, and
the tester interpolates between them at its own estimate, so it needs nothing but its phase readings.
The table was set from the model bench on the extracted passive network (commit c8cfc92), and the
CI run of commit 7b44a36 gives aims within 0.005 codes of it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - nominal zero-phase code (``aim_crossing_code``)
     - 15.04
     - 4.91
     - 29.03
   * - one code at the crossing (``aim_step_pct``)
     - 1.62 %
     - 2.02 %
     - 1.32 %
   * - drift band of the dies (1 % left out at each side)
     - -1.02 % to +0.72 %
     - -1.14 % to +0.67 %
     - -1.16 % to +0.93 %
   * - ``aim_codes`` from this run
     - -0.094
     - -0.116
     - -0.087
   * - aim in ``search.AIM``
     - -0.09 at 15.04
     - -0.12 at 4.91
     - -0.09 at 29.03

For the four-bit filter the table was set from the model bench of the branch that fitted it (runs of
commit 0db967e, extracted): nominal zero-phase codes 12.70 (tt), 2.42 (slow_cold) and 26.94
(fast_hot), one code 1.65 %, 2.03 % and 1.36 %, drift bands -1.36 % to +0.73 %, -2.22 % to +0.89 %
and -1.47 % to +0.92 %, and aims -0.19, -0.33 and -0.20 codes, which ``search.AIM`` now holds.

The aim raises the yield at slow_cold, where the drift band is furthest off centre. With the aim at
zero, the same dies and the network of commit 20d5a61 gave 94.60 % at slow_cold with 2,000 dies, and
the aim of the nominal die's drift centre gave 98.70 % (doc/failures.rst).

Yield budget
------------

Each corner's budget is the half code of the last rounding step plus half of the drift band after
the aim has centred it. The drift band is split below into the terms that make it: the nominal
die's drift over temperature, supply and code (the bench's ``drift_low`` and ``drift_high`` of each
point), the supply part of it (3.0 V against 3.6 V at one temperature), and the K mismatch term,
the band of the codes against code 4 at the trim point (``band_trim_point_low_pct``,
``band_trim_point_high_pct``), which also holds the nominal tracking of sqrt(code).

The figures are those of the model bench in the CI run of commit 7b44a36 (extracted arrays and
network). The drift of the nominal die is taken at the trim point and the four ends, over codes 1
to 7, against its own f0 at code 4 at the trim point.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow_cold
     - fast_hot
   * - half of one code at the crossing (rounding)
     - 0.81 %
     - 1.01 %
     - 0.66 %
   * - nominal die, every point and code (temperature, supply, sqrt tracking)
     - -0.52 % to +0.10 %
     - -0.57 % to +0.15 %
     - -0.72 % to +0.31 %
   * - of which supply, f0 at 3.6 V above 3.0 V at one temperature
     - 0.33 %
     - 0.39 %
     - 0.31 %
   * - codes against code 4 at the trim point, 98 % of dies (K mismatch)
     - -0.46 % to +0.60 %
     - -0.48 % to +0.55 %
     - -0.44 % to +0.66 %
   * - drift band of the dies, 98 %, with the die-to-die rhigh ratio
     - -1.02 % to +0.72 %
     - -1.14 % to +0.67 %
     - -1.16 % to +0.93 %
   * - rounding plus half the band, once the aim has centred it
     - 1.68 %
     - 1.92 %
     - 1.71 %

The linear sum of the rounding and of half a band that holds 98 % of the dies stays under 2 % at
every corner, so about 99 % of the dies are expected within 2 %, as the yield runs show. The margin
is smallest at slow_cold, where one code is largest. At fast_hot the band is widest, because R'
keeps a slope of about +38 ppm/K at res_bcs, so the nominal die drifts most there.

Temperature sweep
-----------------

``make model-sweep`` runs, outside CI, the bench ``model_sweep`` of ``signoff/alktrimbandpass.toml``
(``python3 -m alktrim.modelbench --signoff --sweep model_sweep.txt``) at tt, slow_cold and fast_hot,
on the extracted arrays and passive network. It trims the nominal model with the tester's search at
3.3 V and 27 C, fits every term again at each temperature at the corner's supply, writes f0 at every
code to ``model_sweep.txt`` in the corner's run folder, and prints the span of f0 at code 4 over
temperature (``sweep_f0_k4_span_pct``) and the worst error against 0.97 MHz sqrt(code)
(``sweep_worst_error_pct``).

The last run, on commit d2d39cb, gave the trim codes 15, 5 and 29,
the codes of the transistors' trim in the CI run. Each cell below is f0 at code 4 and the worst error
against 0.97 MHz sqrt(code) over codes 1 to 7 (the tables in the run folders hold every code).

.. list-table::
   :header-rows: 1

   * - temperature
     - tt (3.3 V, trim 15)
     - slow_cold (3.0 V, trim 5)
     - fast_hot (3.6 V, trim 29)
   * - -40 C
     - 1.93782 MHz, 0.130 %
     - 1.91894 MHz, 1.109 %
     - 1.95036 MHz, 0.655 %
   * - -20 C
     - 1.93982 MHz, 0.091 %
     - 1.92189 MHz, 0.959 %
     - 1.95113 MHz, 0.691 %
   * - 0 C
     - 1.94099 MHz, 0.154 %
     - 1.92399 MHz, 0.853 %
     - 1.95109 MHz, 0.687 %
   * - 27 C
     - 1.94128 MHz, 0.170 %
     - 1.92552 MHz, 0.777 %
     - 1.94980 MHz, 0.622 %
   * - 50 C
     - 1.94043 MHz, 0.123 %
     - 1.92570 MHz, 0.766 %
     - 1.94765 MHz, 0.517 %
   * - 75 C
     - 1.93848 MHz, 0.096 %
     - 1.92482 MHz, 0.806 %
     - 1.94434 MHz, 0.358 %
   * - 105 C
     - 1.93500 MHz, 0.268 %
     - 1.92258 MHz, 0.914 %
     - 1.93919 MHz, 0.118 %

After a trim at 27 C the model's f0 at code 4 stays within 0.32 % (tt), 0.35 % (slow_cold) and
0.62 % (fast_hot) over -40 C to 105 C at the corner's own supply, against about 3 % before the rhigh
segments (commit e27ef43, schematic: 1.96984 MHz to 1.91075 MHz at tt). What is left is mostly
curvature: f0 peaks near 27 C at tt, near 50 C at slow_cold, where R' still falls with temperature
at 27 C (res_wcs), and near -20 C at fast_hot, where it rises (res_bcs). The worst code stays within
1.11 % at every temperature. At slow_cold that error is mostly the supply, because the trim is made
at 3.3 V and the corner runs at 3.0 V, where f0 sits about 0.4 % lower. The yield run adds the other
supply end, the die-to-die rhigh ratio, the mismatch and each die's trim rounding.
