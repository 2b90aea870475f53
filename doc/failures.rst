Design failures
===============

Each failure met while building the filter is kept here with its cause and its fix. Every figure
names the run that gave it. The runs are of the schematic netlists (transistors, estimated wire
loads) in ngspice, except those of the drawn mirror arrays, which say so. None is from the model.

Q and gain rose with the code
-----------------------------

- Seen: the bandpass bench at tt gave Q/sqrt(code) of 1.18 at code 4 and 1.43 at code 7, and a gain
  at f0 of 1.14 and 1.42. The zero-phase point of VOUT against VIN lay 1.8 % below the peak, so a
  trim to zero phase left the peak 1.8 % high.
- Cause: the loop of the two conveyors lags by the mirror poles. An AC run of each conveyor alone at
  tt gave -1.6 deg (plain CCII, Z against X) and -2.9 deg (DCCCII at code 4) at 2 MHz, and -0.9 deg
  for the output buffer. The lag subtracts K times its delay from the damping term, so Q grows with
  K. V2 also carried about 0.65 pF more than V1 (two Y inputs and Z_A), so C1/C2 was 0.92.
- First fix: 0.65 pF at V1, 0.3 pF across R1 and 0.1 pF across R2 (cap_cmim). A scan of the two
  lead capacitors at tt picked the pair. The full signoff run then gave a worst |Q/sqrt(code) - 1|
  of 1.5 %, 9.5 % and 14.4 % at tt, slow_cold and fast_hot, and a worst gain error of 4.3 %, 11.6 %
  and 10.4 %: the mirror delay grows hot and the rppd and MIM corners shrink the phase lead, so the two
  moved apart over the corners.
- Tries that failed: shorter CCII mirrors with the old capacitors (Q and gain error 13.0 % and
  14.9 % at slow_cold); minimum-L units (lag -0.84 deg against -0.89 deg, not worth the matching);
  a short P output cascode in the CCII (Z_A ripple stuck near 0.28 uA/V at slow_cold); a MOS lead
  capacitor without a gate lag (worst about 6.9 %).
- Second fix: CCII mirror units at half the length (lag from -1.64 deg to -0.98 deg at tt); the
  lead on X_B is an NMOS capacitor (0.455 pF), whose gate oxide tracks the mirror delay over the
  corners better than a MIM capacitor does; 0.24 pF from X_A to V2 puts lead into the numerator
  only and holds the phase at the peak; each CCII output mirror gate sits behind 10 kOhm and about
  0.2 pF, a lag that follows R C, so the net lead of the loop follows the gate oxide; V1 carries
  0.48 pF more than the bank. The bandpass bench gave Q errors of 5.1 %, 6.1 % and 6.0 % and gain
  errors of 5.3 %, 5.2 % and 6.1 % at tt, slow_cold and fast_hot, with the phase at the peak at
  code 4 between -1.5 deg and +0.4 deg.

f0 did not track sqrt(code)
---------------------------

- Seen: f0_track_error_pct of 2.31 at tt (bandpass bench), with f0 at code 1 2.3 % above f0(4)/2,
  while the kdac bench gave K within 0.09 % of the code.
- Cause: the steering switches sat after the cascodes, so each selected group's cascode drain hung
  on Z_B. The capacitance at Z_B (node V1) grew from 244 fF at code 1 to 977 fF at code 7, and C1
  grew with K.
- Fix: each group is steered by a pair of cascodes at its unit drains, one to Z and one to the
  opposite rail, so every Z-side drain stays on Z at every code. Z_B now carries 138 fF to 184 fF
  from code 1 to code 7, and the bandpass bench gave 0.46 % at tt.

Supply ripple reached VOUT
--------------------------

The ripple row (34 dB) took five attempts. Each is listed with the figure it gave.

- Start: the psrr bench at tt read 14.7 dB (21.5 mV at VOUT for 100 mV on VDD). Per 1 V of VDD at
  1.94 MHz, tl_input took 2.9 uA into Y (the PMOS I0 source gate lagged VDD), the DAC put 55 fF plus
  190 fF per code step of VDD-referred current into Z (capacitance from XP, which follows VDD, to
  quiet nodes, copied K times), and M3's drain moved X by about 6 mV.
- Attempt 1, wire loads of VDD-following nodes moved to VDD, old DAC topology: DCCCII ripple went
  from 50 fF + 207 fF per code to 58 fF + 144 fF per code (block run).
- Attempt 2, 0.6 pF from the I0 source gate to VDD: Y current from 2.84 uA/V to 2.20 uA/V (block
  run); no change once the sink copy below was in, so it was removed.
- Attempt 3, M3 at L = 2 um and W = 540 um: X ripple from 3.4 mV/V to 1.5 mV/V, but Q at code 7
  from 3.78 to 4.67. Rejected. L = 1.5 um gave 33.0 dB with Q at code 7 up by 9 %. Rejected. L = 1.3
  um left the ripple at fast_hot unchanged (24.5 mV/V).
- Attempt 4, kept: the I0 sink mirrored from a one-unit copy of the I0 source, small capacitors
  that cancel the lag of the PMOS gates and M3's gate-drain charge, 87 fF from VDD to XN in
  tl_input that balances M3's drain capacitance on XP, the cascode-pair steering above, and narrower
  P cascodes in the CCII. The psrr bench gave 35.4 dB at tt, 36.9 dB at slow_cold and 33.3 dB at
  fast_hot (before the loop delay compensation).
- A cascode above M3 was worked out on paper and not simulated: at slow_cold its gate would have to
  sit between 2.76 V and 2.79 V on a 3.0 V supply.
- Attempt 5, with the loop delay compensation in place, fast_hot read 33.4 dB (full signoff run).
  A whole-filter AC split by path at fast_hot, trim 29, showed that the largest term was M3's drain
  effect: XP follows VDD, M3's current moves, X_B moves by 3.8 mV/V, and the DAC copies that K
  times into V1. Tries that failed: an NMOS sink unit on XP balanced by a sink on XN (B's Z ripple
  rose from 1.56 uA/V to 2.71 uA/V, wrong sign); a five-unit I0 sink copy (33.4 dB to 33.8 dB for
  60 uA more). Kept: a tap of 7 % of the VDD ripple (126 fF from VDD, 1.7 pF to VSS) fed through a
  235 kOhm rppd into XN, so the N mirror takes the matching current out of Z scaled by K, and 15 fF
  from VDD to XN. B's Z ripple fell from 1.56 uA/V to 0.53 uA/V at fast_hot. The runs of that
  step were not kept. On the same circuit, ``signoff sim signoff/alktrimbandpass.toml psrr
  --samples 0`` gives 43.55 dB, 47.70 dB and 38.47 dB at tt, slow_cold and fast_hot.

A false operating point at slow_cold
------------------------------------

- Seen: the bandpass response at slow_cold collapsed at one code in some runs (Q error 32 %), and a
  run that changed the code with alter found V2 at 1.004 V instead of 1.504 V.
- Cause: the DC loop has a second, unstable equilibrium with V2 below the Y window. ngspice's first
  Newton pass can land on it, even from a node set at VDD/2. A transient started there returns to
  1.504 V within 1 us, so the part itself does not stay there.
- Fix: the operating point starts with gmin stepping (option noopiter), and every AC bench writes the
  operating point and fails when V1 or V2 is more than 0.1 V from VCM. The trim and ripple
  transients fail in the same way when V2's average over the measured cycles is that far from VCM's.

Smaller failures
----------------

- The bias block first took NB behind a 2 um rppd strap as a pure gate node, and the rppd model gave
  an operating point with NB at -3e16 V. The diode then sat on NB and IREF reached it through the
  strap, which left the IREF pin held by its current source alone. Every operating point that did not
  start with gmin stepping printed a singular matrix at the strap's inner node
  (n.xfilter.xbias.xrstrap.nr1#i1) and recovered by gmin stepping. The pin now sits on the diode and
  NB is behind the strap again. NB, NC and the supply current did not move (six digits, operating
  point at the three corners), and the pin fell by the strap's drop, 2.7 mV to 3.2 mV. The -3e16 V
  point did not return in 36 operating points (three corners, codes 0, 1, 4 and 7, three option sets
  from none to gear with noopiter, schematic) nor in startup, startup_slow, recovery, rx, vcm and kdac
  at the three corners (``signoff sim signoff/alktrimbandpass.toml startup startup_slow recovery rx
  vcm kdac --samples 0`` on a525c0d, extracted arrays), whose figures match the results in the
  README. tests/test_include.py fails on a singular matrix and on a wrong f0.
- Steering n-wells tied to the cascode drains forward-biased the off switch when Z stood above the
  dump node (770 uA into Z at code 1 with Z at VDD/2 + 0.55 V, kdac). The wells went to VDD, and
  the later cascode-pair steering has no such switch.
- With 5 uA of cascode bias, the DAC's cascode gates recovered too slowly from a steering edge and
  biased K by 0.2 % in a 300 ns kdac slot. The gate bias runs at 40 uA.
- After the compensation above, slow_cold's zero-phase crossing fell to code -3.2 (AC at the trim
  bank's end codes). The fixed capacitor went from 6.0 pF to 4.86 pF, and later to 4.98 pF (see
  the n-well junctions below). The trim crossings of the present circuit are printed as
  trim_crossing_code by ``signoff sim signoff/alktrimbandpass.toml trim --samples 0``.

Benches that passed a broken part
---------------------------------

- The start-up bench timed VOUT against its own last value, so a part that parked V2 away from VCM
  passed, and IREF was present before VDD rose. The recovery bench shows how far a parked V2 can
  sit: at code 0 the DC loop is open and V2 rests at 0.926 V against VCM at 1.649 V at tt
  (v2_code0_offset_mv of ``signoff sim signoff/alktrimbandpass.toml recovery --corner tt``).
  Every start-up and recovery bench now writes VOUT, V2 and VCM, and alktrim.settle prints the
  larger of the two end offsets from VCM, which the project rows startup_end, startup_slow_end and
  recovery_end hold within 50 mV. A second start-up bench ramps VDD over 1 ms and brings IREF
  100 us after it.
- In the kdac bench a failed meas kept the previous slot's value, so a K at the Z swing ends could
  repeat another slot's, and a transient that stopped early read zero or part of a slot without an
  error. The bench now clears both averages before each slot and quits with an error when the
  transient falls short of its stop or any slot gives K below 0.5.

Drawn mirror arrays
-------------------

The arrays are drawn by layout/dac_arrays.py (`make layout`) and checked by
`signoff run signoff/dac_arrays.toml`, which runs the kit's KLayout decks, Magic and netgen on the
drawn layout. LVS matched both arrays at the first run.

- Seen: the first drawn dac_narray failed DRC with 30 hits of TGO.e (ThickGateOx space 0.86 um)
  between the columns (`signoff run signoff/dac_arrays.toml --only drc,lvs,pex`). Cause: the nmosHV
  PCell draws its thick-oxide box only 0.27 um beyond its active, so the 1 um column gap left
  0.46 um between boxes. The pmosHV box reaches 0.62 um and merged. Fix: one ThickGateOx box over
  each row of units. Both arrays then passed DRC, with the main, back-end and maximal decks.
- Seen: the first source network was worked out by hand at 0.27 mV of drop from the supply to the
  worst P unit, against the 0.2 mV that the matching budget allows, and each unit's 0.16 um PCell
  source strips added 0.24 mV more at the far end of a 25 um finger. Cause: 2 um ring sides with
  the supply taken at their middle, 16 Via1 at each rail end, and narrow strips. Fix: 4 um ring
  sides, 32 Via1 at each rail end, the supply labels at the middle of the four loaded rails, and
  one 1.46 um Metal1 plate shared by the facing source strips of two columns. The worst unit now
  sits 0.14 mV (P) and 0.12 mV (N) below the supply, 0.05 mV at most apart (hand calculation in
  layout/dac_arrays.py, not simulated, because extraction is capacitance only).
- Seen: the first arrays bench forced the reference current with a current source into the
  reference drain and drove the gate from that drain through a gain of 1000. At slow_cold, 2 of 30
  mismatch samples lost the operating point ("timestep too small", `signoff sim
  signoff/dac_arrays.toml arrays --corner slow_cold`). Fix: every drain, the reference's included,
  sits on a voltage source, and the gate follows the reference current through a 1 MOhm
  current-controlled source. All 90 samples then ran.

PMOS n-wells without a junction
-------------------------------

- Seen: sg13_hv_pmos models no n-well-to-substrate junction, so the wells of M2 and M4 in every
  tl_input (at Y and X), of the trim-bank keepers (at TOP) and of the VCM buffer's input pair and
  follower (at TAIL and VCM) carried no capacitance. With the junctions in, the bandpass bench at
  tt (`signoff sim signoff/alktrimbandpass.toml bandpass --corner tt`, schematic) gave Q/sqrt(code)
  of 0.912 and a gain of 0.930 at code 7, a Q error of 8.8 % against 5.1 % before.
- Cause: about 80 fF of well at X_B added to the MOS lead capacitor, which over-damped the loop, and
  about 46 fF on V2 from each of the two Y inputs unbalanced C1 against C2.
- Fix: each well off a rail has the kit's ddnwpsub, sized from the device with 1.5 um of well a side
  (the 0.62 um enclosure and the tap). The sign-off netlist reader rejects ddnwpsub as a device on
  its own and accepts isolbox, so the junction is placed as an isolbox whose inner p-well is tied to
  the n-well. That shorts the inner diode and leaves ddnwpsub at the same w and l. The X_B lead
  capacitor went from 0.455 pF to 0.375 pF.
- The offset repairs below added delay in the CCII, so the balance was set again with the final
  netlist: the V1 balance capacitor went from 0.48 pF to 0.33 pF, which centres Q and gain between
  slow_cold (low) and fast_hot (high), the bank's fixed part from 4.86 pF to 4.98 pF to keep the
  trim crossings near codes 5, 15 and 29, and xcl1 from 0.24 pF to 0.19 pF, which brings the peak
  back to the zero-phase point (it had moved 0.75 % below it at slow_cold, which cost 0.5 % of the
  f0 budget after trim). The run
  `signoff sim signoff/alktrimbandpass.toml kdac rx bandpass trim psrr thd idd vcm startup --corner tt,slow_cold,fast_hot --samples 0`
  gave a Q error of 7.65 % (fast_hot, code 7) and a gain error of 6.89 % (fast_hot, code 7), where
  the first landing gave 6.1 % for both. f0 after trim is 2.55 % at code 4 and 2.64 % at every
  code (slow_cold process, 105 C, 3.0 V), against 2.05 % and 2.16 % in the first landing. The
  trim crossings are 4.81, 14.99 and 28.75, the supply current at code 7 is 1.43 mA (fast_hot),
  THD is -62.6 dBc at worst, and every other row stands as before.
- The CCII's two 10 kOhm gate-lag resistors were the largest added noise source. They are now
  5 kOhm with the capacitance raised to keep the lag. Output noise at tt, code 4, trim 15 (a .noise
  run of the whole filter, schematic) went from 451 nV/rtHz to 402 nV/rtHz at f0 with only this
  change. With the final netlist it is 353 nV/rtHz at f0 and 450 uVrms from 0.1 MHz to 20 MHz, and
  making the two lag resistors noiseless in a copy gives 294 nV/rtHz, so their share is about
  195 nV/rtHz against 282 nV/rtHz before. That deck was a scratch run; bench/noise.sp now gives
  the same figures at every corner (doc/noise.rst).
- Attempt on the remaining share: 2.5 kOhm lag resistors (l = 9.6 um) with 995 fF and 953 fF
  MIM to keep the product with the gate capacitance. At tt the output noise fell from 352 to
  333 nV/rtHz at f0 and Q's error from 5.6 % to 4.9 % (`signoff sim signoff/alktrimbandpass.toml
  noise --corner tt --samples 0`, and the same for bandpass, extracted arrays). At fast_hot Q's
  error rose to 12.2 % and the gain's to 10.9 % against 10 % each, because the lag is now mostly
  MIM, which is 0.9x there, while the MOS lead capacitor on X_B that cancels it follows the gate
  oxide. The resistors stay at 5 kOhm.

DC offsets of V1 and V2 under mismatch
--------------------------------------

- Seen: under mismatch at slow_cold, V1 and V2 sat near 0.1 V from VCM at code 1, and the
  operating-point guard, set at 0.1 V, took that for the false equilibrium.
- Cause: V2 has no DC path, so any DC current into it flows back through Z_A, X_A and R1, and moves
  V1 by R1 times that current and V2 by R2 times it over K. An operating-point run of 12 mismatch
  seeds at slow_cold, code 1 (kit mismatch sections, seeds 1 to 12, schematic, a scratch deck that
  prints the device currents) split the current at V2 as follows:

  ======================================== ============ ============
  source of DC current into V2              sigma before sigma after
  ======================================== ============ ============
  Z_A against X_A, CCII mirror mismatch     1.85 uA      1.17 uA
  I0 source against sink, Y of B            0.76 uA      0.34 uA
  I0 source against sink, Y of the buffer   0.67 uA      0.29 uA
  ======================================== ============ ============

  The CCII also had a systematic Z/X error of 0.7 uA, from a reference cascode shorter than the
  output cascode, so P1 and P3 sat 21 mV apart in VSD. The I0 source and sink units were written
  with m=5, so each group shared one mismatch draw.
- Fix: matched units are separate instances (I0 source and sink units, the sink and bias units of
  dac_steer and bias). The CCII's reference cascodes copy the output cascodes (V1 at tt from -17 mV
  to -2 mV without mismatch). The CCII mirror units doubled in area (59 um^2 P, 78 um^2 N), with the
  gate-lag capacitors cut by the added gate capacitance. The I0 sink mirrors a five-unit replica
  of the source instead of one unit (20 uA more per tl_input, 60 uA in all). Over the same 12 seeds
  the worst offsets fell from 118 mV to 50 mV (V1) and from 139 mV to 84 mV (V2).
- With the final netlist, `signoff sim signoff/alktrimbandpass.toml bandpass --samples 30` (row
  q_tracking_mismatch, 30 samples at slow_cold) passed every sample. The Q error was 7.68 % at
  worst (sample 3). At code 1 the offsets had a sigma of 33.5 mV (V1) and 44.9 mV (V2), and the worst
  were -66.9 mV (V1, sample 18) and -86.7 mV (V2, sample 27). At code 7 V2's worst was -39.9 mV.
- The trim bench with the same 30 samples at slow_cold (run once through a temporary row with
  samples on trim.f0_error_pct, not kept because it takes about 100 CPU minutes) passed every
  sample and printed the same offsets. Every sample trimmed to code 5, and f0 after trim was within
  1.02 % at code 4 (sample 7) and 1.41 % at every code (sample 28) at the corner's own supply and
  temperature.
- What remains at V2 at code 1 is mostly the zero error of B's DAC, the same unit mismatch that
  sets K at code 1. It falls as 1/K.
- The guard now sits at 0.25 V: Y of B leaves its window 0.27 V below VCM at slow_cold, and the
  false equilibrium sits 0.5 V low. The bandpass and trim benches print the offset of V1, V2 and
  VOUT against VCM at every code (offset_v1_k1_mv and so on).

Ripple at the supply and temperature ends
-----------------------------------------

The ripple row was met at the three corners, but the ends of each process had not been run. The
aim is 40 dB at every end. The transient figures come from the psrr bench,
`signoff sim signoff/alktrimbandpass.toml psrr --corner tt,slow_cold,fast_hot --at vdd=3.0,3.6 --at temp=-40,105`.
The figures marked AC come from a small-signal run of VDD to VOUT at 1.94 MHz, code 4, at trim codes
16, 6 and 30, which agreed with the transient within 0.1 dB where both were run. The AC decks and the
split by block were diagnostic runs and are not kept in the project.

- Start, after the junction and cascode repairs (transient): every ff end missed 40 dB, worst
  36.0 dB at ff, -40 C, 3.0 V, and tt at -40 C and 3.0 V gave 39.9 dB. The offset repairs (larger
  CCII mirrors, five-unit sink replica) moved that end to 35.0 dB (AC). A split that gave each
  block its own supply showed there: A 7.6 mV/V, B 9.1 mV/V, the output buffer 5.9 mV/V (4.6 mV/V
  of it from M3's drain on VDD), and VCM 0.8 mV/V.
- Attempt 1, kept: the buffer's M3 drain goes through an NMOS cascode in its own isolbox, with its
  gate on VDD through 1 MOhm and 4 pF. The buffer's drain part fell from 4.6 mV/V to 0.25 mV/V and
  the worst end rose to 36.7 dB (AC). A 500 kOhm and 2 pF filter gave 36.9 dB but left 10 % of the
  ripple on the gate against 2.7 %. The larger filter was kept, because it removes the buffer's
  part where the smaller one only leans on the phase of the others.
- Attempt 2, dropped: B's XCz in dac_steer at 6 fF and at 30 fF. At 30 fF B's part fell to
  6.2 mV/V, but it turned in phase with A's and the sum rose from 13.8 mV/V to 14.8 mV/V.
- Attempt 3, kept: XCz in the CCII from 35 fF to 65 fF, chosen over all twelve ends. The worst end
  for 35, 45, 54, 63, 65 and 73 fF was 36.7, 38.0, 39.1, 40.4, 40.6 and 38.8 dB (AC). After the
  numerator lead xcl1 was cut from 0.24 pF to 0.19 pF (so that the peak sits at the zero-phase
  point again), the transient run gave 40.5 dB at ss, 105 C, 3.6 V and 40.6 dB at ff, -40 C,
  3.0 V as the two worst ends, and 47.6 dB, 54.2 dB and 57.3 dB at fast_hot, slow_cold and tt.
- Under mismatch the balance does not hold. The psrr bench with 10 samples at ff, -40 C, 3.0 V
  (a temporary row with samples and `at`, run once as
  `signoff sim CONFIG psrr --corner fast_hot --at vdd=3.0 --at temp=-40 --samples 10` and not kept,
  because it takes about 45 CPU minutes) gave 36.9 dB to 41.7 dB, sigma 1.6 dB, worst at sample 3.
  The limit of 34 dB holds in every sample, and the 40 dB aim does not. The AC split of two seeds
  showed B's part (7.8 mV/V to 9.5 mV/V) dominating. It comes from M3's drain,
  which follows VDD through the DAC's P reference, and a cascode there does not fit the X window at
  slow_cold (see above). This stays open.

CI time
-------

- Seen: with the extracted arrays and the new rows, a trim transient took about 85 s and a whole
  trim or psrr run 470 s to 560 s under a full load of 8 ngspice processes (`signoff run
  signoff/alktrimbandpass.toml`, stopped after 45 minutes). About 42 runs carry a trim, so the
  configuration needed close to an hour on 8 cores against the 30 minutes that CI aims at.
- Cause: every trim and ripple transient ran with 1 ns steps and 12 settling cycles, although the
  envelope time constant of the filter, Q/(pi f0), is about 0.6 cycles of the tone.
- Fix: 2 ns steps and 8 settling cycles for the trim tone, 2 ns steps for the ripple run. A single
  tone transient at tt, code 4, trim 15 (schematic, local netlists) read -0.027 deg with 1 ns
  steps and 12 cycles, -0.060 deg with 2 ns and 12 cycles, -0.060 deg with 2 ns and 8 cycles, and
  -0.189 deg with 4 ns and 8 cycles. One trim code moves the phase by about 3.7 deg, so 2 ns moves
  the trim by about 0.01 codes, and the run time fell from 73 s to 42 s.
- Result: the clean-clone run of `.ci/run` on commit 76cc331 spent 3030 s in the spec check of
  signoff/alktrimbandpass.toml, with `make crossings` and `make trim` sharing the machine for
  part of it. The 30 minutes are still missed. Every trim and ripple run at an `at` point
  repeats the same production trim of its process, and about 40 runs carry one.
- Second fix: the trim tone now settles 4 cycles and is measured over 4. The trim transients of
  the run on commit 76cc331, read again over those cycles, moved by 0.016 deg at most (0.004
  codes). The THD transient runs 16 cycles and reads the last 8, which moved no THD figure of
  that run by more than 0.001 dB against the last 16 of 40. The ripple transient keeps its 12 and
  8 cycles, because its output still rose by up to 0.05 dB between cycle 16 and cycle 20.
  Storing one trim per die for all its supply and temperature points would remove about two
  thirds of the trim transients, but benches share no results, so every run still trims its own
  die.
- Result: `.ci/run` on a clean clone of commit 546898a took 1437 s on 8 cores of an otherwise
  idle machine (spec check 1248 s, fault 138 s), within the 30 minutes. Against the run on commit 76cc331,
  only THD figures moved, by 0.001 dB, and the trim crossings (14.98, 4.81 and 28.74 at the
  three corners) are unchanged.
- Seen again: with the model, noise and code-change benches and the trim-bus fault, `.ci/run` on
  a clean clone of commit d907fc8 took 1822 s, 22 s over the 30 minutes (spec check 1466 s,
  faults 285 s). The spec check used 11,469 CPU seconds over 8 cores with almost no idle time.
- Cause: every AC analysis in ngspice solves its own operating point, so the decks that wrote an
  operating point before each AC sweep (the bandpass bench and every response sweep of the trim,
  psrr and model benches) solved two per code. Each one goes through gmin stepping (noopiter),
  about 3.7 s at tt, a third to a half of those runs.
- Fix: the option keepopinfo makes ngspice write the AC's own operating point as a plot, and the
  decks write that plot (setplot previous) in place of a second solution. The operating-point
  guard now also fails a plot that is not an operating point. At tt the bandpass, noise, model and
  trim benches gave the same figures to the printed digits as before, and the bandpass bench's
  offsets at every code were the same.
- Result: `.ci/run` on a clean clone of commit 027072f took 1421 s (spec check 1112 s, faults
  251 s), and every row figure equals the run of d907fc8.
- The same check on commit 46d91e5, which changes documents only, took 1690 s (spec check
  1292 s), so the time spreads by about 20 % from run to run on this machine and the margin under
  the 30 minutes is about 2 minutes at the slow end.

Filter model
------------

The model and its bench are described in doc/model.rst. Its figures come from
``signoff sim signoff/alktrimbandpass.toml model --corner CORNER --samples 0`` with the mirror
arrays extracted.

- Seen: the first model bench held every block fixture in one deck, and its operating point alone
  took 25 s at tt (1495 iterations for 17,398 equations), three times per supply and temperature
  point, because ngspice solves the operating point again before each AC analysis.
- Cause: gmin stepping over many fixtures at once needs more iterations than the hardest fixture
  alone, and each iteration costs the whole matrix.
- Fix: one deck for each DCCCII fixture, one for the plain CCII, the output stage, the banks and
  the passives together, and a single AC run of three points in each. The block fits of one point
  take about 13 s at tt. The DCCCII's Z admittance is run at codes 0 and 4 only; a run at codes 1,
  2 and 4 (local schematic netlists, tt) gave bit conductances of 0.293, 0.586 and 1.173 uS, within
  0.1 % of their weights, and bit capacitances of 3.0, 7.4 and 20.3 fF on a 7.6 pF node.
- Seen: the first yield run at tt found trim codes from 10 to 22 over 2000 dies.
- Cause: the kit's rppd width mismatch was read from the line ``nsmm_w=1`` instead of ``smm_w``,
  which gave R1 and R2 a sigma of 4 % instead of 0.094 %.
- Fix: the kit parameters are matched at the start of their own line. The trim codes now span 15 to
  16 at tt over 10,000 dies.

- Seen: the first model gave Q and the gain at f0 3.9 % below the transistors' at code 7 at tt and
  6 % below at fast_hot, with f0 within 0.5 %.
- Cause: the X voltage of each conveyor lags its Y by about 0.6 ns (phase of X against Y at
  1.94 MHz in the Y drive run, once the X node's RC is taken out). In B that lag adds to the loop's
  delay, and the model had none.
- Fix: a follower delay on each conveyor. The shortfall at code 7 fell to 1.5 % (tt), 1.0 %
  (slow_cold) and 2.7 % (fast_hot), and f0_error_pct moved by 0.02 % at most.

f0 drifted over temperature after the trim
------------------------------------------

The stretch row trim_yield asks for at least 99 % of dies within 2 % of 0.97 MHz sqrt(code) at every
code, supply and temperature point, after a trim at 3.3 V and 27 C. Its figure comes from the model
bench (doc/model.rst), and every figure below is a model figure on the schematic netlists unless
it says otherwise.

- Seen: 41.15 % (tt), 6.36 % (slow_cold) and 40.08 % (fast_hot) on commit e27ef43 (extracted
  arrays). Every die was within 2 % at the trim point, and f0 at code 4 fell by about 3 % from
  -40 C to 105 C after the trim at every corner.
- Cause: rppd's tc1 of +170 ppm/K moves R by 2.5 % over the range and rX adds about 0.6 %, both in
  the same direction.
- Attempt 1, an rhigh segment (tc1 -2300 ppm/K) in series with each resistor, sized so that R + Rh +
  rX has no slope at 27 C at the middle of the resistor corners: 2 um x 2.47 um, 1.83 kOhm at tt,
  leaving -29 ppm/K of R' at res_wcs and +29 ppm/K at res_bcs (ngspice, the resistors alone, with rX
  from the rx bench at -40 C, 27 C and 105 C). Every capacitor of C1 and C2 and both compensation capacitors
  shrank by 0.918 with R'. ``python3 -m alktrim.modelbench --corner CORNER --dies 2000`` on commit
  20d5a61 gave 100.00 % (tt), 94.60 % (slow_cold) and 100.00 % (fast_hot). At slow_cold the dies lost
  were at 3.0 V and -40 C, where the drift band of the nominal die ran from -0.64 % to -0.50 %, and
  one trim code there is 2.0 % of f0 against 1.3 % at fast_hot.
- Attempt 2, the same network with the tester's last rounding step aimed at the centre of the
  nominal die's drift band (-0.11 codes at slow_cold, -0.10 at tt, -0.16 at fast_hot, the search's
  aim table set to these points on the same commit): 98.70 % at slow_cold with 2,000 dies. Half of
  one 2.0 % code and half of the drift band, widened by the die-to-die rhigh ratio and the K
  mismatch, still came to more than 2 % for about 1 % of the dies.
- Attempt 3, kept: rhigh at 2 um x 2.34 um (1.74 kOhm at tt), so that R' has no slope between
  res_typ and res_wcs (+6.5 ppm/K at tt, -18.7 ppm/K at res_wcs, +37.6 ppm/K at res_bcs), which
  gives the slow corner, with its larger trim code, the smaller drift, and the aim taken from the
  drift band that holds all but 1 % of the dies at each side. ``signoff sim
  signoff/alktrimbandpass.toml model --corner CORNER --samples 0 --schematic`` (10,000 dies) gave
  100 % (tt), 99.46 % (slow_cold) and 99.73 % (fast_hot) on commit be195d5, and 100.00 %, 99.42 % and
  99.75 % on commit ea46416 with the compensation capacitor below.
- Seen with attempt 3: q_tracking at fast_hot read 9.90 % against 10 % (bandpass bench, schematic,
  be195d5), up from 7.67 % before the network (commit 520eab8, same bench).
- Cause: the compensation capacitor xcl2 had shrunk by 8.2 % with R' at tt, but with the 2.34 um segment R2
  grows by only 7.2 % at res_bcs, and f0 at trim 16 at fast_hot rose by 3.3 %, so its phase advance fell
  short at fast_hot. With xcl2 back at 44.4 um, Q's error moved to 5.97 % (fast_hot) and 9.53 % (slow_cold).
- Fix: xcl2 at 42.3 um, between the two, gave q_tracking of 8.25 % (slow_cold) and 8.19 %
  (fast_hot), and inband_gain of 8.29 % and 6.97 % (bandpass bench, schematic, ea46416).

These figures of the row are model figures on the schematic netlists, from before the passive
network was drawn. The yield rests on the model's drift with supply and temperature, whose f0 agrees
with the transistors' within 0.5 % at every code. The figures on the drawn network follow.

The model read the drawn banks as a sum of their bits
-----------------------------------------------------

- Seen: with the drawn network in place (commit 96db0a4, model bench at tt, extracted network and
  arrays), trim_yield fell to 97.26 % at tt, and only 99.20 % of the dies were within 2 % even at
  3.3 V and 27 C. The model's nominal die crossed zero phase at trim code 14.49, while the trim
  bench on the same netlists found 15.25 for the transistors, although the two agreed on f0 at trim
  16 within 0.22 %.
- Cause: the model built each bank from code 0 and each bit alone. The extracted banks were not
  binary (see the next note), and C at code 15 stood 133 fF (C1) and 132 fF (C2) below the sum of
  its bits, so the model put the crossing 0.8 code low and its dies were trimmed one code off.
- Fix, in the model: each bank is read at code 0, at each bit and at each pair of bits (16 codes),
  and the coupling of every pair is added wherever both bits are on. A capacitance network of
  switched nets is exactly pairwise, and on the extracted network of 96db0a4 the pairs rebuilt all
  32 codes within 0.33 fF. The crossing moved to 15.46 and trim_yield to 100.00 % at tt (commit
  985d1c0, extracted). At slow_cold the same model gave 98.81 % and at fast_hot 99.98 %, with one
  code's step at the crossing of 1.92 % at tt, 0.3 % more than on the schematic, from the larger
  step at code 15 to 16.
- Fix, in the layout: the next note. With both banks binary (commit c11404e) and the trim aim table
  taken from these extracted runs, the model bench gave 99.99 % (tt), 99.15 % (slow_cold) and
  99.95 % (fast_hot), extracted, on commit fcc7b21.

The passive network lost its upper trim span
---------------------------------------------

- Seen: the first drawn network, with the sizes of the rhigh sizing (unit 8.95 um, two plates of
  38.49 um a bank), gave an upper span of C1 of 23.6 % at tt and 23.3 % at fast_hot in the span
  bench on the extracted network, against 25 %. The schematic of the same cell gave 26.2 % at tt.
- Cause: the bit-3 tracks ran under bit-4 plates and the bit-4 tracks under bit-3 plates, 55 fF
  from bit 3 to bit 4 in each bank. That coupling counts at trim 16, where bit 4 is on and bit 3
  is held at the top plate, and not at trim 31. With the bottom-plate wiring to VSS and about
  90 fF of top-plate wiring, C(16) rose by 0.25 pF and C(31) - C(16) fell by about 0.13 pF.
- Fix: bit 4 alone in the outer A and B columns, 0.8 um between the Metal3 bit buses, the unit
  raised to 9.1 um (3 % more capacitance) and the fixed plates cut to 37.44 um, so that C(16)
  sits where the sizing put it. The span bench on commit 619865d gave 26.3 % (tt), 26.5 %
  (slow_cold) and 26.1 % (fast_hot), extracted.


The extracted trim banks were not binary
----------------------------------------

- Seen: on commit 96db0a4 the extracted network at tt, read at all 32 trim codes, gave steps from
  0.815 to 1.21 lsb in C1 and from 0.805 to 1.22 lsb in C2, and C at some codes stood up to 147 fF
  (C1) and 156 fF (C2) away from C(0) plus the increments of its bits taken one at a time, about
  1.2 lsb of 122 fF.
- Cause: the bottom-plate nets of different bits were coupled by 73 fF in all in each bank (27 fF
  between bits 2 and 3), and such a coupling counts only while one of the two bits is on. The
  Metal4 tracks of bits 0 to 3 ran side by side under the inner columns and under the plates of
  other bits, and the five Metal3 bit buses ran beside each other over the whole array. The buses
  on VSS also weighed most on the smallest bits.
- Fix: bits 0 to 3 leave their plates on Metal5 stubs into three channels between the columns,
  where their Metal3 tracks run under no plate between shield lines, and the shields alternate VSS
  and the bank's top plate. Each bit bus is only as long as its tracks and switch need, with a
  shield line between neighbouring buses. On commit c11404e (extracted, tt) the steps lie between
  0.978 and 1.044 lsb in C1 and between 0.964 and 1.056 lsb in C2, the superposition error is at
  most 10.8 fF and 12.7 fF, and the couplings between bits add up to 5.4 fF and 6.4 fF. C(16) moved
  by +0.4 % and +0.8 %, and trim_span rose to 26.5 % (fast_hot).


Bit 3 slowed the mirror and Q ran away at codes 8 to 15
-------------------------------------------------------

- Seen: with the 16-unit bit 3 added to the 3-bit steering (commit 6449d8e, schematic, trim 16),
  the bandpass bench gave a worst |Q/sqrt(code) - 1| of 11.5 % over codes 1 to 7 at tt, against
  6.2 % before. With the unselected groups switched off and codes 1 to 15 walked, code 15 stood at
  +49 % (tt) and +222 % (fast_hot).
- Cause: the reference gate lines now carry 34 units, and an off unit sits in triode with its
  drain at the rail, which loads the gate 1.24 (P) and 1.27 (N) times as much as a unit in
  saturation (AC at tt: 168 fF against 135 fF, 162 fF against 128 fF). B's loop delay grew to
  about 7.3 ns at tt, changed with the code, and the delay left after a fixed lead grows as K. At
  fast_hot the loop came near to losing its damping at code 15.
- Fix: a lead that follows the code and one that follows the corner. Each bit has a cap_cmim from
  the reference cascode source to a node that a small switch ties to the rail while the bit is
  off, which takes out the extra load of the off units (B's delay at tt 7.31, 7.29, 7.30 and
  7.28 ns at codes 1, 7, 8 and 15, against 8.15, 7.74, 7.68 and 7.20 ns without it). The CCII's
  gate lag became rhigh (4.1 kOhm, 2.1 pF), whose resistance falls 2.3 times from slow_cold to
  fast_hot while B's mirror slows, and part of the phase advance moved onto a 0.39 pF cap_cmim across R1 with
  xcl2 raised to 0.655 pF. Sixteen combinations were simulated on the way (worst Q / gain error in
  % at tt, slow_cold, fast_hot, codes 1 to 15, schematic): xcl2 at 0.71 pF with a 2.5 kOhm rhigh
  lag gave 39 / 38, 35 / 32, 94 / 91; xcl2 at 0.87 pF gave 7.2 / 7.4, 5.2 / 6.1, 24.5 / 25.0; a
  4 kOhm lag with 0.52 pF across R1 and xcl2 at 0.33 pF gave 28.5 / 29.3, 26 / 24, 71 / 72; the
  committed set (commit f53b515) gives 6.55 / 8.06, 2.38 / 5.69, 7.10 / 7.79.
- Left: the corner tracking leans on rhigh's corner following the MOS corner, so the crossings of
  slow transistors with fast passives and the reverse are where it is weakest.


Near-square array units tripled the simulation time
---------------------------------------------------

- Seen: the 4-bit arrays drawn as 8 x 8 grids of near-square units (P in 8 fingers of 6.25 um, N
  in 4 of 7 um, commit 6a3b11a) passed their own sign-off (array_ratio 2.91 %), but the bandpass
  bench at tt (15 codes) took 167 s with them extracted against 54 s with the schematic arrays.
- Cause: Magic extracts one device per finger, so the two arrays simulated as 768 PSP instances
  (half of them shorted dummies) against 144 for the 3-bit arrays. The same run with the dummies
  taken out of the extracted netlist by hand took 104 s, about 0.14 s of that bench per device.
- Fix: two-finger units again, in an 18 x 4 grid with a 40-unit dummy ring and the 32 active units
  in a 16 x 2 block (commit 36cc5d7). Each array is within 2:1 (P 89.8 x 130.8 um, N 110.4 x
  85.8 um) and extracts as 144 devices. The quadratic gradient error of the plan (doc/gradient.rst)
  is 0.024 % to 0.036 % at codes 2 to 15, against 0.004 % to 0.006 % for the 8 x 8 plan and up to
  0.084 % for the 3-bit plan.


The N bit-0 ratio of the arrays exceeds 3 %
-------------------------------------------

- Seen: signoff run signoff/dac_arrays.toml on the 18 x 4 arrays gave array_ratio 4.00 % at
  slow_cold, sample 16 (N bit 0 at 1.040), with four of the 90 values over 3 %.
- Cause: bit 0 has two units against the two-unit reference, so its ratio carries the whole
  mismatch of a unit. 200 samples at slow_cold give the N bit-0 ratio a sigma of 1.09 % and a mean
  0.5 % high, so the worst of 30 samples exceeds 3 % about one run in three. The mean came from the
  drain voltages: the Z-side N cascodes hold their sources 19 mV higher than the reference
  cascode does, because their drains sit at V1 and its drain at XN.
- Attempts: the bench at the 4-bit circuit's own drain voltages and 84 uA gave 4.09 %; N cascodes
  of 1 um in place of 0.45 um brought the drain offset to 8 mV but raised the Q error at fast_hot
  to 22.6 %, so they were taken back; reference cascodes 44 % (N) and 9 % wider than the Z-side
  ones, which put both drains within 1 mV at tt, gave 3.83 %, with the Q rows unchanged
  (6.74 % and 8.04 % worst). The row stays open in signoff/pending. A larger N unit closes it, and
  the Q compensation of codes 8 to 15 has to be tuned again with it.


Estimated wiring inside a drawn cell fails its LVS
--------------------------------------------------

- Seen: the integrator's include gives f0 3.17 % above the signed-off filter at code 4 and trim 16
  (views bench at tt, commit b1275ec with the views bench added). With the passive network's
  extracted wiring written into its schematic as cparasitic (28 loads) the gap fell to 0.10 %, but
  `signoff run signoff/rc_network.toml --only lvs` failed: "the schematic holds ideal elements,
  which can't be drawn".
- Cause: signoff's lvs refuses any element that cannot be drawn, before netgen reads the netlist,
  so the kit's netgen set-up never sees the cparasitic. Loads at V1 and V2 alone, which could sit
  outside the cell, left a 1.30 % gap, because most of the wiring is on the bottom-plate nets
  inside the banks.
- Fix: the schematic stays free of loads, and `make include` writes
  build/alktrimbandpass_extracted.inc, the macro with its drawn cells as signoff extracts them.
  The views row still compares the committed include (schematic view) and stays open.


The kdac bench read K low
-------------------------

- Seen: with 300 ns slots K read about 0.2 % below operating points at +-10 uA into X (1.002415 at
  code 1 up to 15.0362 at code 15, tt, schematic), and 150 ns slots gave 8.546 at code 8.
- Cause: the Z current settles with a tail of about 0.3 % over 0.45 us after every X or code edge.
- Fix: 4 us slots with a 20 ns step, within 0.02 % of the operating points at tt (6 us gave
  0.005 %). Operating points alone cost about 5 s each on this circuit, so 38 of them would take
  longer than the 19-slot transient.


Ripple at the hot end of the slow process
-----------------------------------------

- Seen: the signoff run of commit a49aa99 (extracted arrays and network, estimated top-level
  wires) gave ripple_ends 33.51 dB against 34 dB at the slow process at 105 C and 3.6 V, after
  one trim at 3.3 V and 27 C (40.7, 39.5, 38.2 and 37.6 dB at the ends of tt, 42.1 dB worst at
  fast_hot). ripple_rejection itself held 36.9 dB at slow_cold, and ripple_mismatch 39.3 dB.
- Cause: bit 3 adds 16 P cascode units whose drains stay on Z at every code, and the extracted
  P array adds drain wiring to VDD. XCz, the capacitive copy of that current into XN, was sized
  at 30 fF on the schematic (15 fF gave 36.8 dB, 30 fF 39.5 dB and 45 fF 36.6 dB at slow_cold's
  own point). The hot ends of the slow process lose a further 2.5 dB that XCz does not reach.
- Attempts (psrr_ends at slow_cold, extracted): XCz 20 fF gave 32.86 dB worst, 30 fF 33.51 dB,
  40 fF 33.35 dB, each worst at 105 C and 3.6 V. The row stays open in signoff/pending; the next
  step is a per-path breakdown at that end (VCM, the DIBL of M3, the I0 imbalance), which was not
  run.


The trim yield at slow_cold
---------------------------

- Seen: with the model carrying the four-bit circuit (lead across R1, the CCII's rhigh gate lag,
  B's delay per code), the model bench gave trim_yield 77.53 % at slow_cold against 99 %, and
  99.91 % and 99.87 % at tt and fast_hot (runs of branch model2 on commit b82ea5e, extracted).
- Cause: the model's drift band of f0 over supply, temperature and code at slow_cold runs from
  -2.24 % to +0.90 % of the target, 3.1 % wide, while one trim code is 2.03 % there. The share
  within 2 % is lowest at the trim point (89.95 %) and at the hot, high-supply end (85.93 %).
- Attempts: the tester's aim table re-centred on the model's band at each corner (commit b70bafc:
  -0.33, -0.19 and -0.20 codes at slow_cold, tt and fast_hot) gave 81.99 %, 99.70 % and 99.64 %.
  The stretch row stays open in signoff/pending. The band at the trim point alone (-0.81 % to
  +0.73 %) is K mismatch; the rest is drift that the 4-bit compensation added and that has not
  been broken down yet.


A CI run timed out on the idd bench
-----------------------------------

- Seen: the clean-clone CI run of commit 22e7cf8 ended SIGNOFF FAIL: idd at fast_hot had not
  finished after its 2 minutes, and the spec check gave no figure for
  supply_current_code15_highest. Every other row gave its figure as in the run of commit 0dad937.
- Cause: the machine ran every bench about 1.9 times slower than in the run of commit 1a82d53
  (454 against 233 CPU minutes in ``make runtime``, with the same benches), and idd's 2 minutes
  were under four times its CPU time at tt (0.8 minutes a run). bandpass and codestep used over
  80 % of their budgets in the same run.
- Fix: each bench's ``minutes`` is at least twice its longest run in that slow run (idd 5,
  bandpass 9, codestep 5, kdac 3, trim 18, psrr 16, psrr_mismatch 13, psrr_ends 22, thd 5,
  startup 3, interface 12). No row, corner or sample changed.
