# alktrimbandpass

alktrimbandpass is a hard filter macro for IHP SG13G2 at 3.3 V. It is a second-order band-pass
whose centre frequency is 0.97 MHz times the square root of a 3-bit code K (1 to 7), so a DSP
sets the filter by code. A 5-bit capacitor trim, made once per die at code 4, holds f0 within 4 %
over supply (3.0 V to 3.6 V) and temperature (-40 C to 105 C) at every process corner.

The filter is built on a digitally controlled second-generation current conveyor (DCCCII). Its X
input is a CMOS translinear loop whose resistance rX follows its bias current, and a binary
current-steering mirror DAC behind it sets the Z-to-X gain K. A plain CCII, two 20 kOhm rppd
resistors and two trimmed cap_cmim banks complete the filter. Everything is sg13_hv MOS,
hand-written SPICE. The design follows the DCCCII band-pass of "A CMOS digitally controlled
second-generation current conveyor and its application to a digitally programmable band-pass
filter" (sections 2.1 and 2.2), moved to a single supply.

## Block diagram

```
  VIN --> Y [ CCII A ] X --R1--+-- V1 --<-- Z [ DCCCII B, K[2:0] ] X --R2-- VCM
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
| IREF | 10 uA into the macro |
| VIN | input, DC within 50 mV of VCM, source impedance up to 1 kOhm |
| VCM | VDD/2 output for biasing the input source, up to 5 pF, no DC load |
| VOUT | output, up to 2 pF |
| K[2:0] | static 3.3 V CMOS, K = code, 1 to 7 |
| TRIM[4:0] | static 3.3 V CMOS, shared by both banks, 0 gives the highest f0 |

## Results

All figures come from one `signoff run signoff/alktrimbandpass.toml` of this revision, on the
schematic netlists (transistors, junction areas and estimated wire loads, no extracted layout) in
ngspice. None comes from the model, which is not built yet. "Worst" is the worst over the three
corners (tt; slow_cold: ss, 3.0 V, -40 C, wcs passives; fast_hot: ff, 3.6 V, 105 C, bcs passives)
and over each row's own supply, temperature or mismatch points.

| row | limit | worst | where | source |
|---|---|---|---|---|
| \|K/code - 1\|, codes 1 to 7, 30 mismatch samples per corner | at most 3 % | 1.06 % | fast_hot, sample 24 | schematic |
| rX, larger of the two conveyors | at most 1 kOhm | 440 Ohm | slow_cold at 105 C | schematic |
| f0 at code 4 after trim, against 1.94 MHz | within 4 % | 2.05 % | slow_cold process at 105 C, 3.0 V | schematic |
| f0 at every code after trim, against 0.97 MHz sqrt(code) | within 4 % | 2.16 % | slow_cold process at 105 C, 3.0 V | schematic |
| f0 tracking of sqrt(code), untrimmed | within 2 % | 0.32 % | tt | schematic |
| ripple rejection, 100 mV at 1.94 MHz, trimmed, code 4 | at least 34 dB | 38.5 dB | fast_hot | schematic |
| THD at code 4 and f0, 200 mV peak | at most -40 dBc | -60.5 dBc | fast_hot | schematic |
| THD with VIN's DC at VCM +- 50 mV | at most -40 dBc | -60.8 dBc | slow_cold | schematic |
| supply current at code 7 | at most 2 mA | 1.33 mA | tt (code 0: 1.95 mA) | schematic |
| VCM buffer phase margin | at least 45 deg | 87.9 deg | fast_hot | schematic |
| start-up from a 10 us VDD ramp to VOUT within 10 mV | at most 200 us | 46.5 us | slow_cold | schematic |
| \|Q/sqrt(code) - 1\|, codes 1 to 7 (project row) | at most 10 % | 6.1 % | slow_cold | schematic |
| \|gain at f0 - 1\|, codes 1 to 7 (project row) | at most 10 % | 6.1 % | fast_hot | schematic |
| model f0 against the transistors | within 3 % | not measured | the model is not built | none |
| stretch: \|K/code - 1\| | at most 1 % | 1.06 % (missed) | fast_hot, sample 24 | schematic |
| stretch: model trim yield within 2 % | at least 99 % | not measured | the model is not built | none |

Budgets of the plan that the same run shows:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code (crossing) | 15 (15.26) | 5 (5.13) | 29 (28.94) |
| rX at -40 C and 105 C | 311 Ohm, 425 Ohm | 324 Ohm, 440 Ohm | 299 Ohm, 411 Ohm |
| f0 at code 4, trim 16 | 1.918 MHz | 1.613 MHz | 2.308 MHz |
| VCM - VDD/2 | -0.5 mV | +0.3 mV | -1.5 mV |
| VCM output impedance at 1.94 MHz | 36 Ohm | 28 Ohm | 47 Ohm |
| ripple at VOUT for 100 mV on VDD | 0.64 mV | 0.39 mV | 1.18 mV |

Headroom margins (VDS - VDSAT) of every device role at nine process and temperature points are in
doc/sizing.rst, which `make sizing` writes from the same netlists. The rX of the rx bench sits
there beside the square-law prediction, which comes out about 28 % low. The reference design saw
the same bias (section 3 of the paper cited above: 465 Ohm predicted, 587 Ohm measured).

Not met or not built yet, and listed in signoff/pending: the model and its two rows, the drawn
mirror arrays with DRC, LVS and extraction (every row above runs on the schematic, although the
locked rows ask for extracted arrays), the planted faults, the crossing corners, the every-code f0
budget under mismatch, THD with a 3-sigma offset on V2, and the datasheet.

## Commands

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's
sign-off tool. Python packages (numpy, pytest) are installed into `build/venv` by the Makefile.
Two commands on a fresh machine:

```
make trim    # production trim at tt, then f0, Q and gain at all seven codes
make test    # the measurement tests (pytest), then signoff run on every configuration in signoff/
```

`.ci/run` installs the system packages and runs `make test`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, and
the list is printed by CI. While designing, `make sim BENCH=bandpass CORNER=tt` runs one bench at one
corner, and `make sizing` writes doc/sizing.rst.

## Files

| path | contents |
|---|---|
| spice/ | one block a file: tl_input, dac_parray, dac_narray, dac_steer, mirror_dac, dcccii, ccii, bias, vcm, trim_bank (typed out by trim_bank.py), and the top cell alktrimbandpass |
| layout/ | dac_arrays.py, which draws both mirror arrays from the kit's PCells (`make layout` writes build/gds/dac_parray.gds and build/gds/dac_narray.gds), and png.py, which makes the pictures in doc/ |
| bench/ | ngspice decks: kdac, rx, bandpass, thd, idd, vcm, startup, and arrays for the drawn arrays alone |
| alktrim/ | the production trim (trim.py), the ripple bench (psrr.py), raw-file reader, tone and response measurements, the gm/ID sizing report |
| signoff/ | the configurations of the filter and of the drawn arrays, the locked limits, and the pending list |
| doc/ | design_review.rst, failures.rst, sizing.rst, and pictures of the two arrays |
| tests/ | tests of the measurements and the trim search, and the planted faults (faults/) |
