# alktrimbandpass

alktrimbandpass is a hard filter macro for IHP SG13G2 at 3.3 V. It is a second-order band-pass
whose centre frequency is 0.97 MHz times the square root of a 4-bit code K (1 to 15, 0.97 MHz to
3.76 MHz), so a DSP sets the filter by code. A 5-bit capacitor trim, made once per die at code 4, holds f0 within 4 %
over supply (3.0 V to 3.6 V) and temperature (-40 C to 105 C) at every process corner.

The filter is built on a digitally controlled second-generation current conveyor (DCCCII). Its X
input is a CMOS translinear loop whose resistance rX follows its bias current, and a binary
current-steering mirror DAC behind it sets the Z-to-X gain K. A plain CCII, two resistors of 20 kOhm
rppd, each with a 1.74 kOhm rhigh segment whose negative temperature coefficient cancels most of
the slope of R + rX, and two trimmed cap_cmim banks complete the filter. Everything is sg13_hv MOS,
hand-written SPICE. The design follows the DCCCII band-pass of "A CMOS digitally controlled
second-generation current conveyor and its application to a digitally programmable band-pass
filter" (sections 2.1 and 2.2), moved to a single supply.

## Block diagram

```
  VIN --> Y [ CCII A ] X --R1--+-- V1 --<-- Z [ DCCCII B, K[3:0] ] X --R2-- VCM
                     Z         |                  Y
                     |        C1 (trim)           |
                     |         |                  |
                     |        VSS                 |
                     +---------------- V2 --------+----> tl_input buffer --> VOUT
                                       |
                                      C2 (trim)
                                       |
                                      VSS
  bias: IREF 10 uA -> NB, NC to every block      vcm: VDD/2, filtered and buffered
```

V2/VIN = s C1 R2' / (s^2 C1 C2 R1' R2' + s C2 R2' + K) with R' = R + rX, so
f0 = sqrt(K / (C1 C2 R1' R2')) / 2 pi, Q = sqrt(K) and the gain at f0 is 1.

## Pins

| pin | use |
|---|---|
| VDD, VSS | 3.0 V to 3.6 V |
| IREF | 10 uA into the macro, 9 uA to 11 uA simulated |
| VIN | input, DC within 50 mV of VCM, source impedance 0 to 1 kOhm |
| VCM | VDD/2 output for biasing the input source, up to 5 pF, no DC load |
| VOUT | output, 2 pF in every bench, 5 pF in the interface bench, no DC load |
| K[3:0] | static 3.3 V CMOS, K = code, 1 to 15, K0 least significant; K3 tied low gives the 3-bit filter of codes 1 to 7 |
| TRIM[4:0] | static 3.3 V CMOS, shared by both banks, T0 least significant, 0 gives the highest f0 |

## Integration

The subcircuit is `alktrimbandpass`, with its pins in this order:

```
VDD VSS IREF VIN VCM VOUT K0 K1 K2 K3 T0 T1 T2 T3 T4
```

K0 and T0 are the least significant bits, so K = 8 K3 + 4 K2 + 2 K1 + K0 and the trim code is
16 T4 + 8 T3 + 4 T2 + 2 T1 + T0. Every subcircuit below the top cell carries the prefix `alktrim_`,
so a chip deck's own cells named bias, vcm or ccii leave the macro alone.

`alktrimbandpass.inc`, at the top of the project, includes every block netlist by a path relative to
itself, so a deck in any folder includes it by its own path after the kit's models:

```
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include /path/to/alktrimbandpass/alktrimbandpass.inc
xfilter vdd 0 iref vin vcm vout k0 k1 k2 k3 t0 t1 t2 t3 t4 alktrimbandpass
```

ngspice tries a relative path in the working directory before the including file's folder, so a
folder `spice/` holding files of the same names beside the simulation would be read instead.

### Views

`alktrimbandpass.inc` is the schematic view: every block from its hand-written netlist, with
estimated wire loads only between the blocks. The signed-off view simulates the mirror arrays and
the passive network from their extracted layouts, whose wiring adds about 3 % of capacitance to
C1 and C2, so the schematic view's f0 sits above it at the same trim code (the views row under
Results). An integrator who wants the signed-off view runs `make include`, which writes
`build/alktrimbandpass_extracted.inc` with the drawn cells as signoff extracts them, beside the same
parent netlists. The wire loads cannot move into the drawn cells' schematics, because signoff's LVS
refuses an element that cannot be drawn (doc/failures.rst).

### Kit setup for a deck outside the project

The kit's `.spiceinit` loads the OSDI devices (PSP and r3_cmc) and sets the model search path. It is
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`, and it builds its paths from `$PDK_ROOT` and
`$PDK`, so `PDK` must be set to `ihp-sg13g2` (this machine sets it to another kit by default).
ngspice reads `.spiceinit` from the working directory, or from the folder named by
`SPICE_USERINIT_DIR`:

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
# or: export SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
ngspice -b deck.sp
```

doc/instance.sp is a whole deck at code 4 and trim code 14, the trim that the schematic view takes
at tt (`signoff sim signoff/alktrimbandpass.toml trim --corner tt --schematic --at temp=27 --at
vdd=3.3`). tests/test_include.py runs it from a temporary folder, beside a chip deck's own cells of the short names (tests/cases/chip_cells.spice),
and once with ngspice's default operating-point start. The test fails if f0 moves, if ngspice
reports a redefined subcircuit, or if it prints a singular matrix.

An operating point of the macro prints warnings of the form
`WARNING: V(i2,c) voltage is greater than specified by vmax` from the kit's r3_cmc resistor model.
They come from the first Newton iterations, in which node voltages overshoot before the conveyors
conduct: a handful from the resistors of the passive network, the CCII and the VCM buffer with
`.option noopiter`, which starts with gmin stepping, and about 300 with ngspice's default start,
most from the bias cell's rppd strap (xbias.xrstrap) while the IREF pin is driven far above its
working 0.73 V. The operating point that follows is the working one, and both starts give the same
response. tests/test_include.py fails if a deck prints the warning and this paragraph is gone.

### Pin conditions

We measured the pin conditions with the interface bench, a command bench that trims each corner
once at 10 uA, 3.3 V and 27 C, then runs code 4 at the corner's own supply and temperature with one
condition changed at a time. The figures below come from
`signoff sim signoff/alktrimbandpass.toml interface --corner CORNER --samples 0 -j 1 --schematic` on
commit 190835c, with every block from its schematic netlist, because the passive network cell has no
layout yet. The bench takes about 2.1 CPU minutes at tt, 2.3 at slow_cold and 1.8 at fast_hot, on
one core.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 15 | 5 | 30 |
| f0 at code 4, 10 uA, 1 kOhm source, 2 pF | 1.951 MHz | 1.918 MHz | 1.931 MHz |
| f0 with IREF at 9 uA and 11 uA | 1.949, 1.953 MHz | 1.916, 1.919 MHz | 1.928, 1.934 MHz |
| f0 with a 0 Ohm source, with 5 pF on VOUT | 1.951, 1.951 MHz | 1.918, 1.918 MHz | 1.931, 1.931 MHz |
| largest change of f0, Q and gain | 0.11 %, 1.28 %, 1.27 % | 0.08 %, 1.17 %, 1.18 % | 0.16 %, 1.42 %, 1.40 % |
| IREF pin voltage at 10 uA (9 uA, 11 uA) | 0.727 V (0.718, 0.736) | 0.817 V (0.809, 0.825) | 0.621 V (0.611, 0.630) |

IREF moves Q and gain more than f0. Q rises by 1.2 % to 1.4 % at 9 uA and falls by 1.0 % to
1.2 % at 11 uA. The source impedance and the extra load move no figure by more than 0.8 %.

### Code 0

Code 0 lies outside the code range. K is zero there, the DC loop that holds V2 opens, and the Y
inputs park V2 and VOUT below VCM. The supply current is the highest of all codes, because every
unselected DAC bit is steered to the opposite rail. The signal still passes, as a low-pass with no
peak that the parked Y inputs also block below a few kHz. Recovery to code 4 takes 1.22 us at
most (the recovery row below).

| figure at code 0 | tt | slow_cold | fast_hot |
|---|---|---|---|
| VOUT - VCM | -451 mV | -238 mV | -692 mV |
| supply current (code 7) | 2.04 mA (1.39 mA) | 1.99 mA (1.36 mA) | 2.10 mA (1.43 mA) |
| gain from the VIN source to VOUT, 3 dB band | 0.92, 7.4 kHz to 1.06 MHz | 0.91, 7.7 kHz to 1.05 MHz | 0.92, 8.9 kHz to 1.04 MHz |

VOUT and the band come from the same interface runs. The supply current comes from
`signoff sim signoff/alktrimbandpass.toml idd --corner CORNER --samples 0 -j 1 --schematic` on the
same commit, at the corner's own supply and temperature.

Not simulated: the switching thresholds and input capacitance of K and TRIM, a resistive load on
VOUT, a VIN source impedance above 1 kOhm, and an IREF other than 10 uA during the trim.

The macro has no clocked logic. K and TRIM are static lines decoded by transistor-level inverters,
so no logic bench, flow or logic fault is expected.

## Results

The figures of this section come from one clean-clone run of `.ci/run` on commit 7b44a36, with an
empty HOME: `signoff run` gave SIGNOFF PASS on signoff/alktrimbandpass.toml, signoff/dac_arrays.toml
and signoff/rc_network.toml. Later commits gave the simulating commands one shared argument
parser and one-line failures, and reworded comments and documents. A clean-clone run of commit
50484e8 then gave every row figure unchanged and SIGNOFF PASS on all three, in 1408 s. The figures
of the integration section name their own runs.

"Extracted" means that the mirror DAC arrays and the passive network (R1, R2, both trim banks and
the V1 balance capacitor) ran from their drawn layouts, extracted by Magic (capacitance only), and
every other block from its schematic netlist with junction areas and estimated wire loads.
"Extracted arrays" means that the bench holds the arrays and not the network, and "schematic" that
it holds no drawn cell. The model's rows come from the model bench, whose block fits simulate the
same netlists. "Worst" is the worst over the corners that a row runs at (tt; slow_cold: ss, 3.0 V,
-40 C, wcs passives; fast_hot: ff, 3.6 V, 105 C, bcs passives) and over its own supply,
temperature or mismatch points. Supply current and f0 tracking run at tt alone.

| row | limit | worst | where | source |
|---|---|---|---|---|
| \|K/code - 1\|, codes 1 to 7, 30 mismatch samples per corner | at most 3 % | 1.12 % | slow_cold, sample 8 | extracted arrays |
| rX, larger of the two conveyors | at most 1 kOhm | 440 Ohm | slow_cold at 105 C | extracted arrays |
| f0 at code 4 after trim, against 1.94 MHz | within 4 % | 1.29 % | slow_cold process at -40 C, 3.0 V | extracted |
| f0 at every code after trim, against 0.97 MHz sqrt(code) | within 4 % | 1.32 % | slow_cold process at -40 C, 3.0 V | extracted |
| f0 tracking of sqrt(code), untrimmed | within 2 % | 0.13 % | tt | extracted |
| ripple rejection, 100 mV at 1.94 MHz, trimmed, code 4 | at least 34 dB | 45.4 dB | slow_cold | extracted |
| THD at code 4 and f0, 200 mV peak | at most -40 dBc | -62.4 dBc | slow_cold | extracted |
| supply current at code 7 | at most 2 mA | 1.39 mA | tt, the row's only corner (code 0: 2.04 mA, not bound) | extracted |
| VCM buffer phase margin | at least 45 deg | 87.9 deg | fast_hot | schematic |
| start-up from a 10 us VDD ramp to VOUT within 10 mV | at most 200 us | 46.5 us | slow_cold | extracted |
| model f0 against the transistors, code 4 | within 3 % | 0.29 % | fast_hot | model against extracted |
| stretch: \|K/code - 1\| | at most 1 % | 1.12 % (missed) | slow_cold, sample 8 | extracted arrays |
| stretch: model trim yield within 2 % | at least 99 % | 99.15 % (met) | slow_cold (99.99 % tt, 99.95 % fast_hot) | model of the extracted netlists, 10,000 dies |

Project rows of the same run, every one extracted but K at the Z swing ends (extracted arrays):

| row | limit | worst | where |
|---|---|---|---|
| \|Q/sqrt(code) - 1\|, trim 16 | at most 10 % | 7.87 % | fast_hot |
| \|Q/sqrt(code) - 1\|, 30 mismatch samples | at most 10 % | 8.56 % | slow_cold, sample 23 |
| \|gain at f0 - 1\|, trim 16 | at most 10 % | 7.41 % | slow_cold |
| K at Z = VCM +- 0.55 V, 30 samples per corner | at most 3 % | 1.11 % | slow_cold, sample 8 |
| f0 at every code after trim, 5 samples | at most 4 % | 1.07 % | slow_cold process at 105 C, 3.0 V, sample 5 |
| the same at the fast process | at most 4 % | 1.60 % | fast_hot process at -40 C, 3.6 V, sample 3 |
| ripple at the supply and temperature ends, one trim per process | at least 34 dB | 38.3 dB | slow_cold process |
| ripple with 5 mismatch samples | at least 34 dB | 38.8 dB | fast_hot process at -40 C, 3.0 V, sample 1 |
| THD with VIN's DC at VCM +- 50 mV | at most -40 dBc | -62.3 dBc | slow_cold, +50 mV |
| the same with 5 mismatch samples | at most -40 dBc | -62.1 dBc | slow_cold, +50 mV, sample 3 |
| V2 and VOUT from VCM after start-up | at most 50 mV | 3.8 mV | slow_cold |
| start-up from a 1 ms ramp, IREF 100 us late | at most 200 us | 9.0 us | fast_hot |
| recovery from code 0 to code 4 | at most 200 us | 1.21 us | tt |
| settling after a code 3 to 4 or 4 to 3 edge, printed only | none | 0.56 us | slow_cold |
| output noise at f0, code 4, an estimate from .noise, printed only | none | 392 nV/rtHz | slow_cold |
| f0 shift at code 4 from IREF, source and load, printed only | none | 0.16 % | fast_hot |

The drawn arrays have their own row in `signoff run signoff/dac_arrays.toml` (SIGNOFF PASS):
|I(group) / (weight x I(reference)) - 1| of 2.58 % at most, against 3 %, over 30 samples at each
corner, extracted. DRC (the kit's main and maximal decks) and LVS pass on both arrays. The drawn
passive network has its own row in `signoff run signoff/rc_network.toml` (SIGNOFF PASS): each bank
spans at least 26.5 % below and above its capacitance at trim 16 (fast_hot, extracted), against
25 %, and DRC and LVS pass. Both trim banks are binary on the extracted network, every step between
0.96 and 1.06 lsb (doc/rc_network.rst). All four planted faults are caught: the steering lines
exchanged (k_error), the TRIM bus reversed on the C2 bank (model_f0), the ties left out of one side
of dac_narray (drc, LU.b) and one unit of the C2 bank's largest bit left unconnected (lvs).
`make crossings` was run once outside CI at five crossings of process, passives, supply and
temperature, before the passive network was drawn, and every row was met there (doc/crossings.rst).

Budgets of the plan that the same run shows:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code (crossing) | 15 (14.80) | 5 (4.70) | 29 (28.74) |
| rX at -40 C and 105 C | 311 Ohm, 425 Ohm | 324 Ohm, 440 Ohm | 299 Ohm, 411 Ohm |
| f0 at code 4, trim 16 | 1.906 MHz | 1.568 MHz | 2.341 MHz |
| VCM - VDD/2 | -0.5 mV | +0.3 mV | -1.5 mV |
| VCM output impedance at 1.94 MHz | 36 Ohm | 28 Ohm | 47 Ohm |
| ripple at VOUT for 100 mV on VDD | 0.41 mV | 0.49 mV | 0.49 mV |

Each resistor carries an rhigh segment in series with its rppd, which holds f0 over temperature
after the trim: the model's f0 at code 4 moves by at most 0.32 % (tt), 0.35 % (slow_cold) and
0.62 % (fast_hot) from -40 C to 105 C at the corner's own supply (`make model-sweep`, extracted),
against about 3 % without it. The tester's last rounding step aims at the centre of the drift that
the model predicts (doc/model.rst).

Headroom margins (VDS - VDSAT) of every device role at nine process and temperature points are in
doc/sizing.rst, which `make sizing` writes from the schematic netlists. The rX of the rx bench sits
there beside the square-law prediction, which comes out about 28 % low. The reference design saw
the same bias (section 3 of the paper cited above: 465 Ohm predicted, 587 Ohm measured).

Not met, and listed in signoff/pending: the stretch row on K, missed by 0.12 % at one sample, and
the later work that the specification names (a fourth K bit, independent Q control), not built
yet. The noise estimates, the model and its fits are described in doc/noise.rst and doc/model.rst,
and doc/datasheet.rst is written from this run by `make datasheet`.

### CI time

The clean-clone run of `.ci/run` took 1402 s on 8 cores, against 30 minutes. Of that, the spec
check of signoff/alktrimbandpass.toml took 1064 s and its two planted faults 246 s; pytest took 26 s
and the other two configurations 19 s and 8 s of checks. `make runtime` gives the CPU minutes of
each bench of the spec check, one ngspice thread a run, from the run folders:

| bench | runs | CPU minutes |
|---|---|---|
| trim | 22 | 42.8 |
| psrr | 8 | 17.8 |
| bandpass | 33 | 15.3 |
| thd | 15 | 14.6 |
| kdac | 90 | 13.5 |
| psrr_ends | 3 | 12.7 |
| model | 3 | 12.1 |
| interface | 3 | 5.6 |
| codestep | 3 | 1.7 |
| startup_slow | 3 | 1.2 |
| startup | 3 | 0.7 |
| recovery | 3 | 0.7 |
| noise | 3 | 0.7 |
| idd | 1 | 0.4 |
| rx | 6 | 0.2 |
| vcm | 3 | 0.0 (under 3 s) |
| all | 202 | 139.9 |

An earlier clean-clone run of the same netlists (commit fcc7b21) gave every row figure unchanged
in 1527 s and 153.9 CPU minutes, so the time moves by about 10 % from run to run.

## Commands

The project needs ngspice, KLayout (the kit's PCells draw the array units), the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff`, the project's sign-off tool. Python packages (numpy, pytest, gdstk, matplotlib)
are installed into `build/venv` by the Makefile.
Two commands on a fresh machine:

```
make trim    # production trim at tt, then f0, Q and gain at all fifteen codes; signoff sim prints each row met or missed
make test    # the measurement tests (pytest), then signoff run on every configuration in signoff/
```

`make` alone lists the targets and how long each takes.

`make test` draws the arrays and the passive network first (`make layout`), because the
configurations simulate their extracted netlists. `make trim` runs the trim bench through
`signoff sim` at CORNER (tt), 3.3 V and 27 C, on the same extracted cells.
`.ci/run` installs the system packages and runs `make test`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, and
the list is printed by CI. While designing, `make sim BENCH=bandpass CORNER=tt` runs one bench at one
corner (BENCH=interface for the pin conditions), `make sizing` writes doc/sizing.rst, and
`make crossings` runs the crossings once, outside CI, `make mismatch-sweep` runs Q and gain at every
code with 30 mismatch samples at slow_cold (CI runs codes 1, 7, 8 and 15), `make model-sweep` the
model's f0 against temperature after the trim at the three corners, extracted, `make include` writes
the extracted view for integrators, and `make gradient` writes doc/gradient.rst from the arrays'
placement plans. `make datasheet RUN=build/signoff/alktrimbandpass/spec`
writes doc/datasheet.rst and its plots from that run, and `make noise-attribution` makes each part of
the filter noiseless in turn at tt (doc/noise_attribution.rst).

## Files

| path | contents |
|---|---|
| spice/ | one block a file, each subcircuit named with the prefix alktrim_: tl_input, dac_parray, dac_narray, dac_steer, mirror_dac, dcccii, ccii, bias, vcm, rc_network (R1, R2, both trim banks and the V1 balance capacitor), and the top cell alktrimbandpass |
| layout/ | dac_arrays.py, which draws both mirror arrays from the kit's PCells (`make layout` writes build/gds/alktrim_dac_parray.gds and build/gds/alktrim_dac_narray.gds), rc_network.py, which draws the passive network (build/gds/alktrim_rc_network.gds), and png.py, which makes the pictures in doc/ |
| bench/ | ngspice decks: kdac (K at codes 1 to 15 and at the Z swing ends), rx, bandpass, thd, idd, vcm, startup, startup_slow, recovery, codestep, noise (with the same filter on ideal conveyors beside it), arrays for the drawn arrays alone, and span for the trim span of the drawn passive network |
| alktrim/ | the production trim (trim.py), the ripple bench (psrr.py), the interface bench (interface.py), raw-file reader, tone and response measurements, the settling figures of the start-up benches (settle.py) and of code changes (codestep.py), the gm/ID sizing report, the noise post-processing and attribution (noise.py), the datasheet generator (datasheet.py), the views bench and the extracted include (views.py), the arrays' gradient table (gradient.py), and the CPU table of a run (runtime.py) |
| alktrimbandpass.inc | the include file for integration |
| signoff/ | the configurations of the filter, of the drawn arrays and of the drawn passive network, the locked limits, and the pending list |
| doc/ | datasheet.rst with its plots (written by alktrim/datasheet.py), instance.sp, noise.rst and noise_attribution.rst, design_review.rst, failures.rst, sizing.rst, crossings.rst, gradient.rst, model.rst, rc_network.rst (the drawn passive network), and pictures of the two arrays and the network |
| crossings/ | the configuration of the crossing corners, run by `make crossings` and not by CI |
| tests/ | tests of the measurements and the trim search, and the planted faults (faults/) |
