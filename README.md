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
            +---------+ X_A    R1     V1        +----------+
 VIN ------>|Y  CCII  |----/\/\/\---+--------<-|Z  DCCCII  |
            |   (A)   |             |           |  (B, K)  |
            |        Z|---+        C1 (trim)    |         X|---/\/\/\--- VCM
            +---------+   |         |           |Y         |     R2
                          |        VSS          +----------+
                          V2 --------------------^
                          |
                         C2 (trim)       V2 ---> tl_input buffer ---> VOUT (2 pF)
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

RESULTS_TABLE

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
| spice/ | one block a file: tl_input, dac_parray, dac_narray (typed out by dac_arrays.py), dac_steer, mirror_dac, dcccii, ccii, bias, vcm, trim_bank (typed out by trim_bank.py), and the top cell alktrimbandpass |
| bench/ | ngspice decks: kdac, rx, bandpass, thd, idd, vcm, startup |
| alktrim/ | the production trim (trim.py), the ripple bench (psrr.py), raw-file reader, tone and response measurements, the gm/ID sizing report |
| signoff/ | the configuration, the locked limits, and the pending list |
| doc/ | design_review.rst, failures.rst, sizing.rst |
| tests/ | tests of the measurements and the trim search |
