.. Written by alktrim/datasheet.py from build/signoff/alktrimbandpass/spec. Change the generator, not this file.

alktrimbandpass
===============

alktrimbandpass is a second-order band-pass filter macro for IHP SG13G2 at 3.3 V. Its centre frequency is 0.97 MHz times the square root of a 4-bit code K from 1 to 15, with Q = sqrt(K) and unity gain at f0. A 5-bit capacitor trim, made once per die at code 4, holds f0 within 4 % over 3.0 V to 3.6 V and -40 C to 105 C at every process corner. The filter is a digitally controlled current conveyor, a plain CCII, two 20 kOhm rppd resistors and two trimmed cap_cmim banks, all sg13_hv MOS. K and TRIM are static lines decoded by transistor-level inverters, and the macro holds no clocked logic.

Every figure below comes from clean-clone CI run of commit 1a82d53, read from ``build/signoff/alktrimbandpass/spec`` and written here by ``python3 -m alktrim.datasheet build/signoff/alktrimbandpass/spec`` after ``signoff run signoff/alktrimbandpass.toml``. The figures come from ngspice runs of the transistor netlists. alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network ran from their extracted layouts wherever a bench holds them, and the results table gives each row's source. A figure marked "not in this run" was not produced by this run.

Block diagram
-------------

::

     VIN --> Y [ CCII A ] X --R1--+-- V1 --<-- Z [ DCCCII B, K3..K0 ] X --R2-- VCM
                        Z         |                   Y
                        |        C1 (TRIM)            |
                        |        VSS                  |
                        +------------------- V2 ------+-----> output buffer --> VOUT
                                             |
                                            C2 (TRIM)
                                            VSS
     IREF 10 uA -> bias to every block          VCM: VDD/2, filtered and buffered

With R' = R + rX, f0 = sqrt(K / (C1 C2 R1' R2')) / 2 pi and Q = sqrt(K C1 R1' / (C2 R2')).

Pins
----

K0 and T0 are the least significant bits. TRIM is shared by both capacitor banks, and trim code 0 gives the smallest capacitance and the highest f0. Every bench but the interface bench drives VIN through 1 kOhm, feeds exactly 10 uA into IREF and drives K and TRIM from 0 V or VDD through 1 kOhm with 2 ns edges.

+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| pin      | use                              | min           | typ          | max           | note                                                                     |
+==========+==================================+===============+==============+===============+==========================================================================+
| VDD      | supply                           | 3.0 V         | 3.3 V        | 3.6 V         | range of the corners                                                     |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VSS      | ground                           |               | 0 V          |               |                                                                          |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| IREF     | reference current into the macro | 9 uA          | 10 uA        | 11 uA         | f0 at code 4 moves 0.20 % at most, see Interface                         |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| IREF     | pin voltage at 10 uA             | 0.621 V       | 0.727 V      | 0.817 V       | over the three corners                                                   |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VIN      | input, DC level                  | VCM - 50 mV   | VCM          | VCM + 50 mV   | THD run at both ends at slow_cold                                        |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VIN      | input, swing at f0               |               |              | 200 mV peak   | up to code 7, less above it (input range by code), THD at most -61.1 dBc |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VIN      | source impedance                 | 0             | 1 kOhm       | 1 kOhm        | the gain counts from the source, see Interface                           |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VCM      | output, DC level                 | VDD/2 -1.5 mV | VDD/2        | VDD/2 +0.3 mV | over the three corners                                                   |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VCM      | load capacitance                 |               |              | 5 pF          | no DC load                                                               |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VOUT     | output, DC level                 |               | VCM + offset |               | offset per code below                                                    |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VOUT     | load capacitance                 |               | 2 pF         | 5 pF          | 5 pF in the interface bench, 2 pF elsewhere                              |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| VOUT     | load resistance                  |               |              |               | no DC load, a resistive load is not simulated                            |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| K0 to K3 | static CMOS input                | 0 V (low)     |              | VDD (high)    | threshold not simulated                                                  |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+
| T0 to T4 | static CMOS input                | 0 V (low)     |              | VDD (high)    | threshold not simulated                                                  |
+----------+----------------------------------+---------------+--------------+---------------+--------------------------------------------------------------------------+

Interface
---------

The interface bench trims each corner once at 10 uA, 3.3 V and 27 C, then runs code 4 at the corner's own supply and temperature with one pin condition changed at a time (extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network).

+--------------------------------------------------+--------------+-------+-----------+----------+
| condition                                        | figure       | tt    | slow_cold | fast_hot |
+==================================================+==============+=======+===========+==========+
| trim code at 10 uA                               |              | 12    | 2         | 27       |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | f0 (MHz)     | 1.966 | 1.944     | 1.933    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | Q            | 1.892 | 1.965     | 1.919    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | gain at f0   | 0.927 | 0.947     | 0.944    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | IREF pin (V) | 0.727 | 0.817     | 0.621    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | f0 (MHz)     | 1.963 | 1.941     | 1.930    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | Q            | 1.932 | 2.006     | 1.962    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | gain at f0   | 0.946 | 0.966     | 0.964    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | IREF pin (V) | 0.718 | 0.809     | 0.611    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | f0 (MHz)     | 1.969 | 1.946     | 1.937    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | Q            | 1.859 | 1.931     | 1.884    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | gain at f0   | 0.912 | 0.932     | 0.927    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | IREF pin (V) | 0.736 | 0.825     | 0.630    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | f0 (MHz)     | 1.966 | 1.944     | 1.933    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | Q            | 1.891 | 1.964     | 1.918    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | gain at f0   | 0.926 | 0.947     | 0.943    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | IREF pin (V) | 0.727 | 0.817     | 0.621    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | f0 (MHz)     | 1.966 | 1.944     | 1.933    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | Q            | 1.906 | 1.980     | 1.934    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | gain at f0   | 0.934 | 0.954     | 0.950    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | IREF pin (V) | 0.727 | 0.817     | 0.621    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| largest change against the trim's own conditions | f0 (%)       | 0.16  | 0.14      | 0.20     |
+--------------------------------------------------+--------------+-------+-----------+----------+
| largest change against the trim's own conditions | Q (%)        | 2.11  | 2.05      | 2.23     |
+--------------------------------------------------+--------------+-------+-----------+----------+
| largest change against the trim's own conditions | gain (%)     | 2.02  | 1.95      | 2.15     |
+--------------------------------------------------+--------------+-------+-----------+----------+

At code 0 K is zero, the DC loop that holds V2 is open and the Y inputs park V2 below VCM. The filter then passes the input as a low-pass with no peak, which the parked Y inputs also block at a few kHz, and VOUT sits below VCM by the amounts below (same bench, same trim).

+------------------------------------------+-------+-----------+----------+
| code 0                                   | tt    | slow_cold | fast_hot |
+==========================================+=======+===========+==========+
| VOUT - VCM (mV)                          | -444  | -228      | -700     |
+------------------------------------------+-------+-----------+----------+
| V2 - VCM (mV)                            | -447  | -228      | -705     |
+------------------------------------------+-------+-----------+----------+
| largest gain from the VIN source to VOUT | 0.931 | 0.928     | 0.932    |
+------------------------------------------+-------+-----------+----------+
| lower 3 dB frequency (kHz)               | 7.2   | 7.4       | 8.8      |
+------------------------------------------+-------+-----------+----------+
| upper 3 dB frequency (MHz)               | 1.032 | 1.024     | 1.020    |
+------------------------------------------+-------+-----------+----------+

Integration
-----------

The subcircuit is ``alktrimbandpass``, with the pins in this order: ``VDD VSS IREF VIN VCM VOUT K0 K1 K2 K3 T0 T1 T2 T3 T4``. ``alktrimbandpass.inc`` at the top of the project includes every block netlist by a path relative to itself, so a deck anywhere can include it by its own path. ngspice looks for a relative path in the working directory first and then beside the including file, so a folder ``spice/`` holding files of the same names beside the simulation would be read instead. Every subcircuit below the top cell carries the prefix ``alktrim_``, so a chip deck's own cells of the short block names (bias, vcm, ccii) leave the macro alone.

The kit's models and OSDI devices come from the caller, through the kit's ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`` in the working directory or in the folder named by ``SPICE_USERINIT_DIR``. That file builds its paths from ``PDK``, which must be set to ``ihp-sg13g2``. The deck below (``doc/instance.sp``) runs code 4 at trim code 15 from any folder, and the test ``tests/test_include.py`` runs it from a temporary folder, beside a chip deck's cells of the short names and with ngspice's default operating-point start.

::

   alktrimbandpass instance at code 4 and trim code 14, the schematic view's trim at tt
   * Needs the kit's .spiceinit (OSDI devices and the model search path), which is
   * $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit, in the working directory or in the
   * folder named by SPICE_USERINIT_DIR, with PDK_ROOT set and PDK=ihp-sg13g2.
   .lib cornerMOShv.lib mos_tt
   .lib cornerRES.lib res_typ
   .lib cornerCAP.lib cap_typ
   .lib cornerDIO.lib dio_tt
   .include ../alktrimbandpass.inc
   .option reltol=1e-4 method=gear noopiter
   .temp 27

   * SUPPLY, REFERENCE AND SOURCE
   VDD vdd 0 3.3
   IREF vdd iref 10u
   Vsig sig vcm dc 0 ac 1
   Rsource sig vin 1k
   Cload vout 0 2p

   * CODE 4 (K3 K2 K1 K0 = 0100), TRIM 14 (T4 ... T0 = 01110)
   Vk3 k3 0 0
   Vk2 k2 0 3.3
   Vk1 k1 0 0
   Vk0 k0 0 0
   Vt4 t4 0 0
   Vt3 t3 0 3.3
   Vt2 t2 0 3.3
   Vt1 t1 0 3.3
   Vt0 t0 0 0

   *       VDD VSS IREF VIN VCM VOUT K0 K1 K2 K3 T0 T1 T2 T3 T4
   xfilter vdd 0   iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass

   .control
   set num_threads=1
   op
   let vout_offset_mv = 1000 * (v(vout) - v(vcm))
   print vout_offset_mv
   ac dec 100 500k 5meg
   let gain = mag(v(vout) / v(sig, vcm))
   meas ac gain_peak max gain
   .endc
   .end

Corners
-------

+-----------+-----+-------+-------------+------+----------+
| corner    | MOS | VDD   | temperature | rppd | cap_cmim |
+===========+=====+=======+=============+======+==========+
| tt        | tt  | 3.3 V | 27 C        | typ  | typ      |
+-----------+-----+-------+-------------+------+----------+
| slow_cold | ss  | 3 V   | -40 C       | wcs  | wcs      |
+-----------+-----+-------+-------------+------+----------+
| fast_hot  | ff  | 3.6 V | 105 C       | bcs  | bcs      |
+-----------+-----+-------+-------------+------+----------+

Centre frequency by code
------------------------

The untrimmed columns come from the bandpass bench at trim code 16 at each corner's own supply and temperature. The trimmed columns cover the 12 points of the trim bench: each process trimmed at 3.3 V and 27 C, then run at the ends of the supply and temperature range, with and without mismatch samples. The input range is the largest input peak at f0, min(200 mV, 0.55 V / sqrt(1 + Q^2)), because V1 swings sqrt(1 + Q^2) times the input and its Z window ends 0.55 V from VCM.

+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| code | target (MHz) | input range (mV peak) | tt, trim 16 | slow_cold, trim 16 | fast_hot, trim 16 | trimmed, lowest to highest (MHz) | trimmed, worst error         |
+======+==============+=======================+=============+====================+===================+==================================+==============================+
| 1    | 0.970        | 200                   | 0.922       | 0.759              | 1.134             | 0.964 to 0.983                   | 1.36 % (tt temp=-40 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 2    | 1.372        | 200                   | 1.303       | 1.071              | 1.603             | 1.362 to 1.389                   | 1.27 % (tt temp=-40 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 3    | 1.680        | 200                   | 1.596       | 1.310              | 1.963             | 1.668 to 1.701                   | 1.25 % (tt temp=-40 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 4    | 1.940        | 200                   | 1.844       | 1.512              | 2.269             | 1.927 to 1.964                   | 1.26 % (tt temp=-40 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 5    | 2.169        | 200                   | 2.061       | 1.689              | 2.538             | 2.154 to 2.197                   | 1.27 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 6    | 2.376        | 200                   | 2.259       | 1.850              | 2.782             | 2.361 to 2.407                   | 1.32 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 7    | 2.566        | 194                   | 2.439       | 1.997              | 3.006             | 2.550 to 2.601                   | 1.34 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 8    | 2.744        | 183                   | 2.608       | 2.133              | 3.215             | 2.726 to 2.781                   | 1.35 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 9    | 2.910        | 174                   | 2.766       | 2.260              | 3.411             | 2.891 to 2.949                   | 1.35 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 10   | 3.067        | 166                   | 2.916       | 2.381              | 3.598             | 3.049 to 3.110                   | 1.39 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 11   | 3.217        | 159                   | 3.058       | 2.495              | 3.774             | 3.197 to 3.261                   | 1.38 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 12   | 3.360        | 153                   | 3.195       | 2.605              | 3.945             | 3.340 to 3.408                   | 1.43 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 13   | 3.497        | 147                   | 3.324       | 2.709              | 4.106             | 3.475 to 3.546                   | 1.39 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 14   | 3.629        | 142                   | 3.450       | 2.810              | 4.263             | 3.608 to 3.681                   | 1.43 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+
| 15   | 3.757        | 138                   | 3.570       | 2.905              | 4.411             | 3.732 to 3.809                   | 1.38 % (tt temp=105 vdd=3.6) |
+------+--------------+-----------------------+-------------+--------------------+-------------------+----------------------------------+------------------------------+

Q and gain at f0, trim code 16:

+------+------------+-------+-------------+------------+---------+----------------+---------------+
| code | sqrt(code) | Q tt  | Q slow_cold | Q fast_hot | gain tt | gain slow_cold | gain fast_hot |
+======+============+=======+=============+============+=========+================+===============+
| 1    | 1.000      | 0.962 | 0.974       | 0.961      | 0.938   | 0.946          | 0.935         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 2    | 1.414      | 1.353 | 1.379       | 1.357      | 0.935   | 0.947          | 0.938         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 3    | 1.732      | 1.649 | 1.692       | 1.662      | 0.933   | 0.949          | 0.941         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 4    | 2.000      | 1.895 | 1.958       | 1.917      | 0.929   | 0.950          | 0.942         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 5    | 2.236      | 2.111 | 2.194       | 2.144      | 0.927   | 0.952          | 0.945         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 6    | 2.449      | 2.301 | 2.406       | 2.345      | 0.924   | 0.953          | 0.946         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 7    | 2.646      | 2.476 | 2.604       | 2.534      | 0.922   | 0.955          | 0.950         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 8    | 2.828      | 2.637 | 2.789       | 2.710      | 0.920   | 0.956          | 0.953         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 9    | 3.000      | 2.790 | 2.966       | 2.881      | 0.919   | 0.959          | 0.958         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 10   | 3.162      | 2.929 | 3.131       | 3.039      | 0.917   | 0.960          | 0.961         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 11   | 3.317      | 3.070 | 3.295       | 3.203      | 0.918   | 0.963          | 0.969         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 12   | 3.464      | 3.199 | 3.450       | 3.356      | 0.917   | 0.965          | 0.974         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 13   | 3.606      | 3.338 | 3.611       | 3.528      | 0.921   | 0.971          | 0.987         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 14   | 3.742      | 3.469 | 3.765       | 3.693      | 0.924   | 0.975          | 0.998         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 15   | 3.873      | 3.617 | 3.932       | 3.890      | 0.933   | 0.985          | 1.019         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+

.. image:: datasheet_response.png
   :alt: trimmed response at codes 1 to 15 at the three corners

Gain from the VIN source to VOUT at codes 1 to 15 after the trim, from the trim bench (extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network). Each panel gives the point and its trim code, and the dotted lines mark 0.97 MHz times the square root of each code.

Trim
----

The trim is made once per die at code 4, 3.3 V and 27 C. One measurement applies a 1.94 MHz tone of 50 mV peak through the 1 kOhm source, waits 3 cycles, and takes the phase of VOUT against VIN by a DFT over the next 3 whole cycles. A positive phase means that f0 still lies above the tone. The search runs as follows:

- Start from trim code 0.
- For bit 4 down to bit 0, set the bit, measure, and keep the bit if the phase is positive. That makes 5 measurements.
- Estimate the zero-phase code from the last reading and the slope between the two readings nearest zero. A phase that rises with the code means a reversed bus or sign, and the trim stops.
- Hold the estimate between the code found and the next code, add the aim, take the nearest code and clamp to 0 and 31. An estimate beyond -0.5 or 31.5 is reported as out of range.

The aim is interpolated at the estimate in the table below and held at its end points. Each point is the centre of the model's f0 drift over supply, temperature and code for one process corner, placed at that corner's zero-phase code, so f0 at the trim point is left slightly above the tone and the drift over the operating range is centred on it. The tester uses nothing but its phase readings.

+-----------------+-------------+
| zero-phase code | aim (codes) |
+=================+=============+
| 2.42            | -0.33       |
+-----------------+-------------+
| 12.70           | -0.19       |
+-----------------+-------------+
| 26.94           | -0.20       |
+-----------------+-------------+

One code moves f0 by about 1.3 % to 2 %. The routine is ``alktrim/trim.py`` with the search in ``alktrim/search.py``, and ``make trim`` runs it at tt.

The 5 readings of the trim at tt in this run:

+------+-----------------+-------------+----------+
| step | trim code tried | phase (deg) | bit kept |
+======+=================+=============+==========+
| 1    | 16              | -11.692     | no       |
+------+-----------------+-------------+----------+
| 2    | 8               | +16.489     | yes      |
+------+-----------------+-------------+----------+
| 3    | 12              | +2.031      | yes      |
+------+-----------------+-------------+----------+
| 4    | 14              | -5.030      | no       |
+------+-----------------+-------------+----------+
| 5    | 13              | -1.518      | no       |
+------+-----------------+-------------+----------+

Over process, the trim code spans 2 to 27 of the 0 to 31 range.

Trim codes over process and mismatch. Every point of one process and sample shares one trim, made at 3.3 V and 27 C, so each row counts the dies trimmed.

+----------------+-------------+-------+------------+----------------------------+
| process corner | mismatch    | trims | trim codes | zero-phase crossing (code) |
+================+=============+=======+============+============================+
| tt             | no mismatch | 1     | 12         | 12.57                      |
+----------------+-------------+-------+------------+----------------------------+
| slow_cold      | no mismatch | 1     | 2          | 2.31                       |
+----------------+-------------+-------+------------+----------------------------+
| fast_hot       | no mismatch | 1     | 27         | 26.79                      |
+----------------+-------------+-------+------------+----------------------------+

Results
-------

Each row holds its worst value over the corners, the supply and temperature points and the mismatch samples that it lists, and the status that signoff gave it in the same run. The source names the cells that the row's bench ran from their extracted layouts in this run. Every other block ran from its schematic netlist, with junction areas and estimated wire loads, and "schematic" means that no cell was extracted.

+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| row                           | kind          | figure                                                                                                                                           | limit            | worst         | where                               | source                                                               | status                  |
+===============================+===============+==================================================================================================================================================+==================+===============+=====================================+======================================================================+=========================+
| k_error                       | specification | \|K/code - 1\|, worst of every code, untrimmed, extracted mirror arrays with mismatch                                                            | at most 3 %      | 1.038 %       | slow_cold sample 13                 | extracted alktrim_dac_narray, alktrim_dac_parray                     | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| rx                            | specification | X resistance, larger of the DCCCII and the plain CCII, transistors                                                                               | at most 1000 ohm | 476.3 ohm     | slow_cold temp=105                  | extracted alktrim_dac_narray, alktrim_dac_parray                     | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| f0_trimmed                    | specification | \|f0/1.94 MHz - 1\| at code 4, trimmed at 3.3 V and 27 C at the corner's process, extracted                                                      | at most 4 %      | 1.263 %       | tt temp=-40 vdd=3.6                 | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| ripple_rejection              | specification | 100 mV VDD ripple at 1.94 MHz against the in-band gain, code 4, extracted                                                                        | at least 34 dB   | 36.87 dB      | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| thd                           | specification | THD at code 4 and f0 with a 200 mV peak input, transistors                                                                                       | at most -40 dBc  | -61.47 dBc    | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| supply_current                | specification | supply current at code 7, transistors                                                                                                            | at most 2 mA     | 1.312 mA      | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| model_f0                      | specification | model f0 against the transistors at code 4                                                                                                       | at most 3 %      | 0.1103 %      | slow_cold                           | model                                                                | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| f0_tracking_typical           | specification | \|f0(code) / (f0(4) sqrt(code/4)) - 1\|, worst of every code, transistors                                                                        | at most 2 %      | 0.0523 %      | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| f0_all_codes                  | specification | \|f0(code) / (0.97 MHz sqrt(code)) - 1\|, worst of every code, after the trim at code 4                                                          | at most 4 %      | 1.432 %       | tt temp=105 vdd=3.6                 | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| vcm_stability                 | specification | phase margin of the VCM buffer loop with its real load                                                                                           | at least 45 deg  | 87.86 deg     | fast_hot                            | schematic                                                            | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| startup                       | specification | time from the start of a 10 us VDD ramp until VOUT stays within 10 mV of its final value, code 4                                                 | at most 200 us   | 46.47 us      | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| k_error_stretch               | stretch       | \|K/code - 1\| within 1%                                                                                                                         | at most 1 %      | 1.038 %       | slow_cold sample 13                 | extracted alktrim_dac_narray, alktrim_dac_parray                     | no status in the report |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| trim_yield                    | stretch       | model-predicted share of dies within 2% of 0.97 MHz sqrt(code) after the trim                                                                    | at least 99 %    | 81.99 %       | slow_cold                           | model                                                                | no status in the report |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| code_change_settle            | stretch       | time after a code 3 to 4, 4 to 3, 7 to 8 or 8 to 7 edge until VOUT stays within 10 mV of its final value, worst edge, printed only               | none             | 0.5127 us     | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | printed only            |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| output_noise_estimate         | stretch       | output noise density at f0 from .noise, code 4, trim 16, an estimate, printed only                                                               | none             | 412.1 nV/rtHz | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | printed only            |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| interface_f0_shift            | stretch       | \|f0 / f0 at 10 uA, 1 kOhm and 2 pF - 1\| at code 4 after one trim, worst of IREF at 9 and 11 uA, a 0 Ohm source and 5 pF on VOUT, printed only  | none             | 0.2024 %      | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | printed only            |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| q_tracking                    | project       | \|Q(code) / sqrt(code) - 1\|, worst of codes 1 to 15, trim 16, transistors                                                                       | at most 10 %     | 7.641 %       | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| inband_gain                   | project       | \|gain at f0 - 1\| from the VIN source to VOUT, worst of codes 1 to 15, trim 16, transistors                                                     | at most 10 %     | 8.309 %       | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| thd_vin_limits                | project       | THD at code 4 and f0, 200 mV peak, with VIN's DC at VCM - 50 mV and VCM + 50 mV                                                                  | at most -40 dBc  | -61.6 dBc     | slow_cold vin_dc=0.05               | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| thd_code15                    | project       | THD at code 15 and f0 with a 134 mV peak input, the code 15 input range 0.55 V / sqrt(1 + Q^2) rounded down                                      | at most -40 dBc  | -61.66 dBc    | slow_cold amplitude=0.134 code=15   | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| supply_current_code15_highest | project       | supply current at code 15 less the highest of codes 0 to 14, positive when no code draws more than code 15                                       | at least 0 uA    | 81.73 uA      | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| k_error_typical               | project       | \|K/code - 1\|, worst of codes 1 to 15, untrimmed, without mismatch                                                                              | at most 3 %      | 0.1113 %      | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray                     | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| k_error_swing                 | project       | \|K/code - 1\| at codes 15 and 1 with Z at VCM + 0.55 V and VCM - 0.55 V, worst of the four, with mismatch                                       | at most 3 %      | 1.114 %       | slow_cold sample 13                 | extracted alktrim_dac_narray, alktrim_dac_parray                     | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| ripple_ends                   | project       | ripple rejection as in ripple_rejection, worst of the four supply and temperature ends of every process corner, after one trim at 3.3 V and 27 C | at least 34 dB   | 33.5 dB       | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | missed                  |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| ripple_mismatch               | project       | ripple rejection as in ripple_rejection, with mismatch, trimmed on each sample                                                                   | at least 34 dB   | 39.29 dB      | fast_hot temp=-40 vdd=3.0 sample 4  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| thd_vin_limits_mismatch       | project       | THD as in thd_vin_limits, with mismatch                                                                                                          | at most -40 dBc  | -61.12 dBc    | slow_cold vin_dc=0.05 sample 2      | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| startup_end                   | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| at the end of the 10 us ramp start-up, 400 us                                                          | at most 50 mV    | 4.258 mV      | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| startup_slow                  | project       | time from IREF's arrival, 100 us after a 1 ms VDD ramp, until VOUT stays within 10 mV of its final value, code 4                                 | at most 200 us   | 9.286 us      | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| startup_slow_end              | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| at the end of the slow start-up, 400 us after IREF                                                     | at most 50 mV    | 4.258 mV      | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| recovery                      | project       | time from a code 0 to code 4 edge until VOUT stays within 10 mV of its final value                                                               | at most 200 us   | 1.228 us      | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| recovery_end                  | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| 300 us after the code edge                                                                             | at most 50 mV    | 4.259 mV      | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| every_code_mismatch_slow      | project       | f0_all_codes at codes 1, 4, 7, 8 and 15 with mismatch, each sample trimmed at 3.3 V and 27 C as a tester trims its die                           | at most 4 %      | 0.8774 %      | slow_cold temp=105 vdd=3.0 sample 3 | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| every_code_mismatch_fast      | project       | f0_all_codes at codes 1, 4, 7, 8 and 15 with mismatch, each sample trimmed at 3.3 V and 27 C as a tester trims its die                           | at most 4 %      | 1.691 %       | fast_hot temp=-40 vdd=3.6 sample 3  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| q_tracking_mismatch           | project       | \|Q(code) / sqrt(code) - 1\| with mismatch, worst of codes 1, 7, 8 and 15, trim 16; the post prints V1, V2 and VOUT offsets per code             | at most 10 %     | 7.389 %       | slow_cold every_code=0 sample 24    | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| view_gap                      | project       | \|f0 of alktrimbandpass.inc / f0 of the signed-off netlists - 1\| at code 4 and trim 16                                                          | at most 0.5 %    | 3.417 %       | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | missed                  |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+
| model_ends                    | project       | \|model f0 / transistor f0 - 1\| at code 4 at each supply and temperature end, the nominal die at its own trim code                              | at most 0.5 %    | 0.0962 %      | fast_hot                            | model                                                                | met                     |
+-------------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+----------------------------------------------------------------------+-------------------------+

Figures per corner
------------------

+------------------------------------------------------------+-----------------+-----------+-----------------+
| figure                                                     | tt              | slow_cold | fast_hot        |
+============================================================+=================+===========+=================+
| rX, larger conveyor, at -40 C (Ohm)                        | 337             | 351       | 324             |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| rX, larger conveyor, at 105 C (Ohm)                        | 461             | 476       | 445             |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| VCM - VDD/2 (mV)                                           | -0.5            | 0.3       | -1.5            |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| VCM output impedance at 1.94 MHz (Ohm)                     | 36              | 28        | 47              |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| VCM buffer phase margin, 5 pF on VCM (deg)                 | 88.0            | 88.1      | 87.9            |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| trim code                                                  | 12              | 2         | 27              |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| ripple at VOUT for 100 mV on VDD at 1.94 MHz, trimmed (mV) | 1.02            | 1.36      | 0.68            |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| ripple rejection against the in-band gain (dB)             | 39.2            | 36.9      | 42.9            |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| THD at code 4 and f0, 200 mV peak (dBc)                    | -63.2           | -61.8     | -61.5           |
+------------------------------------------------------------+-----------------+-----------+-----------------+
| THD at code 15 and f0, 134 mV peak (dBc)                   | not in this run | -61.7     | not in this run |
+------------------------------------------------------------+-----------------+-----------+-----------------+

Noise
-----

Figures of the noise bench, from .noise on the whole filter (an estimate, because ngspice has no periodic noise analysis):

+--------------------------------------------------------------+-------+-----------+----------+
| figure                                                       | tt    | slow_cold | fast_hot |
+==============================================================+=======+===========+==========+
| f0 of the filter in the noise bench (MHz)                    | 1.844 | 1.512     | 2.269    |
+--------------------------------------------------------------+-------+-----------+----------+
| gain at f0                                                   | 0.929 | 0.950     | 0.942    |
+--------------------------------------------------------------+-------+-----------+----------+
| output noise density at f0 (nV/rtHz)                         | 363.9 | 412.1     | 331.3    |
+--------------------------------------------------------------+-------+-----------+----------+
| output noise from 0.1 MHz to 20 MHz (uVrms)                  | 451.1 | 453.1     | 454.8    |
+--------------------------------------------------------------+-------+-----------+----------+
| noise density at f0 referred to the input (nV/rtHz)          | 391.6 | 433.6     | 351.6    |
+--------------------------------------------------------------+-------+-----------+----------+
| noise from 0.1 MHz to 20 MHz referred to the input (uVrms)   | 485.5 | 476.7     | 482.8    |
+--------------------------------------------------------------+-------+-----------+----------+
| f0 of the same R and C on ideal conveyors (MHz)              | 2.165 | 1.769     | 2.684    |
+--------------------------------------------------------------+-------+-----------+----------+
| ideal conveyors, output noise density at f0 (nV/rtHz)        | 44.0  | 41.0      | 46.7     |
+--------------------------------------------------------------+-------+-----------+----------+
| ideal conveyors, output noise from 0.1 MHz to 20 MHz (uVrms) | 56.2  | 47.3      | 66.4     |
+--------------------------------------------------------------+-------+-----------+----------+
| noise density at f0 above the ideal conveyors' (dB)          | 18.3  | 20.0      | 17.0     |
+--------------------------------------------------------------+-------+-----------+----------+

Output noise density at f0 given by the model (an estimate):

+-----------+-----------------------+
| point     | noise at f0 (nV/rtHz) |
+===========+=======================+
| tt        | 364.3                 |
+-----------+-----------------------+
| slow_cold | 412.1                 |
+-----------+-----------------------+
| fast_hot  | 331.6                 |
+-----------+-----------------------+

Output DC offset
----------------

VOUT - VCM at DC without mismatch (mV), trim 16:

+------+------+-----------+----------+
| code | tt   | slow_cold | fast_hot |
+======+======+===========+==========+
| 1    | -2.4 | -0.0      | -5.7     |
+------+------+-----------+----------+
| 2    | -1.0 | 0.7       | -3.2     |
+------+------+-----------+----------+
| 3    | -0.5 | 1.0       | -2.4     |
+------+------+-----------+----------+
| 4    | -0.3 | 1.1       | -2.0     |
+------+------+-----------+----------+
| 5    | -0.1 | 1.2       | -1.7     |
+------+------+-----------+----------+
| 6    | -0.1 | 1.3       | -1.6     |
+------+------+-----------+----------+
| 7    | 0.0  | 1.3       | -1.4     |
+------+------+-----------+----------+
| 8    | 0.1  | 1.3       | -1.4     |
+------+------+-----------+----------+
| 9    | 0.1  | 1.4       | -1.3     |
+------+------+-----------+----------+
| 10   | 0.1  | 1.4       | -1.2     |
+------+------+-----------+----------+
| 11   | 0.1  | 1.4       | -1.2     |
+------+------+-----------+----------+
| 12   | 0.2  | 1.4       | -1.1     |
+------+------+-----------+----------+
| 13   | 0.2  | 1.4       | -1.1     |
+------+------+-----------+----------+
| 14   | 0.2  | 1.4       | -1.1     |
+------+------+-----------+----------+
| 15   | 0.2  | 1.4       | -1.1     |
+------+------+-----------+----------+

With mismatch, 30 samples at slow_cold (mV), trim 16:

+------+-----------+------------+------------------------+------------+------------+
| code | VOUT mean | VOUT sigma | VOUT lowest to highest | largest V1 | largest V2 |
+======+===========+============+========================+============+============+
| 1    | 5.4       | 45.3       | -95.3 to 96.6          | 76.8       | 97.7       |
+------+-----------+------------+------------------------+------------+------------+
| 7    | 5.4       | 23.2       | -36.3 to 59.1          | 77.0       | 60.6       |
+------+-----------+------------+------------------------+------------+------------+
| 8    | 5.5       | 19.7       | -32.6 to 40.9          | 77.0       | 41.8       |
+------+-----------+------------+------------------------+------------+------------+
| 15   | 5.4       | 20.2       | -35.5 to 43.0          | 77.0       | 44.4       |
+------+-----------+------------+------------------------+------------+------------+

Supply current
--------------

Average supply current with VIN at DC at the corner's own supply (extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network). The specification bounds code 7 at tt only, and a project row holds code 15 above every other code at each corner. Code 0 lies outside the code range.

+-------------------------------------+---------+----------------+---------------+
| code                                | tt (mA) | slow_cold (mA) | fast_hot (mA) |
+=====================================+=========+================+===============+
| 0                                   | 0.720   | 0.709          | 0.732         |
+-------------------------------------+---------+----------------+---------------+
| 1                                   | 0.805   | 0.791          | 0.821         |
+-------------------------------------+---------+----------------+---------------+
| 2                                   | 0.890   | 0.873          | 0.909         |
+-------------------------------------+---------+----------------+---------------+
| 3                                   | 0.974   | 0.954          | 0.996         |
+-------------------------------------+---------+----------------+---------------+
| 4                                   | 1.059   | 1.036          | 1.083         |
+-------------------------------------+---------+----------------+---------------+
| 5                                   | 1.143   | 1.118          | 1.170         |
+-------------------------------------+---------+----------------+---------------+
| 6                                   | 1.227   | 1.200          | 1.257         |
+-------------------------------------+---------+----------------+---------------+
| 7                                   | 1.312   | 1.281          | 1.344         |
+-------------------------------------+---------+----------------+---------------+
| 8                                   | 1.396   | 1.363          | 1.431         |
+-------------------------------------+---------+----------------+---------------+
| 9                                   | 1.481   | 1.445          | 1.518         |
+-------------------------------------+---------+----------------+---------------+
| 10                                  | 1.565   | 1.527          | 1.605         |
+-------------------------------------+---------+----------------+---------------+
| 11                                  | 1.649   | 1.608          | 1.693         |
+-------------------------------------+---------+----------------+---------------+
| 12                                  | 1.734   | 1.690          | 1.780         |
+-------------------------------------+---------+----------------+---------------+
| 13                                  | 1.818   | 1.772          | 1.867         |
+-------------------------------------+---------+----------------+---------------+
| 14                                  | 1.903   | 1.853          | 1.954         |
+-------------------------------------+---------+----------------+---------------+
| 15                                  | 1.987   | 1.935          | 2.041         |
+-------------------------------------+---------+----------------+---------------+
| code 15 less the highest other (uA) | 84.4    | 81.7           | 87.1          |
+-------------------------------------+---------+----------------+---------------+

Code changes, start-up and recovery
-----------------------------------

The code lines are driven through 1 kOhm with 2 ns edges and VIN sits at DC. From code 3 to code 4 K0 to K2 toggle at once, and from code 7 to code 8 every K line does. At code 0 K is zero, the DC loop that holds V2 opens, and the Y inputs park V2 until a valid code returns.

+-------------------------------------------------------------------------------+------+-----------+----------+
| figure                                                                        | tt   | slow_cold | fast_hot |
+===============================================================================+======+===========+==========+
| code 3 to 4, peak of VOUT against its final value (mV)                        | 13.5 | 10.1      | 17.3     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 3 to 4, until VOUT stays within 10 mV (us)                               | 0.19 | 0.16      | 0.17     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 4 to 3, peak of VOUT against its final value (mV)                        | 5.6  | 3.8       | 7.6      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 4 to 3, until VOUT stays within 10 mV (us)                               | 0.00 | 0.00      | 0.00     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 7 to 8, peak of VOUT against its final value (mV)                        | 35.3 | 25.6      | 45.7     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 7 to 8, until VOUT stays within 10 mV (us)                               | 0.51 | 0.42      | 0.44     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 8 to 7, peak of VOUT against its final value (mV)                        | 24.3 | 14.5      | 32.5     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 8 to 7, until VOUT stays within 10 mV (us)                               | 0.35 | 0.19      | 0.30     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| VOUT at code 4 less VOUT at code 3 (mV)                                       | 0.23 | 0.13      | 0.42     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| VOUT at code 8 less VOUT at code 7 (mV)                                       | 0.05 | 0.03      | 0.09     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| start-up from a 10 us VDD ramp, until VOUT stays within 10 mV (us)            | 40.5 | 46.5      | 35.0     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| larger of V2 and VOUT against VCM after start-up (mV)                         | 1.3  | 1.6       | 4.3      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| 1 ms VDD ramp, IREF 100 us late, from IREF until VOUT stays within 10 mV (us) | 7.6  | 6.2       | 9.3      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| V2 against VCM at code 0 (mV)                                                 | -447 | -228      | -705     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 0 to code 4, until VOUT stays within 10 mV (us)                          | 1.23 | 1.17      | 1.20     |
+-------------------------------------------------------------------------------+------+-----------+----------+

.. image:: datasheet_codestep.png
   :alt: VOUT after the code edges

VOUT against its final value after each edge, with 10 mV either side shaded.

Layout of the mirror arrays
---------------------------

Each array holds 32 active mirror units (the reference and bit 0 of 2 units, bit 1 of 4, bit 2 of 8 and bit 3 of 16) in a common-centroid grid with a ring of dummies and substrate ties. ``make layout`` draws both arrays.

From ``build/signoff/dac_arrays``, the same run's drawn arrays:

+----------------------------------------------------------------------------+----------------------+
| figure                                                                     | value                |
+============================================================================+======================+
| verdict of DRC, LVS, extraction and the ratio row                          | OPEN                 |
+----------------------------------------------------------------------------+----------------------+
| worst \|I(group) / (weight x I(reference)) - 1\|, extracted, with mismatch | 3.83 % (at most 3 %) |
+----------------------------------------------------------------------------+----------------------+

.. image:: dac_parray.png
   :alt: dac_parray
   :width: 45 %

.. image:: dac_narray.png
   :alt: dac_narray
   :width: 45 %

Not simulated
-------------

- IREF outside 9 uA to 11 uA, and any IREF but 10 uA during the trim.
- A resistive load on VOUT, or more than 5 pF.
- The switching thresholds and input capacitance of K0 to K3 and T0 to T4.
- Input swings above the input range of the code, and a VIN source impedance above 1 kOhm.
