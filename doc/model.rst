Filter model
============

The model (``alktrim/model.py``) describes the band-pass as a small-signal network of five nodes:
VIN (Y of the plain CCII A, behind the 1 kOhm source), X_A, V1, V2 and X_B. Each conveyor is an X
source that follows Y with a gain and a short delay, through its own rX, a Y admittance, a Z
admittance, a capacitance on X whose current is copied with the X current, and a mirror that copies
the X current to Z with a gain and a delay. The buffer that copies V2 to VOUT is a gain with one
pole. Every term is fitted from a run of one block alone at the same corner, supply and temperature.
The whole filter is never used to fit a term; it is simulated only to be compared with the model.

With every parasitic at zero the network reduces to the ideal form

.. code-block:: text

   V2/VIN = s C1 R2' / (s^2 C1 C2 R1' R2' + s C2 R2' + K),   R' = R + rX
   f0 = sqrt(K / (C1 C2 R1' R2')) / 2 pi,   Q = sqrt(K C1 R1' / (C2 R2'))

and the tests check that reduction term by term. The model gives H(s) at VOUT, the phase of VOUT
against the VIN pin at the trim tone, and f0, Q and the gain at f0, which are measured on the model's
response over the transistor bench's own frequency grid (400 points a decade, 200 kHz to 10 MHz).

Terms and their block runs
--------------------------

Each block is simulated in a deck of its own with AC at 1 kHz and at 1.94 MHz. Conductances, gains
and rX come from the 1 kHz point, capacitances and delays from the 1.94 MHz point.

.. list-table::
   :header-rows: 1

   * - term
     - printed as
     - fixture
   * - rX of each conveyor
     - ``rX_a_ohm``, ``rX_b_ohm``
     - AC current into X, Y held at VDD/2 through 1 kOhm, Z held at VDD/2 (code 4 for the DCCCII)
   * - mirror gain and delay
     - ``k_a``, ``delay_a_ns``, ``delay_b_ns``
     - the same run: Z current against X current, delay from its phase at 1.94 MHz
   * - K of each bit
     - ``k_bit0`` to ``k_bit2``, ``k_code4``
     - the same run at codes 1, 2 and 4; K of any code is the sum of its bits
   * - Z admittance
     - ``rz_a_kohm``, ``rz_b_code4_kohm``, ``cz_a_ff``, ``cz_b_code4_ff``
     - AC voltage on Z, X into R1 or R2 of a network instance; the DCCCII at codes 0 and 4, each bit
       taking its weight's share of the difference
   * - Y admittance, X follower gain and delay, X capacitance
     - ``cy_a_ff``, ``cy_b_ff``, ``follow_a``, ``follow_delay_a_ns``, ``cx_a_ff``, ``cx_b_ff``
     - AC voltage on Y, X into R1 or R2 of a network instance whose far-end current is read, Z held;
       the delay is the phase of X against Y at 1.94 MHz once the X node's own RC is taken out
   * - buffer gain, pole and Y admittance
     - ``buffer_gain``, ``buffer_pole_ns``, ``cy_buffer_ff``
     - the output stage and its cascode as in the top cell, Y driven, 2 pF load
   * - each trim bank
     - ``bank_fixed_pf``, ``bank_lsb_ff``, ``bank_trim16_pf``, ``bank2_fixed_pf`` and so on
     - ``alktrim_rc_network`` with V1 (or V2) driven, every other node held at VDD/2, at codes 0, 1,
       2, 4, 8 and 16 on that bank's own trim ports; xcv1 and R1's end capacitance are taken out of
       bank 1
   * - R1 and R2 with their end capacitance
     - ``r1_ohm``, ``r2_ohm``
     - ``alktrim_rc_network`` with X_A (or X_B) driven and V1 (or VCM) held, the far-end current read
   * - the rhigh part of R1 and R2
     - ``r1_high_ohm``, ``r2_high_ohm``
     - the network's rhigh segment alone (XR1h, XR2h), driven at one end
   * - xcv1, xcl1, xcl2, wire loads and keeper wells
     - ``cv1_ff``, ``cl1_ff``, ``cl2_ff``
     - each part alone, sized as in its cell, driven at one end
   * - gm/ID of the mirror units
     - ``gm_id_p_unit``, ``gm_id_n_unit``
     - one P and one N array unit on XP and XN of a code 0 DCCCII (drain at 0.35 V from its rail)

Parts alone are read by instance name from ``spice/alktrimbandpass.spice`` and
``spice/alktrim_rc_network.spice``, with the network's own ``.param`` values put in. The network
fixtures instantiate ``alktrim_rc_network`` itself. Its trim ports are told apart by their own names
(TA0 to TA4 for C1, TB0 to TB4 for C2) and each bank is set at the trim code the model is given, so a
fault in the top cell's trim wiring moves the transistors' f0 and not the model's. In signoff mode
every listed cell comes from ``$SIGNOFF_NETLIST`` (drawn cells extracted) and the levels above it
from their schematic files.

A fit that cannot run fails the bench: a missing vector, a value that is not finite, an rX, K, bank
or resistor outside a physical range, or a unit current or gm/ID out of range.

Model bench
-----------

``signoff sim signoff/alktrimbandpass.toml model --corner CORNER --samples 0`` runs the block fits at
the corner, then the whole filter's AC at codes 1 to 7 and trim 16 in the bandpass bench's fixture
(1 kOhm source, 2 pF load), one deck with a fresh operating point for each code. It prints every
fitted term, f0, Q and gain of the model and of the transistors at every code, and
``f0_error_pct`` = \|f0(model) / f0(transistors) - 1\| x 100 at code 4, which the specification's
row model_f0 holds within 3 % at every corner.

The figures below come from that command with ``--schematic`` at each corner on commit ea46416,
every block from its schematic netlist (the passive network is not drawn yet). The whole bench took
139 s (tt), 141 s (slow_cold) and 131 s (fast_hot) of wall time (``model_wall_s``) on a machine
shared with other runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 at code 4, transistors
     - 1.9276 MHz
     - 1.5813 MHz
     - 2.3755 MHz
   * - f0 at code 4, model
     - 1.9316 MHz
     - 1.5843 MHz
     - 2.3819 MHz
   * - f0_error_pct (limit 3 %)
     - 0.21 %
     - 0.19 %
     - 0.27 %
   * - largest f0 difference, codes 1 to 7
     - 0.34 % (code 7)
     - 0.29 % (code 7)
     - 0.46 % (code 7)
   * - Q at code 7, transistors and model
     - 2.551, 2.481
     - 2.427, 2.379
     - 2.862, 2.741
   * - gain at f0 at code 7, transistors and model
     - 0.962, 0.934
     - 0.917, 0.898
     - 1.070, 1.024
   * - rX of A
     - 360 Ohm
     - 324 Ohm
     - 411 Ohm
   * - R1, of which rhigh
     - 21.75 kOhm, 1.738 kOhm
     - 24.31 kOhm, 2.504 kOhm
     - 19.40 kOhm, 1.103 kOhm
   * - mirror delay of A and B
     - 5.17 ns, 4.29 ns
     - 5.45 ns, 3.93 ns
     - 5.01 ns, 4.84 ns
   * - follower delay of A
     - 0.60 ns
     - 0.54 ns
     - 0.68 ns
   * - K at code 4
     - 4.010
     - 4.006
     - 4.015
   * - bank 1 at trim 16
     - 6.542 pF
     - 7.190 pF
     - 5.894 pF

The model's f0 agrees within 0.5 % at every code. Its Q and gain fall short of the transistors' by
up to 4.3 % at code 7 (fast_hot), and the shortfall grows with the code. Each delay is one figure
fitted at 1.94 MHz, and the two conveyors are reduced to the terms above, so a loop lag that grows
faster than a pure delay above 2 MHz is not in the model. R1 and bank 1 are the network's own: the
rhigh segment is 7 % to 10 % of R1, and the rhigh part of R1 at slow_cold is 2.27 times that at
fast_hot, against 1.22 times for the rppd part.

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
     - 380.2 nV/rtHz
     - 391.4 nV/rtHz
     - 373.3 nV/rtHz
   * - ``noise_passive_floor_nv_rthz``, R1 and R2 alone
     - 39.3 nV/rtHz
     - 35.8 nV/rtHz
     - 43.9 nV/rtHz
   * - ``noise_excess_v2_pa_rthz``, fitted current at V2
     - 17.1 pA/rtHz
     - 16.1 pA/rtHz
     - 17.8 pA/rtHz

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
runs at each point. ``yield_pct`` is the share of dies within 2 % of 0.97 MHz sqrt(code) at every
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
     - 14 to 17
     - 3 to 7
     - 28 to 31
   * - crossing beyond code 31.5 (clamped to 31)
     - none
     - none
     - 47 dies
   * - share within 2 % at 3.3 V, 27 C
     - 100.00 %
     - 100.00 %
     - 99.99 %
   * - share within 2 % at 3.0 V, -40 C
     - 100.00 %
     - 99.42 %
     - 99.94 %
   * - share within 2 % at 3.0 V, 105 C
     - 100.00 %
     - 100.00 %
     - 100.00 %
   * - share within 2 % at 3.6 V, -40 C
     - 100.00 %
     - 99.98 %
     - 99.75 %
   * - share within 2 % at 3.6 V, 105 C
     - 100.00 %
     - 100.00 %
     - 100.00 %
   * - worst die, worst code and point
     - 1.94 %
     - 2.38 %
     - 2.60 %
   * - ``yield_pct`` (stretch row, at least 99 %)
     - 100.00 %, met
     - 99.42 %, met
     - 99.75 %, met

These figures come from the model bench with ``--schematic`` on commit ea46416. Before the rhigh
segments the same bench gave 41.15 %, 6.36 % and 40.08 % (commit e27ef43, extracted arrays), with
f0 falling by about 3 % from -40 C to 105 C after the trim. doc/failures.rst keeps the three steps
between.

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
The table was set from the runs on commit be195d5; the runs on ea46416 give aims within 0.01 codes
of it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - nominal zero-phase code (``aim_crossing_code``)
     - 15.72
     - 5.26
     - 30.12
   * - one code at the crossing (``aim_step_pct``)
     - 1.62 %
     - 2.01 %
     - 1.31 %
   * - drift band of the dies (1 % left out at each side)
     - -1.02 % to +0.71 %
     - -1.15 % to +0.67 %
     - -1.16 % to +0.92 %
   * - ``aim_codes`` from this run
     - -0.096
     - -0.119
     - -0.090
   * - aim in ``search.AIM``
     - -0.09 at 15.70
     - -0.11 at 5.24
     - -0.08 at 30.10

The aim raises the yield at slow_cold, where the drift band is furthest off centre. With the aim at
zero, the same dies and the network of commit 20d5a61 gave 94.60 % at slow_cold with 2,000 dies, and
the aim of the nominal die's drift centre gave 98.70 % (doc/failures.rst).

Yield budget
------------

Each corner's budget is the half code of the last rounding step plus half of the drift band after
the aim has centred it. The drift band is split below into the terms that make it. The temperature
term is the nominal model at the corner's own supply (``make model-sweep``), the supply term the
difference between 3.0 V and 3.6 V at the same temperature (the bench's ``drift_low`` and
``drift_high`` of each point), and the K mismatch term the band of the codes against code 4 at the
trim point (``band_trim_point_low_pct``, ``band_trim_point_high_pct``), which also holds the
nominal tracking of sqrt(code).

BUDGET_TABLE

A linear sum of the rounding and of a band that holds 98 % of the dies comes to less than 2 % at
every corner, so at least 99 % of the dies are expected within 2 %, as the yield runs show. The
margin is smallest at slow_cold, where one code is largest, and at fast_hot, where the die-to-die
rhigh ratio spreads the drift most.

Temperature sweep
-----------------

``make model-sweep`` runs, outside CI, ``python3 -m alktrim.modelbench --corner CORNER --sweep
build/model_sweep_CORNER.txt`` for tt, slow_cold and fast_hot. It trims the nominal model with the
tester's search at 3.3 V and 27 C, fits every term again at each temperature at the corner's supply,
and writes f0 at every code to the table. These runs use the schematic netlists of every block, the
mirror arrays included.

The last run of ``make model-sweep``, on commit ea46416, gave the trim codes 16, 5 and 30 with the
tester's aim. Each cell below is f0 at code 4 and the worst error against 0.97 MHz sqrt(code) over
codes 1 to 7 (the tables in build/ hold every code).

.. list-table::
   :header-rows: 1

   * - temperature
     - tt (3.3 V, trim 16)
     - slow_cold (3.0 V, trim 5)
     - fast_hot (3.6 V, trim 30)
   * - -40 C
     - 1.92802 MHz, 0.632 %
     - 1.93287 MHz, 0.389 %
     - 1.95283 MHz, 0.792 %
   * - -20 C
     - 1.93008 MHz, 0.527 %
     - 1.93592 MHz, 0.234 %
     - 1.95369 MHz, 0.832 %
   * - 0 C
     - 1.93129 MHz, 0.465 %
     - 1.93809 MHz, 0.123 %
     - 1.95371 MHz, 0.832 %
   * - 27 C
     - 1.93163 MHz, 0.448 %
     - 1.93967 MHz, 0.103 %
     - 1.95247 MHz, 0.770 %
   * - 50 C
     - 1.93078 MHz, 0.490 %
     - 1.93984 MHz, 0.107 %
     - 1.95032 MHz, 0.666 %
   * - 75 C
     - 1.92877 MHz, 0.591 %
     - 1.93888 MHz, 0.079 %
     - 1.94696 MHz, 0.506 %
   * - 105 C
     - 1.92508 MHz, 0.774 %
     - 1.93635 MHz, 0.200 %
     - 1.94163 MHz, 0.258 %

After a trim at 27 C the model's f0 at code 4 stays within 0.34 % (tt), 0.36 % (slow_cold) and
0.62 % (fast_hot) over -40 C to 105 C at the corner's own supply, against about 3 % before the rhigh
segments (commit e27ef43: 1.96984 MHz to 1.91075 MHz at tt). What is left is mostly curvature: f0
peaks near 27 C at tt, near 50 C at slow_cold, where R' still falls with temperature at 27 C
(res_wcs), and near 0 C at fast_hot, where it rises (res_bcs). The worst code stays within 0.9 % at every temperature. The yield run adds the other
supply end, the die-to-die rhigh ratio, the mismatch and each die's trim rounding.
