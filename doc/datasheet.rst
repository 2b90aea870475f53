.. Written by alktrim/datasheet.py from build/signoff/alktrimbandpass/spec. Change the generator, not this file.

alktrimbandpass
===============

alktrimbandpass is a second-order band-pass filter macro for IHP SG13G2 at 3.3 V. Its centre frequency is 0.97 MHz times the square root of a 3-bit code K from 1 to 7, with Q = sqrt(K) and unity gain at f0. A 5-bit capacitor trim, made once per die at code 4, holds f0 within 4 % over 3.0 V to 3.6 V and -40 C to 105 C at every process corner. The filter is a digitally controlled current conveyor, a plain CCII, two 20 kOhm rppd resistors and two trimmed cap_cmim banks, all sg13_hv MOS. K and TRIM are static lines decoded by transistor-level inverters, and the macro holds no clocked logic.

Every figure below comes from the clean-clone CI run of commit 027072f (``.ci/run``, which makes ``signoff run signoff/alktrimbandpass.toml``), read from ``build/signoff/alktrimbandpass/spec`` and written here by ``python3 -m alktrim.datasheet build/signoff/alktrimbandpass/spec`` after ``signoff run signoff/alktrimbandpass.toml``. The figures come from ngspice runs of the transistor netlists, with the two mirror arrays extracted from their layouts wherever a bench holds them, and the results table gives each row's source. A figure marked "not in this run" was not produced by this run.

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

K0 and T0 are the least significant bits. TRIM is shared by both capacitor banks, and trim code 0 gives the smallest capacitance and the highest f0. Every bench drives VIN through 1 kOhm, feeds exactly 10 uA into IREF and drives K and TRIM from 0 V or VDD through 1 kOhm with 2 ns edges.

+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| pin      | use                              | min           | typ          | max           | note                                               |
+==========+==================================+===============+==============+===============+====================================================+
| VDD      | supply                           | 3.0 V         | 3.3 V        | 3.6 V         | range of the corners                               |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VSS      | ground                           |               | 0 V          |               |                                                    |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| IREF     | reference current into the macro |               | 10 uA        |               | tolerance not simulated                            |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VIN      | input, DC level                  | VCM - 50 mV   | VCM          | VCM + 50 mV   | THD run at both ends at slow_cold                  |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VIN      | input, swing at f0               |               |              | 200 mV peak   | THD at most -62.2 dBc, larger swings not simulated |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VIN      | source impedance                 |               | 1 kOhm       | 1 kOhm        | the gain counts from the source                    |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VCM      | output, DC level                 | VDD/2 -1.5 mV | VDD/2        | VDD/2 +0.3 mV | over the three corners                             |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VCM      | load capacitance                 |               |              | 5 pF          | no DC load                                         |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VOUT     | output, DC level                 |               | VCM + offset |               | offset per code below                              |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VOUT     | load capacitance                 |               | 2 pF         | 2 pF          | every bench loads 2 pF                             |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| VOUT     | load resistance                  |               |              |               | no DC load, a resistive load is not simulated      |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| K0 to K2 | static CMOS input                | 0 V (low)     |              | VDD (high)    | threshold not simulated                            |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+
| T0 to T4 | static CMOS input                | 0 V (low)     |              | VDD (high)    | threshold not simulated                            |
+----------+----------------------------------+---------------+--------------+---------------+----------------------------------------------------+

Integration
-----------

The subcircuit is ``alktrimbandpass``, with the pins in this order: ``VDD VSS IREF VIN VCM VOUT K0 K1 K2 T0 T1 T2 T3 T4``. ``alktrimbandpass.inc`` at the top of the project includes every block netlist by a path relative to itself, so a deck anywhere can include it by its own path. ngspice looks for a relative path in the working directory first and then beside the including file, so a folder ``spice/`` holding files of the same names beside the simulation would be read instead. The kit's models and OSDI devices come from the caller. The deck below (``doc/instance.sp``) runs code 4 at trim code 15 from any folder, and the test ``tests/test_include.py`` runs it from a temporary folder.

::

   alktrimbandpass instance at code 4 and trim code 15
   * Needs the kit's .spiceinit (OSDI devices and the model search path), with PDK_ROOT and
   * PDK=ihp-sg13g2 set.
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

+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+
| code | target (MHz) | tt, trim 16 | slow_cold, trim 16 | fast_hot, trim 16 | trimmed, lowest to highest (MHz) | trimmed, worst error                         |
+======+==============+=============+====================+===================+==================================+==============================================+
| 1    | 0.970        | 0.957       | 0.805              | 1.152             | 0.945 to 0.990                   | 2.58 % (slow_cold temp=105 vdd=3.0 sample 4) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+
| 2    | 1.372        | 1.352       | 1.137              | 1.627             | 1.334 to 1.395                   | 2.76 % (slow_cold temp=105 vdd=3.0 sample 1) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+
| 3    | 1.680        | 1.655       | 1.392              | 1.992             | 1.634 to 1.710                   | 2.74 % (slow_cold temp=105 vdd=3.0 sample 1) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+
| 4    | 1.940        | 1.911       | 1.607              | 2.300             | 1.887 to 1.973                   | 2.71 % (slow_cold temp=105 vdd=3.0 sample 4) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+
| 5    | 2.169        | 2.136       | 1.796              | 2.570             | 2.109 to 2.206                   | 2.76 % (slow_cold temp=105 vdd=3.0 sample 4) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+
| 6    | 2.376        | 2.340       | 1.968              | 2.815             | 2.310 to 2.416                   | 2.77 % (slow_cold temp=105 vdd=3.0 sample 1) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+
| 7    | 2.566        | 2.527       | 2.125              | 3.039             | 2.494 to 2.610                   | 2.81 % (slow_cold temp=105 vdd=3.0 sample 1) |
+------+--------------+-------------+--------------------+-------------------+----------------------------------+----------------------------------------------+

Q and gain at f0, trim code 16:

+------+------------+-------+-------------+------------+---------+----------------+---------------+
| code | sqrt(code) | Q tt  | Q slow_cold | Q fast_hot | gain tt | gain slow_cold | gain fast_hot |
+======+============+=======+=============+============+=========+================+===============+
| 1    | 1.000      | 0.944 | 0.942       | 0.953      | 0.935   | 0.935          | 0.938         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 2    | 1.414      | 1.338 | 1.327       | 1.368      | 0.939   | 0.934          | 0.954         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 3    | 1.732      | 1.644 | 1.622       | 1.703      | 0.944   | 0.933          | 0.971         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 4    | 2.000      | 1.906 | 1.869       | 2.001      | 0.949   | 0.933          | 0.989         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 5    | 2.236      | 2.140 | 2.087       | 2.278      | 0.954   | 0.933          | 1.009         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 6    | 2.449      | 2.353 | 2.282       | 2.541      | 0.959   | 0.932          | 1.028         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+
| 7    | 2.646      | 2.554 | 2.462       | 2.798      | 0.965   | 0.933          | 1.050         |
+------+------------+-------+-------------+------------+---------+----------------+---------------+

.. image:: datasheet_response.png
   :alt: response at codes 1 to 7 at the three corners

Gain from the VIN source to VOUT at codes 1 to 7, trim code 16, extracted arrays.

Trim
----

The trim is made once per die at code 4, 3.3 V and 27 C. One measurement applies a 1.94 MHz tone of 50 mV peak through the 1 kOhm source, waits 4 cycles, and takes the phase of VOUT against VIN by a DFT over the next 4 whole cycles. A positive phase means that f0 still lies above the tone. The search runs as follows:

- Start from trim code 0.
- For bit 4 down to bit 0, set the bit, measure, and keep the bit if the phase is positive. That makes 5 measurements.
- Estimate the zero-phase code from the last reading and the slope between the two readings nearest zero. A phase that rises with the code means a reversed bus or sign, and the trim stops.
- Round up by one code if the estimate lies half a code or more above the code found, and clamp to 0 and 31. An estimate beyond -0.5 or 31.5 is reported as out of range.

One code moves f0 by about 1.3 % to 2 %. The routine is ``alktrim/trim.py`` with the search in ``alktrim/search.py``, and ``make trim`` runs it at tt.

The 5 readings of the trim at tt in this run:

+------+-----------------+-------------+----------+
| step | trim code tried | phase (deg) | bit kept |
+======+=================+=============+==========+
| 1    | 16              | -3.536      | no       |
+------+-----------------+-------------+----------+
| 2    | 8               | +24.317     | yes      |
+------+-----------------+-------------+----------+
| 3    | 12              | +10.557     | yes      |
+------+-----------------+-------------+----------+
| 4    | 14              | +3.456      | yes      |
+------+-----------------+-------------+----------+
| 5    | 15              | -0.063      | no       |
+------+-----------------+-------------+----------+

Over process, the trim code spans 5 to 29 of the 0 to 31 range.

Trim codes over process and mismatch. Every point of one process and sample shares one trim, made at 3.3 V and 27 C, so each row counts the dies trimmed.

+----------------+------------------+-------+------------+----------------------------+
| process corner | mismatch         | trims | trim codes | zero-phase crossing (code) |
+================+==================+=======+============+============================+
| tt             | no mismatch      | 1     | 15         | 14.98                      |
+----------------+------------------+-------+------------+----------------------------+
| slow_cold      | no mismatch      | 1     | 5          | 4.81                       |
+----------------+------------------+-------+------------+----------------------------+
| slow_cold      | mismatch samples | 5     | 5          | 4.71 to 4.94               |
+----------------+------------------+-------+------------+----------------------------+
| fast_hot       | no mismatch      | 1     | 29         | 28.74                      |
+----------------+------------------+-------+------------+----------------------------+
| fast_hot       | mismatch samples | 5     | 29         | 28.59 to 28.94             |
+----------------+------------------+-------+------------+----------------------------+

Results
-------

Each row holds its worst value over the corners, the supply and temperature points and the mismatch samples that it lists. "Extracted arrays" means the two mirror arrays ran from their extracted layouts and every other block from its schematic netlist, with junction areas and estimated wire loads. "Schematic" means every block ran from its schematic netlist.

+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| row                      | kind          | figure                                                                                                                       | limit            | worst         | where                               | source           | status       |
+==========================+===============+==============================================================================================================================+==================+===============+=====================================+==================+==============+
| k_error                  | specification | \|K/code - 1\|, worst of codes 1 to 7, untrimmed, extracted mirror arrays with mismatch                                      | at most 3 %      | 1.115 %       | slow_cold sample 8                  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| rx                       | specification | X resistance, larger of the DCCCII and the plain CCII, transistors                                                           | at most 1000 ohm | 439.9 ohm     | slow_cold temp=105                  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| f0_trimmed               | specification | \|f0/1.94 MHz - 1\| at code 4, trimmed at 3.3 V and 27 C at the corner's process, extracted                                  | at most 4 %      | 2.545 %       | slow_cold temp=105 vdd=3.0          | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| ripple_rejection         | specification | 100 mV VDD ripple at 1.94 MHz against the in-band gain, code 4, extracted                                                    | at least 34 dB   | 46.61 dB      | fast_hot                            | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| thd                      | specification | THD at code 4 and f0 with a 200 mV peak input, transistors                                                                   | at most -40 dBc  | -62.51 dBc    | slow_cold                           | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| supply_current           | specification | supply current at code 7, transistors                                                                                        | at most 2 mA     | 1.39 mA       | tt                                  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| model_f0                 | specification | model f0 against the transistors at code 4                                                                                   | at most 3 %      | 0.259 %       | fast_hot                            | model            | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| f0_tracking_typical      | specification | \|f0(code) / (f0(4) sqrt(code/4)) - 1\|, worst of codes 1 to 7, transistors                                                  | at most 2 %      | 0.1226 %      | tt                                  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| f0_all_codes             | specification | \|f0(code) / (0.97 MHz sqrt(code)) - 1\|, worst of codes 1 to 7, after the trim at code 4                                    | at most 4 %      | 2.629 %       | slow_cold temp=105 vdd=3.0          | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| vcm_stability            | specification | phase margin of the VCM buffer loop with its real load                                                                       | at least 45 deg  | 87.86 deg     | fast_hot                            | schematic        | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| startup                  | specification | time from the start of a 10 us VDD ramp until VOUT stays within 10 mV of its final value, code 4                             | at most 200 us   | 46.46 us      | slow_cold                           | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| k_error_stretch          | stretch       | \|K/code - 1\| within 1%                                                                                                     | at most 1 %      | 1.115 %       | slow_cold sample 8                  | extracted arrays | missed       |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| trim_yield               | stretch       | model-predicted share of dies within 2% of 0.97 MHz sqrt(code) after the trim                                                | at least 99 %    | 6.36 %        | slow_cold                           | model            | missed       |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| code_change_settle       | stretch       | time after a code 3 to 4 or 4 to 3 edge until VOUT stays within 10 mV of its final value, worse edge, printed only           | none             | 0.5374 us     | slow_cold                           | extracted arrays | printed only |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| output_noise_estimate    | stretch       | output noise density at f0 from .noise, code 4, trim 16, an estimate, printed only                                           | none             | 355.7 nV/rtHz | slow_cold                           | extracted arrays | printed only |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| q_tracking               | project       | \|Q(code) / sqrt(code) - 1\|, worst of codes 1 to 7, trim 16, transistors                                                    | at most 10 %     | 6.93 %        | slow_cold                           | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| inband_gain              | project       | \|gain at f0 - 1\| from the VIN source to VOUT, worst of codes 1 to 7, trim 16, transistors                                  | at most 10 %     | 6.79 %        | slow_cold                           | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| thd_vin_limits           | project       | THD at code 4 and f0, 200 mV peak, with VIN's DC at VCM - 50 mV and VCM + 50 mV                                              | at most -40 dBc  | -62.33 dBc    | slow_cold vin_dc=0.05               | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| k_error_swing            | project       | \|K/code - 1\| at codes 7 and 1 with Z at VCM + 0.55 V and VCM - 0.55 V, worst of the four, with mismatch                    | at most 3 %      | 1.106 %       | slow_cold sample 8                  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| ripple_ends              | project       | ripple rejection as in ripple_rejection, at the supply and temperature ends of every process corner                          | at least 34 dB   | 39.55 dB      | slow_cold temp=105 vdd=3.6          | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| ripple_mismatch          | project       | ripple rejection as in ripple_rejection, with mismatch, trimmed on each sample                                               | at least 34 dB   | 39.12 dB      | fast_hot temp=-40 vdd=3.0 sample 1  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| thd_vin_limits_mismatch  | project       | THD as in thd_vin_limits, with mismatch                                                                                      | at most -40 dBc  | -62.2 dBc     | slow_cold vin_dc=0.05 sample 3      | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| startup_end              | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| at the end of the 10 us ramp start-up, 400 us                                      | at most 50 mV    | 3.486 mV      | slow_cold                           | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| startup_slow             | project       | time from IREF's arrival, 100 us after a 1 ms VDD ramp, until VOUT stays within 10 mV of its final value, code 4             | at most 200 us   | 9.013 us      | fast_hot                            | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| startup_slow_end         | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| at the end of the slow start-up, 400 us after IREF                                 | at most 50 mV    | 3.486 mV      | slow_cold                           | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| recovery                 | project       | time from a code 0 to code 4 edge until VOUT stays within 10 mV of its final value                                           | at most 200 us   | 1.22 us       | fast_hot                            | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| recovery_end             | project       | larger of \|V2 - VCM\| and \|VOUT - VCM\| 300 us after the code edge                                                         | at most 50 mV    | 3.486 mV      | slow_cold                           | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| every_code_mismatch_slow | project       | f0_all_codes with mismatch, each sample trimmed at 3.3 V and 27 C as a tester trims its die                                  | at most 4 %      | 2.806 %       | slow_cold temp=105 vdd=3.0 sample 1 | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| every_code_mismatch_fast | project       | f0_all_codes with mismatch, each sample trimmed at 3.3 V and 27 C as a tester trims its die                                  | at most 4 %      | 2.046 %       | fast_hot temp=-40 vdd=3.6 sample 5  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+
| q_tracking_mismatch      | project       | \|Q(code) / sqrt(code) - 1\| with mismatch, worst of codes 1 to 7, trim 16; the post prints V1, V2 and VOUT offsets per code | at most 10 %     | 7.788 %       | slow_cold sample 2                  | extracted arrays | met          |
+--------------------------+---------------+------------------------------------------------------------------------------------------------------------------------------+------------------+---------------+-------------------------------------+------------------+--------------+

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
| ripple at VOUT for 100 mV on VDD at 1.94 MHz, trimmed (mV) | 0.32  | 0.34      | 0.46     |
+------------------------------------------------------------+-------+-----------+----------+
| ripple rejection against the in-band gain (dB)             | 49.4  | 48.8      | 46.6     |
+------------------------------------------------------------+-------+-----------+----------+
| THD at code 4 and f0, 200 mV peak (dBc)                    | -64.0 | -62.5     | -63.3    |
+------------------------------------------------------------+-------+-----------+----------+

Noise
-----

Figures of the noise bench, from .noise on the whole filter (an estimate, because ngspice has no periodic noise analysis):

+--------------------------------+---------+-----------+----------+
| figure                         | tt      | slow_cold | fast_hot |
+================================+=========+===========+==========+
| ideal_f0_mhz                   | 2.150   | 1.796     | 2.609    |
+--------------------------------+---------+-----------+----------+
| ideal_out_noise_band_est_uvrms | 53.270  | 44.780    | 62.990   |
+--------------------------------+---------+-----------+----------+
| ideal_out_noise_f0_est_nv_rthz | 41.610  | 38.290    | 44.610   |
+--------------------------------+---------+-----------+----------+
| in_noise_band_est_uvrms        | 469.420 | 446.500   | 480.100  |
+--------------------------------+---------+-----------+----------+
| in_noise_f0_est_nv_rthz        | 371.400 | 381.380   | 354.570  |
+--------------------------------+---------+-----------+----------+
| noise_f0_mhz                   | 1.911   | 1.607     | 2.300    |
+--------------------------------+---------+-----------+----------+
| noise_gain_f0                  | 0.949   | 0.933     | 0.989    |
+--------------------------------+---------+-----------+----------+
| noise_over_ideal_f0_db         | 18.560  | 19.360    | 17.910   |
+--------------------------------+---------+-----------+----------+
| out_noise_band_est_uvrms       | 445.400 | 416.400   | 474.980  |
+--------------------------------+---------+-----------+----------+
| out_noise_f0_est_nv_rthz       | 352.390 | 355.670   | 350.790  |
+--------------------------------+---------+-----------+----------+

Output noise density at f0 given by the model (an estimate):

+-----------+-----------------------+
| point     | noise at f0 (nV/rtHz) |
+===========+=======================+
| tt        | 352.5                 |
+-----------+-----------------------+
| slow_cold | 356.0                 |
+-----------+-----------------------+
| fast_hot  | 351.0                 |
+-----------+-----------------------+

Output DC offset
----------------

VOUT - VCM at DC without mismatch (mV), trim 16:

+------+-----+-----------+----------+
| code | tt  | slow_cold | fast_hot |
+======+=====+===========+==========+
| 1    | 0.9 | 1.8       | -1.5     |
+------+-----+-----------+----------+
| 2    | 2.3 | 2.5       | 0.9      |
+------+-----+-----------+----------+
| 3    | 2.8 | 2.8       | 1.7      |
+------+-----+-----------+----------+
| 4    | 3.0 | 3.0       | 2.1      |
+------+-----+-----------+----------+
| 5    | 3.1 | 3.0       | 2.4      |
+------+-----+-----------+----------+
| 6    | 3.2 | 3.1       | 2.5      |
+------+-----+-----------+----------+
| 7    | 3.3 | 3.1       | 2.6      |
+------+-----+-----------+----------+

With mismatch, 30 samples at slow_cold (mV), trim 16:

+------+-----------+------------+------------------------+------------+------------+
| code | VOUT mean | VOUT sigma | VOUT lowest to highest | largest V1 | largest V2 |
+======+===========+============+========================+============+============+
| 1    | 1.0       | 38.3       | -68.3 to 76.6          | 81.3       | 77.4       |
+------+-----------+------------+------------------------+------------+------------+
| 2    | 4.8       | 22.5       | -36.6 to 54.1          | 81.4       | 54.7       |
+------+-----------+------------+------------------------+------------+------------+
| 3    | 3.6       | 19.0       | -34.3 to 47.1          | 81.5       | 47.7       |
+------+-----------+------------+------------------------+------------+------------+
| 4    | 1.5       | 17.7       | -34.5 to 41.6          | 81.4       | 42.2       |
+------+-----------+------------+------------------------+------------+------------+
| 5    | 1.5       | 16.5       | -27.5 to 40.0          | 81.5       | 40.5       |
+------+-----------+------------+------------------------+------------+------------+
| 6    | 2.7       | 15.3       | -23.0 to 38.6          | 81.5       | 39.1       |
+------+-----------+------------+------------------------+------------+------------+
| 7    | 2.5       | 15.0       | -24.8 to 37.8          | 81.5       | 38.3       |
+------+-----------+------------+------------------------+------------+------------+

Supply current
--------------

Average supply current with VIN at DC at the corner's own supply, extracted arrays. An unselected DAC bit is steered to the opposite rail, so the current falls as the code rises. The specification bounds code 7 only, and code 0 lies outside the code range.

+------+---------+
| code | tt (mA) |
+======+=========+
| 0    | 2.042   |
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
| code 3 to 4, peak of VOUT against its final value (mV)                        | 36.7 | 27.7      | 44.4     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 3 to 4, until VOUT stays within 10 mV (us)                               | 0.49 | 0.54      | 0.42     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 4 to 3, peak of VOUT against its final value (mV)                        | 8.5  | 6.5       | 9.8      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 4 to 3, until VOUT stays within 10 mV (us)                               | 0.00 | 0.00      | 0.00     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| VOUT at code 4 less VOUT at code 3 (mV)                                       | 0.23 | 0.13      | 0.41     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| start-up from a 10 us VDD ramp, until VOUT stays within 10 mV (us)            | 40.5 | 46.5      | 35.0     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| larger of V2 and VOUT against VCM after start-up (mV)                         | 3.0  | 3.5       | 2.1      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| 1 ms VDD ramp, IREF 100 us late, from IREF until VOUT stays within 10 mV (us) | 7.5  | 6.2       | 9.0      |
+-------------------------------------------------------------------------------+------+-----------+----------+
| V2 against VCM at code 0 (mV)                                                 | -454 | -239      | -697     |
+-------------------------------------------------------------------------------+------+-----------+----------+
| code 0 to code 4, until VOUT stays within 10 mV (us)                          | 1.20 | 1.11      | 1.22     |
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
| dac_parray area                                                            | 7024 um2             |
+----------------------------------------------------------------------------+----------------------+
| dac_narray area                                                            | 5310 um2             |
+----------------------------------------------------------------------------+----------------------+

.. image:: dac_parray.png
   :alt: dac_parray
   :width: 45 %

.. image:: dac_narray.png
   :alt: dac_narray
   :width: 45 %

Not simulated
-------------

- A tolerance on IREF, because every bench feeds 10 uA.
- A resistive load on VOUT, or more than 2 pF.
- The switching thresholds and input capacitance of K0 to K2 and T0 to T4.
- Input swings above 200 mV peak, and a VIN source impedance other than 1 kOhm.
