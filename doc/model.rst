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
     - AC voltage on Z, X into a copy of R1 or R2; the DCCCII at codes 0 and 4, each bit taking its
       weight's share of the difference
   * - Y admittance, X follower gain and delay, X capacitance
     - ``cy_a_ff``, ``cy_b_ff``, ``follow_a``, ``follow_delay_a_ns``, ``cx_a_ff``, ``cx_b_ff``
     - AC voltage on Y, X into a copy of R1 or R2 whose far-end current is read, Z held; the delay
       is the phase of X against Y at 1.94 MHz once the X node's own RC is taken out
   * - buffer gain, pole and Y admittance
     - ``buffer_gain``, ``buffer_pole_ns``, ``cy_buffer_ff``
     - the output stage and its cascode as in the top cell, Y driven, 2 pF load
   * - trim bank
     - ``bank_fixed_pf``, ``bank_lsb_ff``, ``bank_trim16_pf``
     - ``trim_bank`` alone at codes 0, 1, 2, 4, 8 and 16, TOP at VDD/2
   * - R1, R2 and their end capacitance, xcv1, xcl1, xcl2, wire loads
     - ``r1_ohm``, ``cv1_ff``, ``cl1_ff``, ``cl2_ff``
     - each part alone, sized as in the top cell, driven at one end
   * - gm/ID of the mirror units
     - ``gm_id_p_unit``, ``gm_id_n_unit``
     - one P and one N array unit on XP and XN of a code 0 DCCCII (drain at 0.35 V from its rail)

The parts of the top cell are read from ``spice/alktrimbandpass.spice`` by instance name. The trim
banks are not among them: the bank comes from ``trim_bank`` alone at the trim code the model is
given, so a fault in the top cell's trim wiring moves the transistors' f0 and not the model's. In
signoff mode every block comes from ``$SIGNOFF_NETLIST`` (the mirror arrays extracted) and the
levels above it from their schematic files.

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

The figures below come from that command at each corner on commit e27ef43, with the mirror
arrays extracted and every other block from its schematic netlist. The whole bench took 155 s
(tt), 138 s (slow_cold) and 150 s (fast_hot) of wall time (``model_wall_s``) on a machine shared
with other runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 at code 4, transistors
     - 1.9111 MHz
     - 1.6071 MHz
     - 2.2996 MHz
   * - f0 at code 4, model
     - 1.9150 MHz
     - 1.6101 MHz
     - 2.3056 MHz
   * - f0_error_pct (limit 3 %)
     - 0.20 %
     - 0.19 %
     - 0.26 %
   * - largest f0 difference, codes 1 to 7
     - 0.33 % (code 7)
     - 0.29 % (code 7)
     - 0.44 % (code 7)
   * - Q at code 7, transistors and model
     - 2.554, 2.515
     - 2.462, 2.438
     - 2.798, 2.725
   * - gain at f0 at code 7, transistors and model
     - 0.965, 0.950
     - 0.933, 0.923
     - 1.050, 1.022
   * - rX of A and B
     - 360 Ohm, 360 Ohm
     - 324 Ohm, 324 Ohm
     - 411 Ohm, 411 Ohm
   * - mirror delay of A and B
     - 5.17 ns, 4.00 ns
     - 5.45 ns, 3.68 ns
     - 5.01 ns, 4.50 ns
   * - follower delay of A and B
     - 0.60 ns, 0.60 ns
     - 0.55 ns, 0.55 ns
     - 0.69 ns, 0.69 ns
   * - K at code 4
     - 4.010
     - 4.006
     - 4.015
   * - bank at trim 16
     - 7.225 pF
     - 7.939 pF
     - 6.511 pF

The model's f0 agrees within 0.5 % at every code. Its Q and gain fall short of the transistors' by
up to 2.7 % at code 7 (fast_hot), and the shortfall grows with the code. Each delay is one figure
fitted at 1.94 MHz, and the two conveyors are reduced to the terms above, so a loop lag that grows
faster than a pure delay above 2 MHz is not in the model.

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
     - 352.5 nV/rtHz
     - 356.0 nV/rtHz
     - 351.0 nV/rtHz
   * - ``noise_passive_floor_nv_rthz``, R1 and R2 alone
     - 38.1 nV/rtHz
     - 34.5 nV/rtHz
     - 42.6 nV/rtHz
   * - ``noise_excess_v2_pa_rthz``, fitted current at V2
     - 16.9 pA/rtHz
     - 16.0 pA/rtHz
     - 17.7 pA/rtHz

Trim yield
----------

The same bench draws 10,000 dies with a fixed seed (numpy, seed 20240) and runs the tester's search
(``alktrim/search.py``) on each, with the model's phase of VOUT against VIN at 1.94 MHz, code 4,
3.3 V and 27 C. It then judges f0 at every code at 3.3 V and 27 C and at the four supply and
temperature ends (3.0 V and 3.6 V, -40 C and 105 C), with every term fitted again from the block
runs at each point. ``yield_pct`` is the share of dies within 2 % of 0.97 MHz sqrt(code) at every
code and every point, against the stretch row trim_yield (at least 99 %).

The local variations and their standard deviations:

- mirror units: A_VT of 7 mV um (n) and 4.5 mV um (p) over the unit's gate area, times the gm/ID of
  the unit fitted at each point, for every unit of both arrays; K of a bit moves by the mean of the
  P and N group errors against their reference units;
- the CCII's 1:1 output mirrors: the same A_VT over their own unit areas, with the array units'
  gm/ID;
- R1 and R2: the kit's rppd local variation of sheet resistance, width and length (smm_rsh, smm_w
  and smm_l in the kit's resistor models), 0.094 % for 2 um x 154.6 um;
- the banks, xcv1 and xcl1: the kit's cap_cmim area mismatch (1 % over the square root of the area in
  um^2), for the fixed part and every unit of each bank separately.

The draws are kept per die across the points, so a die's mismatch is the same at every supply and
temperature. rX, the delays and the admittances are not varied.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - trim codes found
     - 14 to 16
     - 4 to 6
     - 28 to 30
   * - share within 2 % at 3.3 V, 27 C
     - 100.0 %
     - 100.0 %
     - 100.0 %
   * - share within 2 % at 3.0 V, -40 C
     - 92.1 %
     - 99.8 %
     - 83.6 %
   * - share within 2 % at 3.0 V, 105 C
     - 73.1 %
     - 8.7 %
     - 79.4 %
   * - share within 2 % at 3.6 V, -40 C
     - 68.0 %
     - 97.4 %
     - 60.6 %
   * - share within 2 % at 3.6 V, 105 C
     - 89.8 %
     - 43.3 %
     - 96.8 %
   * - worst die, worst code and point
     - 3.28 %
     - 3.52 %
     - 3.17 %
   * - ``yield_pct`` (stretch row, at least 99 %)
     - 41.15 %, not met
     - 6.36 %, not met
     - 40.08 %, not met

The trim leaves every die within 2 % at the trim point. The drift of f0 with temperature after
the trim (mostly rppd and rX) and with supply takes most dies past 2 % at one end or another, so the
stretch row is missed by the design's drift, not by mismatch. The model was not adjusted toward the
row.

Temperature sweep
-----------------

``make model-sweep`` runs, outside CI, ``python3 -m alktrim.modelbench --corner CORNER --sweep
build/model_sweep_CORNER.txt`` for tt, slow_cold and fast_hot. It trims the nominal model with the
tester's search at 3.3 V and 27 C, fits every term again at each temperature at the corner's supply,
and writes f0 at every code to the table. These runs use the schematic netlists of every block, the
mirror arrays included.

The last run of ``make model-sweep``, on commit e27ef43, gave the trim codes 15, 5 and 29, the
same codes as the transistors' production trim at the three corners. Each cell below is f0 at
code 4 and the worst error against 0.97 MHz sqrt(code) over codes 1 to 7 (the tables in build/ hold
every code).

.. list-table::
   :header-rows: 1

   * - temperature
     - tt (3.3 V, trim 15)
     - slow_cold (3.0 V, trim 5)
     - fast_hot (3.6 V, trim 29)
   * - -40 C
     - 1.96984 MHz, 1.637 %
     - 1.95296 MHz, 0.767 %
     - 1.97232 MHz, 1.785 %
   * - -20 C
     - 1.96339 MHz, 1.299 %
     - 1.94664 MHz, 0.444 %
     - 1.96579 MHz, 1.445 %
   * - 0 C
     - 1.95631 MHz, 0.930 %
     - 1.93968 MHz, 0.087 %
     - 1.95862 MHz, 1.075 %
   * - 27 C
     - 1.94583 MHz, 0.389 %
     - 1.92936 MHz, 0.569 %
     - 1.94803 MHz, 0.532 %
   * - 50 C
     - 1.93613 MHz, 0.213 %
     - 1.91979 MHz, 1.061 %
     - 1.93825 MHz, 0.095 %
   * - 75 C
     - 1.92491 MHz, 0.789 %
     - 1.90871 MHz, 1.629 %
     - 1.92696 MHz, 0.674 %
   * - 105 C
     - 1.91075 MHz, 1.511 %
     - 1.89469 MHz, 2.343 %
     - 1.91264 MHz, 1.410 %

After a trim at 27 C the model's f0 at code 4 falls by about 3 % from -40 C to 105 C at every
corner. At the corner's own supply the worst code stays within 2 % over the whole range at tt and
fast_hot, and passes 2 % above about 90 C at slow_cold (3.0 V). The yield run adds the other supply
end and each die's trim rounding, and that is where most dies leave the 2 % band.
