.. Written by alktrim/datasheet.py from build/signoff/alktrimbandpass/spec. Change the generator, not this file.

alktrimbandpass
===============

alktrimbandpass is a second-order band-pass filter macro for IHP SG13G2 at 3.3 V. Its centre frequency is 0.97 MHz times the square root of a 3-bit code K from 1 to 7, with Q = sqrt(K) and unity gain at f0. A 5-bit capacitor trim, made once per die at code 4, holds f0 within 4 % over 3.0 V to 3.6 V and -40 C to 105 C at every process corner. The filter is a digitally controlled current conveyor, a plain CCII, two 20 kOhm rppd resistors and two trimmed cap_cmim banks, all sg13_hv MOS. K and TRIM are static lines decoded by transistor-level inverters, and the macro holds no clocked logic.

Every figure below comes from the clean-clone CI run of commit 7b44a36, read from ``build/signoff/alktrimbandpass/spec`` and written here by ``python3 -m alktrim.datasheet build/signoff/alktrimbandpass/spec`` after ``signoff run signoff/alktrimbandpass.toml``. The figures come from ngspice runs of the transistor netlists. alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network ran from their extracted layouts wherever a bench holds them, and the results table gives each row's source. A figure marked "not in this run" was not produced by this run.

Block diagram
-------------

::

     VIN --> Y [ CCII A ] X --R1--+-- V1 --<-- Z [ DCCCII B, K2..K0 ] X --R2-- VCM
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

+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| pin      | use                              | min           | typ          | max           | note                                               |
+==========+==================================+===============+==============+===============+====================================================+
| VDD      | supply                           | 3.0 V         | 3.3 V        | 3.6 V         | range of the corners                               |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VSS      | ground                           |               | 0 V          |               |                                                    |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| IREF     | reference current into the macro | 9 uA          | 10 uA        | 11 uA         | f0 at code 4 moves 0.16 % at most, see Interface   |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| IREF     | pin voltage at 10 uA             | 0.621 V       | 0.727 V      | 0.817 V       | over the three corners                             |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VIN      | input, DC level                  | VCM - 50 mV   | VCM          | VCM + 50 mV   | THD run at both ends at slow_cold                  |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VIN      | input, swing at f0               |               |              | 200 mV peak   | THD at most -62.1 dBc, larger swings not simulated |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VIN      | source impedance                 | 0             | 1 kOhm       | 1 kOhm        | the gain counts from the source, see Interface     |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VCM      | output, DC level                 | VDD/2 -1.5 mV | VDD/2        | VDD/2 +0.3 mV | over the three corners                             |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VCM      | load capacitance                 |               |              | 5 pF          | no DC load                                         |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VOUT     | output, DC level                 |               | VCM + offset |               | offset per code below                              |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VOUT     | load capacitance                 |               | 2 pF         | 5 pF          | 5 pF in the interface bench, 2 pF elsewhere        |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VOUT     | load resistance                  |               |              |               | no DC load, a resistive load is not simulated      |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| K0 to K2 | static CMOS input                | 0 V (low)     |              | VDD (high)    | threshold not simulated                            |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| T0 to T4 | static CMOS input                | 0 V (low)     |              | VDD (high)    | threshold not simulated                            |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+

Interface
---------

The interface bench trims each corner once at 10 uA, 3.3 V and 27 C, then runs code 4 at the corner's own supply and temperature with one pin condition changed at a time (extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network).

+--------------------------------------------------+--------------+-------+-----------+----------+
| condition                                        | figure       | tt    | slow_cold | fast_hot |
+==================================================+==============+=======+===========+==========+
| trim code at 10 uA                               |              | 15    | 5         | 29       |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | f0 (MHz)     | 1.937 | 1.915     | 1.934    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | Q            | 1.901 | 1.842     | 1.998    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | gain at f0   | 0.947 | 0.923     | 0.988    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 10 uA, 1 kOhm source, 2 pF (the trim's own) | IREF pin (V) | 0.727 | 0.817     | 0.621    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | f0 (MHz)     | 1.935 | 1.913     | 1.931    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | Q            | 1.924 | 1.863     | 2.026    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | gain at f0   | 0.958 | 0.933     | 1.001    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 9 uA                                        | IREF pin (V) | 0.718 | 0.809     | 0.611    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | f0 (MHz)     | 1.939 | 1.916     | 1.937    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | Q            | 1.881 | 1.824     | 1.976    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | gain at f0   | 0.937 | 0.914     | 0.977    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| IREF 11 uA                                       | IREF pin (V) | 0.736 | 0.825     | 0.630    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | f0 (MHz)     | 1.937 | 1.915     | 1.934    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | Q            | 1.899 | 1.841     | 1.996    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | gain at f0   | 0.946 | 0.922     | 0.987    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| VIN source of 0 Ohm                              | IREF pin (V) | 0.727 | 0.817     | 0.621    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | f0 (MHz)     | 1.937 | 1.915     | 1.934    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | Q            | 1.914 | 1.854     | 2.013    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | gain at f0   | 0.953 | 0.928     | 0.995    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| 5 pF on VOUT                                     | IREF pin (V) | 0.727 | 0.817     | 0.621    |
+--------------------------------------------------+--------------+-------+-----------+----------+
| largest change against the trim's own conditions | f0 (%)       | 0.11  | 0.08      | 0.16     |
+--------------------------------------------------+--------------+-------+-----------+----------+
| largest change against the trim's own conditions | Q (%)        | 1.22  | 1.13      | 1.36     |
+--------------------------------------------------+--------------+-------+-----------+----------+
| largest change against the trim's own conditions | gain (%)     | 1.21  | 1.14      | 1.34     |
+--------------------------------------------------+--------------+-------+-----------+----------+

At code 0 K is zero, the DC loop that holds V2 is open and the Y inputs park V2 below VCM. The filter then passes the input as a low-pass with no peak, which the parked Y inputs also block at a few kHz, and VOUT sits below VCM by the amounts below (same bench, same trim).

+------------------------------------------+-------+-----------+----------+
| code 0                                   | tt    | slow_cold | fast_hot |
+==========================================+=======+===========+==========+
| VOUT - VCM (mV)                          | -451  | -238      | -692     |
+------------------------------------------+-------+-----------+----------+
| V2 - VCM (mV)                            | -454  | -239      | -697     |
+------------------------------------------+-------+-----------+----------+
| largest gain from the VIN source to VOUT | 0.917 | 0.912     | 0.919    |
+------------------------------------------+-------+-----------+----------+
| lower 3 dB frequency (kHz)               | 7.3   | 7.6       | 8.8      |
+------------------------------------------+-------+-----------+----------+
| upper 3 dB frequency (MHz)               | 1.051 | 1.049     | 1.047    |
+------------------------------------------+-------+-----------+----------+

Integration
-----------

The subcircuit is ``alktrimbandpass``, with the pins in this order: ``VDD VSS IREF VIN VCM VOUT K0 K1 K2 T0 T1 T2 T3 T4``. ``alktrimbandpass.inc`` at the top of the project includes every block netlist by a path relative to itself, so a deck anywhere can include it by its own path. ngspice looks for a relative path in the working directory first and then beside the including file, so a folder ``spice/`` holding files of the same names beside the simulation would be read instead. Every subcircuit below the top cell carries the prefix ``alktrim_``, so a chip deck's own cells of the short block names (bias, vcm, ccii) leave the macro alone.

The kit's models and OSDI devices come from the caller, through the kit's ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`` in the working directory or in the folder named by ``SPICE_USERINIT_DIR``. That file builds its paths from ``PDK``, which must be set to ``ihp-sg13g2``. The deck below (``doc/instance.sp``) runs code 4 at trim code 15 from any folder, and the test ``tests/test_include.py`` runs it from a temporary folder, beside a chip deck's cells of the short names and with ngspice's default operating-point start.

::

   alktrimbandpass instance at code 4 and trim code 15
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

   * CODE 4 (K2 K1 K0 = 100), TRIM 15 (T4 ... T0 = 01111)
   Vk2 k2 0 3.3
   Vk1 k1 0 0
   Vk0 k0 0 0
   Vt4 t4 0 0
   Vt3 t3 0 3.3
   Vt2 t2 0 3.3
   Vt1 t1 0 3.3
   Vt0 t0 0 3.3

   *       VDD VSS IREF VIN VCM VOUT K0 K1 K2 T0 T1 T2 T3 T4
   xfilter vdd 0   iref vin vcm vout k0 k1 k2 t0 t1 t2 t3 t4 alktrimbandpass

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

The untrimmed columns come from the bandpass bench at trim code 16 at each corner's own supply and temperature. The trimmed columns cover the 22 points of the trim bench: each process trimmed at 3.3 V and 27 C, then run at the ends of the supply and temperature range, with and without mismatch samples.

+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+
| code | target (MHz) | tt, trim 16 | slow_cold, trim 16 | fast_hot, trim 16 | trimmed, lowest to highest (MHz) | trimmed, worst error                        |
+======+==============+=============+====================+===================+==================================+=============================================+
| 1    | 0.970        | 0.954       | 0.786              | 1.173             | 0.959 to 0.986                   | 1.60 % (fast_hot temp=-40 vdd=3.6 sample 3) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+
| 2    | 1.372        | 1.348       | 1.110              | 1.656             | 1.354 to 1.391                   | 1.40 % (fast_hot temp=-40 vdd=3.6 sample 3) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+
| 3    | 1.680        | 1.651       | 1.358              | 2.027             | 1.658 to 1.704                   | 1.39 % (fast_hot temp=-40 vdd=3.6 sample 3) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+
| 4    | 1.940        | 1.906       | 1.568              | 2.341             | 1.915 to 1.967                   | 1.38 % (fast_hot temp=-40 vdd=3.6 sample 3) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+
| 5    | 2.169        | 2.130       | 1.753              | 2.616             | 2.140 to 2.198                   | 1.36 % (fast_hot temp=-40 vdd=3.6 sample 3) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+
| 6    | 2.376        | 2.334       | 1.921              | 2.866             | 2.346 to 2.408                   | 1.36 % (fast_hot temp=-40 vdd=3.6 sample 3) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+
| 7    | 2.566        | 2.521       | 2.074              | 3.093             | 2.533 to 2.601                   | 1.33 % (fast_hot temp=-40 vdd=3.6 sample 3) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+---------------------------------------------+

Q and gain at f0, trim code 16:

+------+------------+-------+-------------+------------+---------+----------------+---------------+
| code | sqrt(code) | Q tt  | Q slow_cold | Q fast_hot | gain tt | gain slow_cold | gain fast_hot |
+======+============+=======+=============+============+=========+================+===============+
| 1    | 1.000      | 0.939 | 0.935       | 0.949      | 0.929   | 0.927          | 0.934         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 2    | 1.414      | 1.331 | 1.317       | 1.367      | 0.935   | 0.927          | 0.953         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 3    | 1.732      | 1.638 | 1.610       | 1.708      | 0.941   | 0.926          | 0.974         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 4    | 2.000      | 1.902 | 1.855       | 2.014      | 0.947   | 0.926          | 0.996         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 5    | 2.236      | 2.138 | 2.071       | 2.302      | 0.954   | 0.926          | 1.020         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 6    | 2.449      | 2.355 | 2.265       | 2.579      | 0.961   | 0.926          | 1.044         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 7    | 2.646      | 2.560 | 2.444       | 2.854      | 0.969   | 0.927          | 1.071         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+

.. image:: datasheet_response.png
   :alt: trimmed response at codes 1 to 7 at the three corners

Gain from the VIN source to VOUT at codes 1 to 7 after the trim, from the trim bench (extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network). Each panel gives the point and its trim code, and the dotted lines mark 0.97 MHz times the square root of each code.

Trim
----

The trim is made once per die at code 4, 3.3 V and 27 C. One measurement applies a 1.94 MHz tone of 50 mV peak through the 1 kOhm source, waits 4 cycles, and takes the phase of VOUT against VIN by a DFT over the next 4 whole cycles. A positive phase means that f0 still lies above the tone. The search runs as follows:

- Start from trim code 0.
- For bit 4 down to bit 0, set the bit, measure, and keep the bit if the phase is positive. That makes 5 measurements.
- Estimate the zero-phase code from the last reading and the slope between the two readings nearest zero. A phase that rises with the code means a reversed bus or sign, and the trim stops.
- Hold the estimate between the code found and the next code, add the aim, take the nearest code and clamp to 0 and 31. An estimate beyond -0.5 or 31.5 is reported as out of range.

The aim is interpolated at the estimate in the table below and held at its end points. Each point is the centre of the model's f0 drift over supply, temperature and code for one process corner, placed at that corner's zero-phase code, so f0 at the trim point is left slightly above the tone and the drift over the operating range is centred on it. The tester uses nothing but its phase readings.

+-----------------+-------------+
| zero-phase code | aim (codes) |
+=================+=============+
| 4.91            | -0.12       |
+-----------------+-------------+
| 15.04           | -0.09       |
+-----------------+-------------+
| 29.03           | -0.09       |
+-----------------+-------------+

One code moves f0 by about 1.3 % to 2 %. The routine is ``alktrim/trim.py`` with the search in ``alktrim/search.py``, and ``make trim`` runs it at tt.

The 5 readings of the trim at tt in this run:

+------+-----------------+-------------+----------+
| step | trim code tried | phase (deg) | bit kept |
+======+=================+=============+==========+
| 1    | 16              | -4.193      | no       |
+------+-----------------+-------------+----------+
| 2    | 8               | +24.246     | yes      |
+------+-----------------+-------------+----------+
| 3    | 12              | +10.084     | yes      |
+------+-----------------+-------------+----------+
| 4    | 14              | +2.829      | yes      |
+------+-----------------+-------------+----------+
| 5    | 15              | -0.721      | no       |
+------+-----------------+-------------+----------+

Over process, the trim code spans 5 to 29 of the 0 to 31 range.

Trim codes over process and mismatch. Every point of one process and sample shares one trim, made at 3.3 V and 27 C, so each row counts the dies trimmed.

+----------------+------------------+-------+------------+----------------------------+
| process corner | mismatch         | trims | trim codes | zero-phase crossing (code) |
+================+==================+=======+============+============================+
| tt             | no mismatch      | 1     | 15         | 14.80                      |
+----------------+------------------+-------+------------+----------------------------+
| slow_cold      | no mismatch      | 1     | 5          | 4.70                       |
+----------------+------------------+-------+------------+----------------------------+
| slow_cold      | mismatch samples | 5     | 4, 5       | 4.44 to 4.81               |
+----------------+------------------+-------+------------+----------------------------+
| fast_hot       | no mismatch      | 1     | 29         | 28.74                      |
+----------------+------------------+-------+------------+----------------------------+
| fast_hot       | mismatch samples | 5     | 28, 29     | 28.40 to 28.89             |
+----------------+------------------+-------+------------+----------------------------+

Results
-------

Each row holds its worst value over the corners, the supply and temperature points and the mismatch samples that it lists. The source names the cells that the row's bench ran from their extracted layouts in this run. Every other block ran from its schematic netlist, with junction areas and estimated wire loads, and "schematic" means that no cell was extracted.

+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| row                      | kind          | figure                                                                                                                                           | limit            | worst       | where                               | source                                                               | status       |
+==========================+===============+==================================================================================================================================================+==================+=============+=====================================+======================================================================+==============+
| k_error                  | specification | \|K/code - 1\|, worst of every code, untrimmed, extracted mirror arrays with mismatch                                                            | at most 3 %      | 1.115 %     | slow_cold sample 8                  | extracted alktrim_dac_narray, alktrim_dac_parray                     | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| rx                       | specification | X resistance, larger of the DCCCII and the plain CCII, transistors                                                                               | at most 1000 ohm | 439.9 ohm   | slow_cold temp=105                  | extracted alktrim_dac_narray, alktrim_dac_parray                     | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| f0_trimmed               | specification | \|f0/1.94 MHz - 1\| at code 4, trimmed at 3.3 V and 27 C at the corner's process, extracted                                                      | at most 4 %      | 1.294 %     | slow_cold temp=-40 vdd=3.0          | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| ripple_rejection         | specification | 100 mV VDD ripple at 1.94 MHz against the in-band gain, code 4, extracted                                                                        | at least 34 dB   | 45.42 dB    | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| thd                      | specification | THD at code 4 and f0 with a 200 mV peak input, transistors                                                                                       | at most -40 dBc  | -62.4 dBc   | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| supply_current           | specification | supply current at code 7, transistors                                                                                                            | at most 2 mA     | 1.39 mA     | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| model_f0                 | specification | model f0 against the transistors at code 4                                                                                                       | at most 3 %      | 0.2888 %    | fast_hot                            | model                                                                | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| f0_tracking_typical      | specification | \|f0(code) / (f0(4) sqrt(code/4)) - 1\|, worst of every code, transistors                                                                        | at most 2 %      | 0.1275 %    | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| f0_all_codes             | specification | \|f0(code) / (0.97 MHz sqrt(code)) - 1\|, worst of every code, after the trim at code 4                                                          | at most 4 %      | 1.319 %     | slow_cold temp=-40 vdd=3.0          | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| vcm_stability            | specification | phase margin of the VCM buffer loop with its real load                                                                                           | at least 45 deg  | 87.86 deg   | fast_hot                            | schematic                                                            | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| startup                  | specification | time from the start of a 10 us VDD ramp until VOUT stays within 10 mV of its final value, code 4                                                 | at most 200 us   | 46.47 us    | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| k_error_stretch          | stretch       | \|K/code - 1\| within 1%                                                                                                                         | at most 1 %      | 1.115 %     | slow_cold sample 8                  | extracted alktrim_dac_narray, alktrim_dac_parray                     | missed       |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| trim_yield               | stretch       | model-predicted share of dies within 2% of 0.97 MHz sqrt(code) after the trim                                                                    | at least 99 %    | 99.15 %     | slow_cold                           | model                                                                | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| code_change_settle       | stretch       | time after a code 3 to 4 or 4 to 3 edge until VOUT stays within 10 mV of its final value, worse edge, printed only                               | none             | 0.5635 us   | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | printed only |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| output_noise_estimate    | stretch       | output noise density at f0 from .noise, code 4, trim 16, an estimate, printed only                                                               | none             | 392 nV/rtHz | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | printed only |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| interface_f0_shift       | stretch       | \|f0 / f0 at 10 uA, 1 kOhm and 2 pF - 1\| at code 4 after one trim, worst of IREF at 9 and 11 uA, a 0 Ohm source and 5 pF on VOUT, printed only  | none             | 0.1575 %    | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | printed only |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| q_tracking               | project       | \|Q(code) / sqrt(code) - 1\|, worst of codes 1 to 7, trim 16, transistors                                                                        | at most 10 %     | 7.868 %     | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| inband_gain              | project       | \|gain at f0 - 1\| from the VIN source to VOUT, worst of codes 1 to 7, trim 16, transistors                                                      | at most 10 %     | 7.407 %     | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| thd_vin_limits           | project       | THD at code 4 and f0, 200 mV peak, with VIN's DC at VCM - 50 mV and VCM + 50 mV                                                                  | at most -40 dBc  | -62.29 dBc  | slow_cold vin_dc=0.05               | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| k_error_swing            | project       | \|K/code - 1\| at codes 7 and 1 with Z at VCM + 0.55 V and VCM - 0.55 V, worst of the four, with mismatch                                        | at most 3 %      | 1.106 %     | slow_cold sample 8                  | extracted alktrim_dac_narray, alktrim_dac_parray                     | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| ripple_ends              | project       | ripple rejection as in ripple_rejection, worst of the four supply and temperature ends of every process corner, after one trim at 3.3 V and 27 C | at least 34 dB   | 38.35 dB    | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| ripple_mismatch          | project       | ripple rejection as in ripple_rejection, with mismatch, trimmed on each sample                                                                   | at least 34 dB   | 38.84 dB    | fast_hot temp=-40 vdd=3.0 sample 1  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| thd_vin_limits_mismatch  | project       | THD as in thd_vin_limits, with mismatch                                                                                                          | at most -40 dBc  | -62.07 dBc  | slow_cold vin_dc=0.05 sample 3      | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| startup_end              | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| at the end of the 10 us ramp start-up, 400 us                                                          | at most 50 mV    | 3.775 mV    | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| startup_slow             | project       | time from IREF's arrival, 100 us after a 1 ms VDD ramp, until VOUT stays within 10 mV of its final value, code 4                                 | at most 200 us   | 9.014 us    | fast_hot                            | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| startup_slow_end         | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| at the end of the slow start-up, 400 us after IREF                                                     | at most 50 mV    | 3.775 mV    | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| recovery                 | project       | time from a code 0 to code 4 edge until VOUT stays within 10 mV of its final value                                                               | at most 200 us   | 1.208 us    | tt                                  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| recovery_end             | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| 300 us after the code edge                                                                             | at most 50 mV    | 3.775 mV    | slow_cold                           | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| every_code_mismatch_slow | project       | f0_all_codes with mismatch, each sample trimmed at 3.3 V and 27 C as a tester trims its die                                                      | at most 4 %      | 1.074 %     | slow_cold temp=105 vdd=3.0 sample 5 | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| every_code_mismatch_fast | project       | f0_all_codes with mismatch, each sample trimmed at 3.3 V and 27 C as a tester trims its die                                                      | at most 4 %      | 1.603 %     | fast_hot temp=-40 vdd=3.6 sample 3  | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+
| q_tracking_mismatch      | project       | \|Q(code) / sqrt(code) - 1\| with mismatch, worst of codes 1 to 7, trim 16; the post prints V1, V2 and VOUT offsets per code                     | at most 10 %     | 8.563 %     | slow_cold sample 23                 | extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network | met          |
+--------------------------+---------------+--------------------------------------------------------------------------------------------------------------------------------------------------+------------------+-------------+-------------------------------------+----------------------------------------------------------------------+--------------+

Figures per corner
------------------

+------------------------------------------------------------+-------+-----------+----------+
| figure                                                     | tt    | slow_cold | fast_hot |
+============================================================+=======+===========+==========+
| rX, larger conveyor, at -40 C (Ohm)                        | 311   | 324       | 299      |
+------------------------------------------------------------+-------+-----------+----------+
| rX, larger conveyor, at 105 C (Ohm)                        | 425   | 440       | 411      |
+------------------------------------------------------------+-------+-----------+----------+
| VCM - VDD/2 (mV)                                           | -0.5  | 0.3       | -1.5     |
+------------------------------------------------------------+-------+-----------+----------+
| VCM output impedance at 1.94 MHz (Ohm)                     | 36    | 28        | 47       |
+------------------------------------------------------------+-------+-----------+----------+
| VCM buffer phase margin, 5 pF on VCM (deg)                 | 88.0  | 88.1      | 87.9     |
+------------------------------------------------------------+-------+-----------+----------+
| trim code                                                  | 15    | 5         | 29       |
+------------------------------------------------------------+-------+-----------+----------+
| ripple at VOUT for 100 mV on VDD at 1.94 MHz, trimmed (mV) | 0.41  | 0.49      | 0.49     |
+------------------------------------------------------------+-------+-----------+----------+
| ripple rejection against the in-band gain (dB)             | 47.2  | 45.4      | 46.2     |
+------------------------------------------------------------+-------+-----------+----------+
| THD at code 4 and f0, 200 mV peak (dBc)                    | -63.9 | -62.4     | -63.5    |
+------------------------------------------------------------+-------+-----------+----------+

Noise
-----

Figures of the noise bench, from .noise on the whole filter (an estimate, because ngspice has no periodic noise analysis):

+--------------------------------------------------------------+-------+-----------+----------+
| figure                                                       | tt    | slow_cold | fast_hot |
+==============================================================+=======+===========+==========+
| f0 of the filter in the noise bench (MHz)                    | 1.906 | 1.568     | 2.341    |
+--------------------------------------------------------------+-------+-----------+----------+
| gain at f0                                                   | 0.947 | 0.926     | 0.996    |
+--------------------------------------------------------------+-------+-----------+----------+
| output noise density at f0 (nV/rtHz)                         | 380.6 | 392.0     | 372.7    |
+--------------------------------------------------------------+-------+-----------+----------+
| output noise from 0.1 MHz to 20 MHz (uVrms)                  | 480.5 | 455.1     | 506.9    |
+--------------------------------------------------------------+-------+-----------+----------+
| noise density at f0 referred to the input (nV/rtHz)          | 401.8 | 423.4     | 374.2    |
+--------------------------------------------------------------+-------+-----------+----------+
| noise from 0.1 MHz to 20 MHz referred to the input (uVrms)   | 507.2 | 491.4     | 508.9    |
+--------------------------------------------------------------+-------+-----------+----------+
| f0 of the same R and C on ideal conveyors (MHz)              | 2.165 | 1.769     | 2.684    |
+--------------------------------------------------------------+-------+-----------+----------+
| ideal conveyors, output noise density at f0 (nV/rtHz)        | 44.0  | 41.0      | 46.7     |
+--------------------------------------------------------------+-------+-----------+----------+
| ideal conveyors, output noise from 0.1 MHz to 20 MHz (uVrms) | 56.2  | 47.3      | 66.4     |
+--------------------------------------------------------------+-------+-----------+----------+
| noise density at f0 above the ideal conveyors' (dB)          | 18.7  | 19.6      | 18.0     |
+--------------------------------------------------------------+-------+-----------+----------+

Output noise density at f0 given by the model (an estimate):

+-----------+-----------------------+
| point     | noise at f0 (nV/rtHz) |
+===========+=======================+
| tt        | 380.6                 |
+-----------+-----------------------+
| slow_cold | 392.4                 |
+-----------+-----------------------+
| fast_hot  | 372.8                 |
+-----------+-----------------------+

Output DC offset
----------------

VOUT - VCM at DC without mismatch (mV), trim 16:

+------+-----+-----------+----------+
| code | tt  | slow_cold | fast_hot |
+======+=====+===========+==========+
| 1    | 0.9 | 1.9       | -1.6     |
+------+-----+-----------+----------+
| 2    | 2.5 | 2.8       | 0.9      |
+------+-----+-----------+----------+
| 3    | 3.0 | 3.1       | 1.8      |
+------+-----+-----------+----------+
| 4    | 3.2 | 3.2       | 2.2      |
+------+-----+-----------+----------+
| 5    | 3.4 | 3.3       | 2.5      |
+------+-----+-----------+----------+
| 6    | 3.5 | 3.4       | 2.7      |
+------+-----+-----------+----------+
| 7    | 3.5 | 3.4       | 2.8      |
+------+-----+-----------+----------+

With mismatch, 30 samples at slow_cold (mV), trim 16:

+------+-----------+------------+------------------------+------------+------------+
| code | VOUT mean | VOUT sigma | VOUT lowest to highest | largest V1 | largest V2 |
+======+===========+============+========================+============+============+
| 1    | 1.1       | 42.6       | -75.5 to 84.9          | 89.7       | 85.7       |
+------+-----------+------------+------------------------+------------+------------+
| 2    | 5.3       | 25.1       | -41.1 to 59.9          | 89.8       | 60.6       |
+------+-----------+------------+------------------------+------------+------------+
| 3    | 4.0       | 21.2       | -38.2 to 52.3          | 90.0       | 52.9       |
+------+-----------+------------+------------------------+------------+------------+
| 4    | 1.8       | 19.7       | -38.1 to 46.2          | 89.9       | 46.8       |
+------+-----------+------------+------------------------+------------+------------+
| 5    | 1.7       | 18.3       | -30.4 to 44.3          | 90.0       | 44.9       |
+------+-----------+------------+------------------------+------------+------------+
| 6    | 3.0       | 17.0       | -25.5 to 42.8          | 89.9       | 43.3       |
+------+-----------+------------+------------------------+------------+------------+
| 7    | 2.8       | 16.7       | -27.5 to 41.9          | 90.0       | 42.5       |
+------+-----------+------------+------------------------+------------+------------+

Supply current
--------------

Average supply current with VIN at DC at the corner's own supply (extracted alktrim_dac_narray, alktrim_dac_parray, alktrim_rc_network). An unselected DAC bit is steered to the opposite rail, so the current falls as the code rises. The specification bounds code 7 only, and code 0 lies outside the code range.

+------+---------+
| code | tt (mA) |
+======+=========+
| 0    | 2.043   |
+------+---------+
| 1    | 1.944   |
+------+---------+
| 2    | 1.852   |
+------+---------+
| 3    | 1.759   |
+------+---------+
| 4    | 1.667   |
+------+---------+
| 5    | 1.575   |
+------+---------+
| 6    | 1.482   |
+------+---------+
| 7    | 1.390   |
+------+---------+

Code changes, start-up and recovery
-----------------------------------

The code lines are driven through 1 kOhm with 2 ns edges and VIN sits at DC. From code 3 to code 4 every K line toggles at once. At code 0 K is zero, the DC loop that holds V2 opens, and the Y inputs park V2 until a valid code returns.

+-------------------------------------------------------------------------------+------+-----------+----------+
| figure                                                                        | tt   | slow_cold | fast_hot |
+===============================================================================+======+===========+==========+
| code 3 to 4, peak of VOUT against its final value (mV)                        | 39.7 | 30.1      | 47.9     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 3 to 4, until VOUT stays within 10 mV (us)                               | 0.49 | 0.56      | 0.42     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 4 to 3, peak of VOUT against its final value (mV)                        | 9.2  | 7.1       | 10.6     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 4 to 3, until VOUT stays within 10 mV (us)                               | 0.00 | 0.00      | 0.16     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| VOUT at code 4 less VOUT at code 3 (mV)                                       | 0.25 | 0.15      | 0.43     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| start-up from a 10 us VDD ramp, until VOUT stays within 10 mV (us)            | 40.5 | 46.5      | 35.0     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| larger of V2 and VOUT against VCM after start-up (mV)                         | 3.2  | 3.8       | 2.2      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| 1 ms VDD ramp, IREF 100 us late, from IREF until VOUT stays within 10 mV (us) | 7.5  | 6.2       | 9.0      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| V2 against VCM at code 0 (mV)                                                 | -454 | -239      | -697     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 0 to code 4, until VOUT stays within 10 mV (us)                          | 1.21 | 1.14      | 1.20     |
+-------------------------------------------------------------------------------+------+-----------+----------+

.. image:: datasheet_codestep.png
   :alt: VOUT after the code edges

VOUT against its final value after each edge, with 10 mV either side shaded.

Layout of the mirror arrays
---------------------------

Each array holds 16 active mirror units (the reference and bit 0 of 2 units, bit 1 of 4 and bit 2 of 8) in a 6 x 6 common-centroid grid with a ring of dummies and substrate ties. ``make layout`` draws both arrays.

From ``build/signoff/dac_arrays``, the same run's drawn arrays:

+----------------------------------------------------------------------------+----------------------+
| figure                                                                     | value                |
+============================================================================+======================+
| verdict of DRC, LVS, extraction and the ratio row                          | PASS                 |
+----------------------------------------------------------------------------+----------------------+
| worst \|I(group) / (weight x I(reference)) - 1\|, extracted, with mismatch | 2.58 % (at most 3 %) |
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
- The switching thresholds and input capacitance of K0 to K2 and T0 to T4.
- Input swings above 200 mV peak, and a VIN source impedance above 1 kOhm.
