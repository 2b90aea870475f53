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
condition changed at a time. The figures below come from its runs in the clean-clone CI run of
commit 1a82d53 (extracted arrays and network, estimated top-level wires). The bench takes about
2.5 CPU minutes a corner on one core.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 12 | 2 | 27 |
| f0 at code 4, 10 uA, 1 kOhm source, 2 pF | 1.966 MHz | 1.944 MHz | 1.933 MHz |
| f0 with IREF at 9 uA and 11 uA | 1.963, 1.969 MHz | 1.941, 1.946 MHz | 1.930, 1.937 MHz |
| f0 with a 0 Ohm source, with 5 pF on VOUT | 1.966, 1.966 MHz | 1.944, 1.944 MHz | 1.933, 1.933 MHz |
| largest change of f0, Q and gain | 0.16 %, 2.11 %, 2.02 % | 0.14 %, 2.05 %, 1.95 % | 0.20 %, 2.23 %, 2.15 % |
| IREF pin voltage at 10 uA (9 uA, 11 uA) | 0.727 V (0.718, 0.736) | 0.817 V (0.809, 0.825) | 0.621 V (0.611, 0.630) |

IREF moves Q and gain more than f0. Q rises by about 2 % at 9 uA and falls by about 2 % at 11 uA.
The source impedance moves no figure by more than 0.1 %, and 5 pF on VOUT raises Q by about 0.7 %.

### Code 0

Code 0 lies outside the code range. K is zero there, the DC loop that holds V2 opens, and the Y
inputs park V2 and VOUT below VCM. An unselected DAC group carries no current, so code 0 draws the
least supply current of all codes. The signal still passes, as a low-pass with no peak that the
parked Y inputs also block below a few kHz. Recovery to code 4 takes 1.23 us at most (the recovery
row below).

| figure at code 0 | tt | slow_cold | fast_hot |
|---|---|---|---|
| VOUT - VCM | -444 mV | -228 mV | -700 mV |
| supply current | 0.720 mA | 0.709 mA | 0.732 mA |
| gain from the VIN source to VOUT, 3 dB band | 0.93, 7.2 kHz to 1.03 MHz | 0.93, 7.4 kHz to 1.02 MHz | 0.93, 8.8 kHz to 1.02 MHz |

VOUT and the band come from the interface runs, and the supply current from the idd runs, of the
same CI run, at the corner's own supply and temperature.

Not simulated: the switching thresholds and input capacitance of K and TRIM, a resistive load on
VOUT, a VIN source impedance above 1 kOhm, and an IREF other than 10 uA during the trim.

The macro has no clocked logic. K and TRIM are static lines decoded by transistor-level inverters,
so no logic bench, flow or logic fault is expected.

## Results

The figures of this section come from one clean-clone run of `.ci/run` on commit 1a82d53, with an
empty HOME. It exited 0: `signoff run` gave SIGNOFF OPEN on signoff/alktrimbandpass.toml and
signoff/dac_arrays.toml, every failure standing in signoff/pending, and SIGNOFF PASS on
signoff/rc_network.toml. Later commits changed the colours of the datasheet's response plot,
comments of the model bench, and documents only. The figures of the integration section name their
own runs.

"Extracted" means that the mirror DAC arrays and the passive network (R1, R2, both trim banks and
the V1 balance capacitor) ran from their drawn layouts, extracted by Magic (capacitance only), and
every other block from its schematic netlist with junction areas and estimated wire loads between
the blocks ("extracted arrays and network, estimated top-level wires"). Doubling those top-level
wire loads moves f0 at code 4 by -0.5 % and the worst Q error from 7.6 % to 9.5 % at tt (design
review, G3). The model's rows come from the model bench, whose block fits simulate the same
netlists. "Worst" is the worst over the corners that a row runs at (tt; slow_cold: ss, 3.0 V,
-40 C, wcs passives; fast_hot: ff, 3.6 V, 105 C, bcs passives) and over its own supply,
temperature or mismatch points. Supply current and f0 tracking run at tt alone. Every row that
walks the codes walks 1 to 15.

| row | limit | worst | where | source |
|---|---|---|---|---|
| \|K/code - 1\|, codes 1 to 15, 30 mismatch samples per corner | at most 3 % | 1.04 % | slow_cold, sample 13 | extracted arrays |
| rX, larger of the two conveyors | at most 1 kOhm | 476 Ohm | slow_cold at 105 C | extracted |
| f0 at code 4 after trim, against 1.94 MHz | within 4 % | 1.26 % | tt process at -40 C, 3.6 V | extracted |
| f0 at every code after trim, against 0.97 MHz sqrt(code) | within 4 % | 1.43 % | tt process at 105 C, 3.6 V | extracted |
| f0 tracking of sqrt(code), untrimmed | within 2 % | 0.05 % | tt | extracted |
| ripple rejection, 100 mV at 1.94 MHz, trimmed, code 4 | at least 34 dB | 36.9 dB | slow_cold | extracted |
| THD at code 4 and f0, 200 mV peak | at most -40 dBc | -61.5 dBc | fast_hot | extracted |
| supply current at code 7 | at most 2 mA | 1.31 mA | tt, the row's only corner (code 15: 1.99 mA, not bound) | extracted |
| VCM buffer phase margin | at least 45 deg | 87.9 deg | fast_hot | schematic |
| start-up from a 10 us VDD ramp to VOUT within 10 mV | at most 200 us | 46.5 us | slow_cold | extracted |
| model f0 against the transistors, code 4 | within 3 % | 0.11 % | slow_cold | model against extracted |
| stretch: \|K/code - 1\| | at most 1 % | 1.04 % (missed) | slow_cold, sample 13 | extracted arrays |
| stretch: model trim yield within 2 % | at least 99 % | 81.99 % (missed) | slow_cold (99.70 % tt, 99.64 % fast_hot) | model of the extracted netlists, 10,000 dies |

Project rows of the same run, every one extracted:

| row | limit | worst | where |
|---|---|---|---|
| \|Q/sqrt(code) - 1\|, codes 1 to 15, trim 16 | at most 10 % | 7.64 % | tt |
| \|gain at f0 - 1\|, codes 1 to 15, trim 16 | at most 10 % | 8.31 % | tt |
| \|Q/sqrt(code) - 1\|, codes 1, 7, 8 and 15, 30 mismatch samples | at most 10 % | 7.39 % | slow_cold, sample 24 |
| K at codes 15 and 1 with Z = VCM +- 0.55 V, 30 samples per corner | at most 3 % | 1.11 % | slow_cold, sample 13 |
| K at every code, no mismatch (the steering fault's row) | at most 3 % | 0.11 % | tt |
| code 15 draws more than any other code (margin) | at least 0 uA | 81.7 uA | slow_cold |
| f0 at codes 1, 4, 7, 8 and 15 after trim, 5 samples | at most 4 % | 0.88 % | slow_cold process at 105 C, 3.0 V, sample 3 |
| the same at the fast process | at most 4 % | 1.69 % | fast_hot process at -40 C, 3.6 V, sample 3 |
| ripple at the supply and temperature ends, one trim per process | at least 34 dB | 33.5 dB (missed) | slow_cold process at 105 C, 3.6 V |
| ripple with 5 mismatch samples | at least 34 dB | 39.3 dB | fast_hot process at -40 C, 3.0 V, sample 4; the slow process with mismatch fails, see signoff/pending |
| THD with VIN's DC at VCM +- 50 mV | at most -40 dBc | -61.6 dBc | slow_cold, +50 mV |
| the same with 5 mismatch samples | at most -40 dBc | -61.1 dBc | slow_cold, +50 mV, sample 2 |
| THD at code 15 and f0, 134 mV peak | at most -40 dBc | -61.7 dBc | slow_cold |
| V2 and VOUT from VCM after start-up | at most 50 mV | 4.3 mV | fast_hot |
| start-up from a 1 ms ramp, IREF 100 us late | at most 200 us | 9.3 us | fast_hot |
| recovery from code 0 to code 4 | at most 200 us | 1.23 us | tt |
| model against transistors at every supply and temperature end | at most 0.5 % | 0.10 % | fast_hot |
| f0 of alktrimbandpass.inc against the signed-off filter, code 4, trim 16 | at most 0.5 % | 3.42 % (missed) | fast_hot |
| settling after a code 3 to 4, 4 to 3, 7 to 8 or 8 to 7 edge, printed only | none | 0.51 us | tt |
| output noise at f0, code 4, an estimate from .noise, printed only | none | 412 nV/rtHz | slow_cold |
| f0 shift at code 4 from IREF, source and load, printed only | none | 0.20 % | fast_hot |

The drawn arrays have their own row in `signoff run signoff/dac_arrays.toml` (SIGNOFF OPEN):
|I(group) / (weight x I(reference)) - 1| of 3.83 % at most, against 3 %, at slow_cold, sample 16,
N bit 0 (signoff/pending). DRC (the kit's main and maximal decks) and LVS pass on both arrays,
18 x 4 grids of two-finger units with a full dummy ring (P 89.8 x 130.8 um, N 110.4 x 85.8 um). The
drawn passive network has its own row in `signoff run signoff/rc_network.toml` (SIGNOFF PASS). All
four planted faults are caught: the steering lines exchanged (k_error_typical, one kdac run at tt),
the TRIM bus reversed on the C2 bank (model_f0), the ties left out of the N array's rows (drc,
LU.b) and one unit of the C2 bank's largest bit left unconnected (lvs). `make crossings` ran on
commit d2da291 (doc/crossings.rst): two crossings miss, both in signoff/pending.

Supply current rises by about 85 uA a code at every corner, so no code draws more than code 15:

| code | 0 | 1 | 4 | 7 | 8 | 12 | 15 |
|---|---|---|---|---|---|---|---|
| tt (mA) | 0.720 | 0.805 | 1.059 | 1.312 | 1.396 | 1.734 | 1.987 |
| slow_cold (mA) | 0.709 | 0.791 | 1.036 | 1.281 | 1.363 | 1.690 | 1.935 |
| fast_hot (mA) | 0.732 | 0.821 | 1.083 | 1.344 | 1.431 | 1.780 | 2.041 |

Not met, and listed in signoff/pending with their figures and attempts (doc/failures.rst): the
array ratio of N bit 0, the ripple of the slow process, on the nominal die at 105 C and 3.6 V and,
with mismatch, also at 105 C and 3.0 V and at 27 C and 3.3 V, the schematic include's f0 gap, the
two crossings, the two stretch rows, the CI time below, and the Q control and standby, not built
yet. The noise estimates, the model and its fits are described in doc/noise.rst and
doc/model.rst, and doc/datasheet.rst is written from this run by `make datasheet`.

### CI time

The clean-clone run of `.ci/run` took 2207 s on 8 cores, against 30 minutes, so it misses by about
7 minutes (signoff/pending). The spec check of signoff/alktrimbandpass.toml took 1765 s and its two
planted faults 246 s; pytest took 68 s and the other two configurations about 100 s. The cuts made
for fifteen codes are in the design review (H2); the kdac runs (48 CPU minutes for 91 runs) and the
trims of the end and mismatch rows (73 CPU minutes) are the largest left. `make runtime` gives the
CPU minutes of each bench of the spec check, one ngspice thread a run, from the run folders:

| bench | runs | CPU minutes |
|---|---|---|
| kdac | 91 | 48.4 |
| trim | 12 | 43.6 |
| trim_mismatch | 10 | 29.8 |
| bandpass | 33 | 23.1 |
| thd | 16 | 17.2 |
| psrr_ends | 3 | 16.4 |
| psrr_mismatch | 5 | 14.1 |
| model | 3 | 10.6 |
| psrr | 3 | 9.4 |
| interface | 3 | 7.5 |
| codestep | 3 | 3.2 |
| idd | 3 | 2.4 |
| startup_slow | 3 | 2.2 |
| startup | 3 | 1.4 |
| recovery | 3 | 1.4 |
| noise | 3 | 1.1 |
| views | 3 | 0.8 |
| rx | 6 | 0.4 |
| vcm | 3 | 0.0 (under 3 s) |
| all | 209 | 233.1 |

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
