Passive network
===============

The cell ``alktrim_rc_network`` holds every passive part that sets f0: R1 from X_A to V1, R2 from
X_B to VCM, the C1 bank on V1 with the V1 balance capacitor, and the C2 bank on V2. The netlist
``spice/alktrim_rc_network.spice`` is written by hand and the layout by ``layout/rc_network.py``,
so LVS compares two descriptions made apart. The top cell feeds both banks from one TRIM bus.

.. image:: rc_network.png

Ports
-----

=================== ===========================================================
port                use
=================== ===========================================================
XA, V1              ends of R1
XB, VCM             ends of R2
V2                  top plate of the C2 bank
VSS                 substrate ties, switch sources, bottom plates of the fixed parts
TA0 to TA4          trim bits of the C1 bank, TA0 least significant
TB0 to TB4          trim bits of the C2 bank, TB0 least significant
=================== ===========================================================

The cell needs no VDD. Each keeper has its well on its own bank's top plate.

Devices
-------

Each size is a ``.param`` at the top of the netlist and a constant at the top of the layout
script.

================================ ======================================== =========================
part                             size                                     value at tt
================================ ======================================== =========================
R1, R2, each                     four rppd segments, w 2 um, l 38.45 um   20.015 kOhm
rhigh in series with each        w 2 um, l 2.34 um                        1.74 kOhm
bank unit                        cap_cmim 9.1 um square                   125.7 fF
bank fixed part, each bank       two plates 37.44 um square, one unit     4.34 pF
V1 balance capacitor             cap_cmim 14.17 um square                 0.30 pF
switch, bit k                    sg13_hv_nmos, 2^k fingers of 2 um, l 0.45 um
keeper, bit k                    sg13_hv_pmos, w 0.3 um, l 0.5 um
================================ ======================================== =========================

The rhigh segment (tc1 -2300 ppm/K) cancels the slope of rppd and rX at 27 C. Its length and the
capacitor scale of 0.918 come from the sizing of the temperature compensation. We then raised the
unit by 3 % and trimmed the plates so that C(16) on the extracted network sits where that sizing
put it, because the extracted wiring took about 1.5 % off the upper span (see
``doc/failures.rst``).

Layout
------

- The resistor row is D A B B A A B B A D in rppd strips on a 4 um pitch. Each resistor has two
  segments on each side of the centre, so a gradient along the row moves R1 and R2 alike, and
  Q follows R1/R2. The two rhigh segments and their dummies sit in a row below.
- The capacitor units stand on a 12 um grid, 8 x 8 active places inside a ring of dummy units
  whose plates are both on VSS. Columns alternate A B B A A B B A, so each column has one top-plate
  net and a TopMetal2 strap. The outer A columns hold bit 4 alone, and the inner ones hold bits 0
  to 3 in pairs that are point-symmetric about the centre. Each B unit sits beside its A twin in
  the same row, so both banks see the same gradient for every bit. Bit 0 has one unit a bank and
  takes the centre, and the place opposite it is a spare unit wired into the fixed part.
- The fixed plates stand on both sides of the array, the C1 plates at the top near the V1 bus and
  the C2 plates at the bottom near the V2 bus. Their ratio sets Q only, and the trim takes out
  the rest.
- The bit-4 bottom plates reach Metal4 tracks under their own columns. Bits 0 to 3 never run
  under another bit's plate. They leave their plates on Metal5 stubs into three channels between
  the columns (one for the inner A columns, one beside each inner B column, symmetric about the
  centre), where their Metal3 tracks run between shield lines. The shields alternate VSS and the
  bank's top plate, so a track's length moves its bit's weight little.
- The tracks leave towards their bank's switches, C1 above the array and C2 below. Each bit bus is
  only as long as its tracks and switch need, with a shield line between neighbouring buses. Each
  keeper sits under its switch, and the keepers of a bank share one n-well tied to the top plate.
- V1 and V2 run only on TopMetal2 and TopMetal1, over their own plates or over the VSS dummy ring.
  No supply net runs over a top plate.
- A ring of substrate ties surrounds the cell, and every port is labelled on metal in the top
  cell.

The resistors carry no DC current, so no IR drop enters the figures.

Extraction
----------

Magic extracts rppd, rhigh and cap_cmim from the kit's PCells with their sizes. LVS drops the
shorted dummies and matches the 99 devices of the netlist. Magic does not extract the junction of an
n-well to the substrate. The two keeper wells (3.8 um x 39.44 um each) therefore stand in the top
cell as the kit's isolbox with its inner diode shorted, at the drawn size, and the span bench places
the same two beside the network.

On commit c11404e the extracted wiring adds about 124 fF from V1 and 114 fF from V2 to VSS, most of
it from the channel shields, and 16 fF between V1 and V2, which face each other only where A and B
columns stand side by side. The largest coupling left between two bottom-plate nets of one bank is
3 fF (bits 2 and 3, plate edges in neighbouring rows), and all of them add up to 5.4 fF in C1 and
6.4 fF in C2.

The top cell keeps estimated wire loads on V1 (40 fF), V2 (50 fF), X_A and X_B (15 fF each). They
stand for the routes between the conveyors and this cell, which are not drawn until the whole
macro is, and no longer for any wiring inside the network, which the extraction now holds.

Sign-off
--------

``signoff run signoff/rc_network.toml`` on commit c11404e, and again in the clean-clone CI run of
commit 7b44a36 with the same figures, passes DRC (the kit's main and maximal
decks), LVS, the extraction and the row trim_span, and LVS catches the planted fault
``tests/faults/rc_network_unit_open.patch``, which leaves one bit-4 unit of C2 without its via. The
span bench ``bench/span.sp`` drives V1 and XA from one AC source, so R1 carries no signal, and reads
each bank's capacitance at 1.94 MHz at trims 0, 16 and 31 on the extracted network. One corner takes
about 3 s of CPU time.

========== =========== =========== ============ ============ ============ ============
corner     C1(16)      C2(16)      C1 below     C1 above     C2 below     C2 above
========== =========== =========== ============ ============ ============ ============
tt         6.937 pF    6.619 pF    28.4 %       26.6 %       29.7 %       27.8 %
slow_cold  7.596 pF    7.248 pF    28.5 %       26.8 %       29.8 %       28.0 %
fast_hot   6.275 pF    5.987 pF    28.3 %       26.5 %       29.5 %       27.7 %
========== =========== =========== ============ ============ ============ ============

The row takes the smallest, 26.5 % at fast_hot, against at least 25 %. C1's upper span is the
smallest because C1 also carries the balance capacitor. C(16) sits 0.4 % (C1) and 0.8 % (C2) above
commit c9054e6, so the trim crossings stay where they were.

The same extracted netlist at tt, read at all 32 codes with the span bench's fixture, gives the
linearity of each bank. The superposition error compares C at each code with C(0) plus the
increments of its bits taken one at a time, and the lsb is (C(31) - C(0)) / 31.

====== ========= ================= ======================
bank   lsb       steps             superposition error
====== ========= ================= ======================
C1     123.2 fF  0.978 to 1.044    at most 10.8 fF
C2     122.8 fF  0.964 to 1.056    at most 12.7 fF
====== ========= ================= ======================

Every step is a rise, so both banks are monotonic.

Whole filter
------------

Every whole-filter bench of ``signoff/alktrimbandpass.toml`` simulates this cell extracted. The
bandpass bench at tt and trim 16 ran once on the extracted network and mirror arrays, in the
clean-clone CI run of commit 7b44a36, and once with ``--schematic`` on commit fcc7b21, whose
netlists are the same
(``signoff sim signoff/alktrimbandpass.toml bandpass --corner tt --samples 0 -j 1 --schematic``).

===== ============ ============ ======= ======= ============ ============
code  f0 schem.    f0 extr.     Q sch.  Q ext.  gain sch.    gain ext.
===== ============ ============ ======= ======= ============ ============
1     0.9846 MHz   0.9543 MHz   0.939   0.939   0.926        0.929
2     1.3910 MHz   1.3482 MHz   1.331   1.331   0.931        0.935
3     1.7033 MHz   1.6507 MHz   1.636   1.638   0.936        0.941
4     1.9664 MHz   1.9061 MHz   1.898   1.902   0.942        0.947
5     2.1984 MHz   2.1304 MHz   2.133   2.138   0.948        0.954
6     2.4079 MHz   2.3344 MHz   2.349   2.355   0.955        0.961
7     2.6004 MHz   2.5205 MHz   2.551   2.560   0.962        0.969
===== ============ ============ ======= ======= ============ ============

f0 is 3.1 % lower on the extracted netlists at every code, which is the network's wiring and the
channel shields. The trim takes it out: the trim bench of the same CI run trims to code 15 at tt
(crossing at 14.80), 5 at slow_cold and 29 at fast_hot. Q and the gain at f0 rise by up to 0.4 %
and 0.7 %. The worst figures of the three project rows at tt are f0 tracking 0.13 %, Q error 6.2 %
and gain error 7.1 % extracted, against 0.14 %, 6.1 % and 7.4 % on the schematic. Over the three
corners of the CI run, extracted, f0 at code 4 after the trim stays within 1.29 % of 1.94 MHz and
every code within 1.32 % of its target at every supply and temperature end.
