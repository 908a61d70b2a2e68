# twill-preamp

twill-preamp is the microphone preamplifier of a hearing-aid sound processor on IHP SG13G2. It is a fully differential, capacitively coupled amplifier with four gains (0, 3.5, 6 and 15.6 dB) set by two pins, a 40 Hz high-pass corner and a 20 kHz audio band, and it drives the 2 pF per side capacitor array of a 10-bit SAR ADC with 0.9 Vpp differential full scale.

The high-pass corner is set by a tracking pseudo-resistor. Each of its 24 balanced NMOS pairs per side has a replica whose source sits on a buffered copy of the pair's middle node, so the gate follows the source over the whole swing and the resistance stays 2 N UT / Iu. The tuning current sets Iu, and the gain pins switch unit legs of its mirror in the ratio 6:4:3:1 together with the feedback capacitors, so R Cf and the corner are the same at every gain.

## Block diagram

```
            Cin = 12 Cu                       ota                      to ADC
 INP --||-------------- sumn --+-------- inp        outp --+------------ OUTP (2 pF)
                               |                           |
 INN --||-------------- sump --|--+----- inm        outn --|--+--------- OUTN (2 pF)
                               |  |      cmfb <- cmfb <----+--+  (Rs sense, VCM_REF = 0.366 VDD)
                               |  +-- capbank: Cf groups A, B, C with NMOS switches --+ OUTP
                               +----- capbank: the same on the other side ------------+ OUTN
                               |  +-- prtrack: 24 tracking pairs from OUTP to sump
                               +----- prtrack: 24 tracking pairs from OUTN to sumn
 G0, G1 -> capbank decoder (g0b, g1b) -> switches of groups B, C and the legs in prtrack
 ITUNE  -> prtrack tuning mirror (6 legs of ITUNE/6) -> every pair's replica current
 IBIAS  -> ota and cmfb bias
```

Cu = 7.5 pF (cap_cmim), so Cin is 90 pF per side. OUTP - OUTN follows INP - INN with the gain of the code:

| G1 G0 | Gain | Cf | Tuning legs |
|---|---|---|---|
| 0 0 | 0 dB (12/12) | 12 Cu | 6 |
| 0 1 | 3.52 dB (12/8) | 8 Cu | 4 |
| 1 0 | 6.02 dB (12/6) | 6 Cu | 3 |
| 1 1 | 15.56 dB (12/2) | 2 Cu | 1 |

| Pin | Use |
|---|---|
| INP, INN | microphone, through the input capacitors |
| OUTP, OUTN | to the ADC, 0.9 Vpp differential full scale about 0.366 VDD |
| G0, G1 | gain code, CMOS levels; a floating pin reads low |
| IBIAS | 5 uA sunk from VDD, bias of the OTA and CMFB |
| ITUNE | 0.5 uA sunk from VDD, sets the pseudo-resistors and so the 40 Hz corner |
| VDD, VSS | 1.14 to 1.32 V supply |

Without ITUNE the chains lose their bias and the summing nodes their DC path. A gain change under signal leaves a step at the output, because the summing node shares its charge with the group that joins or leaves. The step decays with the high-pass time constant (about 4 ms), so we allow 25 ms after a code change before measuring.

## Layout

The OTA, the CMFB, the tracking pseudo-resistor and the baseline pseudo-resistor are drawn by short KLayout scripts in `layout/`, one a block, from the kit's PCells (`make layout` writes `build/layout/CELL.gds`). Devices stand in rows, each row's nets on Metal2 tracks below it, with Metal3 spines at the right joining a net's tracks across rows. The matching each block needs is drawn in its script:

- OTA: the input pair in common-centroid ABBA order of two-finger units with a dummy at each end, in one well tied to the tail; the folding sinks and the top sources of the two sides interleaved unit by unit.
- CMFB: the two sense legs and the reference replica leg in common-centroid order, the error pair in ABBA order with dummies, the diode loads interleaved.
- Baseline: one two-finger PMOS a side whose shared middle diffusion is the pair's middle node.

Each drawn block has a configuration of kind analog of its own (`signoff/ota.toml` and so on) for drc, lvs, extraction and one row on the block alone, and `signoff/preamp.toml` simulates its extraction in every row. The extraction is Magic's, with the parallel fingers of each device joined again by `layout/fingers.py` and every wiring capacitance kept. The cap bank stays a schematic with estimated wire loads. `doc/layout_CELL.png` shows each block, written by `doc/layout_pictures.py` (`make pictures`).

## Results

<!-- results: written by doc/results_table.py -->
Figures from `signoff run signoff/preamp.toml at commit c9b7432, 2026-12-20`, all simulated on the schematic netlists. A range gives the least and greatest of several values (mismatch samples, codes or instances).

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|---|
| thd100_g0 | max -60 | -79.8 | -76.8 | -90.41 | -83.68 | dB |
| thd100_stretch | max -70 (stretch) | -79.8 | -76.8 | -90.41 | -83.68 | dB |
| thd1k_g0 | max -66 | -95.82 | -92.73 | -92.89 | -100.4 | dB |
| thd1k_g15p6 | max -66 | -95.1 | -91.78 | -90.97 | -97.74 | dB |
| noise_g15p6 | max 10 | 8.171 | 7.893 | 9.073 | 9.509 | uVrms |
| noise_stretch | max 6 (stretch) | 8.171 | 7.893 | 9.073 | 9.509 | uVrms |
| gain_g0 | min -0.3 max 0.3 | -0.003383 | -0.001528 | -0.001836 | -0.007856 | dB |
| gain_g3p5 | min 3.2218 max 3.8218 | 3.522 | 3.524 | 3.523 | 3.517 | dB |
| gain_g6 | min 5.7206 max 6.3206 | 6.024 | 6.026 | 6.025 | 6.018 | dB |
| gain_g15p6 | min 15.263 max 15.863 | 15.59 | 15.59 | 15.59 | 15.58 | dB |
| hp_g0 | min 20 max 80 | 40.28 | 36.01 | 31.13 | 46.92 | Hz |
| hp_g3p5 | min 20 max 80 | 40.21 | 35.76 | 31.05 | 46.75 | Hz |
| hp_g6 | min 20 max 80 | 39.94 | 35.35 | 30.81 | 46.5 | Hz |
| hp_g15p6 | min 20 max 80 | 39.07 | 33.77 | 29.87 | 45.67 | Hz |
| hp_g0_mismatch | min 20 max 80 | 37.27 to 43.29 |  |  |  | Hz |
| hp_g3p5_mismatch | min 20 max 80 | 38.74 to 43.22 |  |  |  | Hz |
| hp_g6_mismatch | min 20 max 80 | 37.98 to 42.68 |  |  |  | Hz |
| hp_g15p6_mismatch | min 20 max 80 | 36.27 to 42.53 |  |  |  | Hz |
| bw_g15p6 | min 200000 | 447.5 | 433.8 | 346.3 | 455.1 | kHz |
| power | max 200 | 88.1 |  |  |  | uW |
| thd100_baseline | printed (stretch) | -21.05 |  |  |  | dB |
| function_typ | max 0.5 | 0.02779 |  |  |  | dB |
| function | max 0.5 | 0.02779 | 0.03115 | 0.02629 | 0.01647 | dB |
| output_cm | min 0.4 max 0.5 | 0.439 | 0.4172 | 0.4171 | 0.4826 | V |
| stability_diff | max 10 | 0.5921 | 0.5162 | 0.423 | 0.7112 | % |
| stability_cm | max 10 | 0.09114 to 0.2716 | 0.009622 to 0.2655 | 0.5178 to 0.7018 | 0.1524 to 0.2735 | % |
| startup | max 0.1 | 0.01303 | 0.000101 | 9.002e-05 | 0.02326 | s |
| prtrack_loop | max 10 | 2.912 | 2.308 | 2.747 | 5.988 | % |
| prtrack_saturation | min 4 | 7.508 to 7.833 | 4.375 to 6.32 | 4.986 to 6.582 | 4.86 to 4.924 | UT |
| ota_gain | min 64 | 68.55 | 69.18 | 66.19 | 66.75 | dB |
| booster_pm | min 45 | 55.56 | 55.7 | 56.86 | 56.32 | deg |
| output_cm_rest | min 0.4 max 0.5 | 0.4367 to 0.4409 |  |  |  | V |

The corners, from `signoff/corners.toml`:

| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| typ | tt | 1.2 | 27 | typ | typ |
| slow_cold | ss | 1.14 | 0 | wcs | wcs |
| slow_hot | ss | 1.14 | 70 | wcs | wcs |
| fast_hot | ff | 1.32 | 70 | bcs | bcs |
<!-- end of results -->

Row model_thd100 (the model against the transistors) has no figure yet, because the model is not built. It stands in `signoff/pending` with every other part not built yet: the layouts and their extraction, the model, two planted faults and the datasheet. The baseline row prints the conventional two-transistor pseudo-resistor of equal nominal resistance in the same circuit, which the tracking chain improves on by about 57 dB at 100 Hz.

## Commands

```
make          # sets up and runs every bench of the specification at the typical corner
make check    # sets up, runs the tests and the whole sign-off, then prints signoff/pending
```

`make check` is what CI runs (`.ci/run`). It signs off two configurations: `signoff/preamp.toml` holds every row of the specification at the locked corners and the project's own rows, and `signoff/crossed.toml` reruns the short benches at the crossings of the specification's ranges that bound a block harder than the locked corners do (sf and ff at 1.14 V and 70 C, sf and ss at 1.32 V and 0 C). It needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which the project needs as a tool and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `ota`, `cmfb`, `prtrack`, `capbank`, `pr_baseline`, and the top levels `preamp` and `preamp_baseline` around one shared `amplifier` |
| `benches/` | ngspice testbenches, one for each row of the specification, and block benches |
| `twill/` | measurements on what the benches write (THD, corners, noise, power, overshoot, settling) |
| `signoff/` | the sign-off configurations, the locked limits and corners, and the open items |
| `tests/` | pytest tests of the measurements, their inputs and the planted faults |
| `doc/` | design review table and design failure notes |
