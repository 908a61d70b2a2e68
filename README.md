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
                               |  +-- capbank: Cf group A wired, B and C switched -----+ OUTP
                               +----- capbank: the same on the other side ------------+ OUTN
                               |  +-- prtrack: 24 tracking pairs from OUTP to sump
                               +----- prtrack: 24 tracking pairs from OUTN to sumn
 G0, G1 -> capbank decoder (g0b, g1b) -> state bits of groups B, C and the legs in prtrack
 ITUNE  -> prtrack tuning mirror (6 legs of ITUNE/6) -> every pair's replica current
 IBIAS  -> ota and cmfb bias
```

## Results

<!-- results: written by doc/results_table.py -->
Figures from `signoff run signoff/preamp.toml at commit bd25530, 2026-12-21`, simulated on the extracted layouts of the OTA, the CMFB and both pseudo-resistor networks (Magic, fingers joined), with the cap bank as a schematic with estimated wire loads, except the model rows, which come from bench model, and the gain sequencer's rows, which come from its RTL in Icarus and its routed block. A range gives the least and greatest of several values (mismatch samples, codes or instances).

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|---|
| thd100_g0 | max -60 | -79.81 | -76.79 | -90.52 | -83.9 | dB |
| thd100_stretch | max -70 (stretch) | -79.81 | -76.79 | -90.52 | -83.9 | dB |
| thd1k_g0 | max -66 | -95.84 | -92.62 | -92.75 | -100.5 | dB |
| thd1k_g15p6 | max -66 | -94.57 | -91.53 | -90.78 | -98.7 | dB |
| noise_g15p6 | max 10 | 8.066 | 7.867 | 9.093 | 9.114 | uVrms |
| noise_stretch | max 6 (stretch) | 8.066 | 7.867 | 9.093 | 9.114 | uVrms |
| gain_g0 | min -0.3 max 0.3 | -0.003035 | -0.00129 | -0.001554 | -0.008109 | dB |
| gain_g3p5 | min 3.2218 max 3.8218 | 3.522 | 3.524 | 3.523 | 3.517 | dB |
| gain_g6 | min 5.7206 max 6.3206 | 6.025 | 6.026 | 6.025 | 6.019 | dB |
| gain_g15p6 | min 15.263 max 15.863 | 15.59 | 15.6 | 15.59 | 15.59 | dB |
| hp_g0 | min 20 max 80 | 40.3 | 36.05 | 31.14 | 46.93 | Hz |
| hp_g3p5 | min 20 max 80 | 40.23 | 35.8 | 31.07 | 46.77 | Hz |
| hp_g6 | min 20 max 80 | 39.99 | 35.4 | 30.84 | 46.53 | Hz |
| hp_g15p6 | min 20 max 80 | 39.15 | 33.85 | 29.92 | 45.77 | Hz |
| hp_g0_mismatch | min 20 max 80 | 37.85 to 42.3 |  |  |  | Hz |
| hp_g3p5_mismatch | min 20 max 80 | 38.62 to 42.42 |  |  |  | Hz |
| hp_g6_mismatch | min 20 max 80 | 37.04 to 41.01 |  |  |  | Hz |
| hp_g15p6_mismatch | min 20 max 80 | 36.52 to 42.02 |  |  |  | Hz |
| bw_g15p6 | min 200000 | 436.7 | 425.2 | 335.4 | 441.4 | kHz |
| power | max 200 | 88.11 |  |  |  | uW |
| thd100_baseline | printed (stretch) | -21.04 |  |  |  | dB |
| model_thd100 | max 3 | 0.1094 | 0.07886 | 0.8025 | 0.06635 | dB |
| function_typ | max 0.5 | 0.03062 |  |  |  | dB |
| function | max 0.5 | 0.03062 | 0.03259 | 0.02795 | 0.02186 | dB |
| output_cm | min 0.4 max 0.5 | 0.439 | 0.4172 | 0.4171 | 0.4826 | V |
| stability_diff | max 10 | 0.5861 | 0.513 | 0.4323 | 0.7014 | % |
| stability_cm | max 10 | 0.04596 to 0.2584 | 0.04001 to 0.2538 | 0.5271 to 0.7205 | 0.1135 to 0.2571 | % |
| startup | max 0.1 | 0.002444 | 0.0001034 | 9.308e-05 | 0.01518 | s |
| prtrack_loop | max 10 | 2.341 | 1.832 | 1.941 | 4.991 | % |
| prtrack_saturation | min 4 | 7.507 to 7.822 | 4.374 to 6.318 | 4.985 to 6.582 | 4.602 to 4.643 | UT |
| prtrack_legs | max 6.6 | 9.85e+04 | 8.143e+04 | 7.131e+04 | 1.058e+05 | fC |
| prtrack_legs_overshoot | printed (stretch) | 688.6 | 696.2 | 654.1 | 694.5 | mV |
| bbm_gap | min 5 | 61.55 | 75.44 | 75.98 | 49.15 | ns |
| cross_delay_min | min 0.1 | 0.5305 | 0.6469 | 0.7382 | 0.4309 | us |
| cross_delay_max | max 2 | 0.5305 | 0.647 | 0.7383 | 0.431 | us |
| cross_after_join | min 0 | 348.4 | 424.6 | 514.3 | 283.8 | ns |
| ron_b | max 520 | 227.9 | 416.7 | 354.9 | 145.7 | ohm |
| ron_c | max 350 | 148.6 | 275.3 | 233.1 | 93.83 | ohm |
| ron_c_aim | max 200 (stretch) | 148.6 | 275.3 | 233.1 | 93.83 | ohm |
| sum_gate_current | printed (stretch) | 56.71 | 8.209 | 9.93 | 528.5 | pA |
| park_leak_low | printed (stretch) | 2.569 | 0.291 | 2.047 | 31.73 | pA |
| park_leak_high | printed (stretch) | 2.569 | 0.291 | 2.047 | 31.73 | pA |
| park_leak_diff | printed (stretch) | 4e-05 | 0 | 2e-05 | 0.0048 | pA |
| park_leak_diff_mismatch | printed (stretch) |  |  |  | 0.5999 to 1.457 | pA |
| gainseq_failures | max 0 | 0 |  |  |  |  |
| gainseq_cycles | min 20000 | 4e+04 |  |  |  |  |
| gainseq_reset | max 0 | 0 |  |  |  |  |
| gainseq_setup_slow | min 0 | 798.3 |  |  |  | ns |
| gainseq_hold_slow | min 0 | 0.3661 |  |  |  | ns |
| gainseq_setup_fast | min 0 | 799.2 |  |  |  | ns |
| gainseq_hold_fast | min 0 | 0.1213 |  |  |  | ns |
| gainseq_route_drc | max 0 | 0 |  |  |  |  |
| ota_gain | min 64 | 68.52 | 69.16 | 66.16 | 66.73 | dB |
| booster_pm | min 45 | 56.87 to 57.49 | 56.94 to 57.56 | 58.06 to 58.68 | 57.56 to 58.17 | deg |
| output_cm_rest | min 0.4 max 0.5 | 0.4365 to 0.441 |  |  |  | V |
| psrr_217 | printed (stretch) | 55.64 to 78.49 |  |  |  | dB |
| psrr_1k | printed (stretch) | 68.84 to 86.4 |  |  |  | dB |
| model_thd100_db | printed (stretch) | -79.92 | -76.87 | -91.3 | -83.85 | dB |
| model_sndr_peak | printed (stretch) | 61.43 to 61.88 | 61.29 to 61.88 | 61.64 to 61.89 | 61.53 to 61.88 | dB |
| model_dynamic_range | printed (stretch) | 62.18 to 62.39 | 62.19 to 62.39 | 62.11 to 62.39 | 62.11 to 62.39 | dB |

The corners, from `signoff/corners.toml`:

| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| typ | tt | 1.2 | 27 | typ | typ |
| slow_cold | ss | 1.14 | 0 | wcs | wcs |
| slow_hot | ss | 1.14 | 70 | wcs | wcs |
| fast_hot | ff | 1.32 | 70 | bcs | bcs |
<!-- end of results -->

Every row of the specification holds at every corner, and the stretch noise row (6 uVrms) is missed at every corner. Of the project's rows, prtrack_legs is missed at every corner by four orders of magnitude and stands in `signoff/pending` (see the failure notes), and in `signoff/crossed.toml` the output common mode at rest gives no operating point in 4 of its 20 mismatch samples at sf, 1.32 V, 0 C and a wrong one in a fifth since the cap bank's drivers changed, which also stands in `signoff/pending`. The cap bank's switches stay within their series-resistance budgets at every corner (rows ron_b and ron_c; the 200 ohm aim for group C is missed at the slow corners), and the THD at 1 kHz and 15.6 dB at fast_hot is back at -98.7 dB from -89.3 dB with the first switched bank. Row model_thd100 puts the model's THD at 100 Hz within 0.8 dB of the transistors' at every corner. The baseline row prints the conventional two-transistor pseudo-resistor of equal nominal resistance in the same circuit, which the tracking chain improves on by about 59 dB at 100 Hz at equal small-signal drive, where the baseline's output is below 0.8 Vpp. Supply rejection, input-referred, with the bias currents from PMOS mirrors on VDD, is 55.6 to 78.5 dB at 217 Hz and 68.8 to 86.4 dB at 1 kHz over 20 mismatch samples at typ, the worse of codes 0 and 3 in each sample, worst at code 0. The datasheet, `doc/datasheet.rst`, gives every row of every configuration with its source (model, schematic, extracted, RTL or routed layout), the plots and the known limits.

## Gain codes and pins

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

Without ITUNE the chains lose their bias and the summing nodes their DC path.

## Gain change

Group A (2 Cu a side) is wired to the summing node with no switch. Groups B and C each have four switches a side and S_cross between the sides, set by two state bits a group, `top` and `cross`:

| Switch | Between | Device | Active (1, 0) | Leave 1 (1, 1) | Leave 2 (0, 1) | Parked (0, 0) |
|---|---|---|---|---|---|---|
| S_top | top plate and summing node | NMOS, 10 um (B), 16 um (C) | on | on | off | off |
| S_out | bottom plate and output | transmission gate, 40/160 um (B), 60/240 um (C) | on | off | off | off |
| S_keep | bottom plate and output | transmission gate, 1/2 um | on | off | off | on |
| S_cross | P and N bottom plates, one a group | transmission gate | off | on | on | off |
| S_short | bottom plate and top plate | NMOS, 0.5/2 um | off | off | on | on |

A driver cell for each bit (`nonoverlap` in `circuits/capbank.spice`) opens one switch of its pair before it closes the other, with an RC line in each arm (row bbm_gap judges each switch at its own threshold). The cross bits pass a rising-edge delay (`risedelay`) of 0.4 to 0.8 us first, so that when one group joins and the other starts to leave on the same clock edge, as between codes 1 and 2, the join acts first and Cf stays at 12 Cu only for that delay, not for a clock period (rows cross_delay_min, cross_delay_max and cross_after_join). S_top and S_out take the 0.9 Vpp swing with at most 520 ohm in series for group B and 350 ohm for group C at every corner (rows ron_b and ron_c). Every switch is drawn in fingers of at most 10 um, and the PMOS half of S_out and S_keep sits in an n-well of its own on its output, away from the summing nodes. Only NMOS touch the summing nodes, so no n-well junction or PMOS gate leaks onto them.

Two effects that the first switched bank showed at 1 kHz are designed out:

- A parked S_top leaks onto its summing node only while its top plate, which follows the output, is below the summing node. Each summing node therefore also takes an off copy of the other side's S_top from the other top plate, so both nodes see the same sum of the two leaks.
- The NMOS gate of a closed S_out tunnels a current into the output that grows with the gate's overdrive. The wide S_out conducts only while its group is active (a NAND of the two drivers' arms), and the small S_keep holds a parked group's bottom plates on the outputs.

The states (1, 1) and (0, 1) lift both bottom plates of a leaving group off their outputs and join them, so that its differential charge passes to the groups that stay. They are for the gain sequencer below, which does not drive the cap bank in the top level yet.

Today the state bits are decoded straight from the pins (direct mode): `top` is the decoded inverse of the group's pin and `cross` is held low. A group that leaves then takes its charge with it, and the output keeps a step that decays with the high-pass time constant, as in the first design. Bench `direct_wait` (`make wait`) changes code 0 to 3 at the positive peak of a full-scale 1 kHz tone (0.9 Vpp differential at code 3) at slow_hot, the corner with the lowest high-pass corner, and compares the output with the same instance run again with its pins held at code 3, so that both runs share one mismatch draw. The error is 362 mV (412 LSB) 200 us after the pin edge, and the output stays within 1 LSB (0.88 mV) from 32.4 ms on, or 32.0 to 34.8 ms over five fixed-seed mismatch samples (`make wait` at commit d07a872). We therefore allow 40 ms after a code change before the output is used.

## Gain sequencer

`rtl/gainseq.sv` steps the state bits so that a code change passes a leaving group's charge on instead of losing it. It is built and judged on its own and does not yet drive the cap bank in the top level.

| Port | Direction | Use |
|---|---|---|
| clk | input | 32.768 kHz nominal, 1 MHz at most |
| rstn | input | active low; while low the outputs decode the pins at once (direct mode), with or without a clock |
| g0, g1 | input | gain pins, asynchronous |
| top_b, cross_b, top_c, cross_c | output | state bits of groups B and C |
| leg_b, leg_c | output | tuning legs of groups B and C, on while top is high and cross low |

G0 and G1 pass two flip-flops each, and a new code is taken once the synchronised pins have held it for two periods and no change is running. Joining groups step from (0, 0) to (1, 0) in one period. Leaving groups then step through (1, 1), (0, 1) and (0, 0), one period a step, so a change between codes 1 and 2 never passes through code 3. The new gain is reached at the fourth clock edge after the pin edge, or the fifth between codes 1 and 2, where the join takes a period of its own, and one edge later when the pin edge falls within the first flip-flop's sampling window. Reset is asserted at once and released through three flip-flops, and while it is held the state registers load the decoded pins, so the release causes no step when the pins are steady.

`tb/gainseq_tb.sv` drives fixed-seed random pin sequences (changes during a running change, skewed pins, pulses shorter than the synchroniser, reset at any time) against a reference model of its own and checks every cycle. `tb/gainseq_reset_tb.sv` counts output bits that are X or Z from power-up on. Both run in Icarus through `tb/run_bench.sh` (`make rtl-bench`), and rows gainseq_failures, gainseq_cycles and gainseq_reset judge them.

`flow/run.sh` (`make flow`) takes the sequencer through the kit's stock OpenROAD flow into `build/flow/`, with both Liberty corners repaired and the clock tree held to the kit's fanout of 8, and then reads the routed design into OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate and CLK at 1 MHz. Rows gainseq_setup_slow, gainseq_hold_slow, gainseq_setup_fast, gainseq_hold_fast and gainseq_route_drc judge its slack and the router's violations.

## Layout

The OTA, the CMFB, the tracking pseudo-resistor and the baseline pseudo-resistor are drawn by short KLayout scripts in `layout/`, one a block, from the kit's PCells (`make layout` writes `build/layout/CELL.gds`). In the OTA, the CMFB and the baseline the devices stand in rows, each row's nets on Metal2 tracks below it, with Metal3 spines at the right joining a net's tracks across rows. The tracking pseudo-resistor is a row of pair columns under its tuning mirror. The matching each block needs is drawn in its script:

- OTA: the input pair in common-centroid ABBA order of two-finger units with a dummy at each end, in one well tied to the tail; the folding sinks and the top sources of the two sides interleaved unit by unit.
- CMFB: the two sense legs and the reference replica leg in common-centroid order, the error pair in ABBA order with dummies, the diode loads interleaved.
- Tracking pseudo-resistor: the pairs of the two sides interleaved (P1 N1 P2 N2 and so on) as upright columns, each with its elements, replica and follower side by side and its long devices as 0.45 um lanes turned on end; the tuning mirror's 24 half units in mirror order about the middle with a dummy at each end.
- Baseline: one two-finger PMOS a side whose shared middle diffusion is the pair's middle node.

Every part of each NMOS lies within 20 um of a substrate tie (LU.b). The kit's deck flags an N+ Activ shape only when no part of it comes that close, so a long device or a row of devices with ties only at its ends passes there. `layout/latchup.py` (`make latchup`, part of `make check`) measures every part instead, fails a block over 20 um and prints the farthest distance in each block. In the OTA a tie stands after every pair of folding sinks and between the booster loads' pairs, and in the CMFB between the diode loads' pairs, between the two 40 um mirror devices and above the middle of each.

Each drawn block has a configuration of kind analog of its own (`signoff/ota.toml` and so on) for drc, lvs, extraction and one row on the block alone, and `signoff/preamp.toml` simulates its extraction in every row. The extraction is Magic's, with the parallel fingers of each device joined again by `layout/fingers.py` and every wiring capacitance kept. The cap bank stays a schematic with estimated wire loads. `doc/layout_CELL.png` shows each block, written by `doc/layout_pictures.py` (`make pictures`).

## Model

`twill/model.py` predicts what the ADC sees over records far longer than a transistor run can afford. Each side's summing node balances the charge of its input capacitor, the feedback capacitors of the code and the current of its chain, and the output node balances the OTA's current against its load and the feedback capacitors:

```
d/dt [(Cin + Cf) sp - Cf y/2 + Cin u/2]   = ip(y/2 - sp)
d/dt [(Cin + Cf) sn + Cf y/2 - Cin u/2]   = in(-y/2 - sn)
d/dt [(Cout + Cf) y/2 - Cf (sp - sn)/2]   = gm/2 (sn - sp - e(y)) - (ip - in)/2
```

Here u is the differential input, y the differential output, ip and in the chains' measured I-V curves, e(y) the OTA's measured DC transfer (the input error at which it holds y) and gm = 2 pi fu CL its transconductance from the unity-gain frequency on a 47 pF load. The OTA's pole lies six decades above the corner, so the equations are solved with fixed-step BDF2, two steps a sample, and Newton's method to 1 nV (at most 8 iterations). Noise enters at the input as a seeded Gaussian sequence shaped to the .noise density of the code, up to the ADC's Nyquist frequency. The output is sampled at 40.2 kHz, so that 100 Hz and 1 kHz fall in bins 163 and 1630 of a 2^16-sample record, and quantized by an ideal 10-bit ADC with 0.9 Vpp differential full scale.

The `model` bench of `signoff/preamp.toml` makes the model's inputs at each corner from its own block runs on the extracted core (`benches/model_chain.sp`, `model_ota.sp`, `model_noise.sp`), runs the thd100 bench's tracking half (`benches/model_thd100.sp`), and prints the model's THD at 100 Hz against the transistors' (row model_thd100, at most 3 dB apart), its peak SNDR and its dynamic range at every code and both tones. Its 117 records of 2^16 samples take under 20 s a corner.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. The row named in its `[[fault]]` entry must then fail. The latch-up fault is applied by its pytest test instead, which draws the patched OTA and runs the latch-up check on it.

| Patch | Slip | Caught by |
|---|---|---|
| `c_switch_polarity.patch` | group C's top bit takes the raw G1 pin in place of its decoded inverse | gain_g0 |
| `bbm_bypassed.patch` | the high arm of the switch driver skips its delay line, so S_top and S_cross close as their partners open | bbm_gap |
| `cross_delay_bypassed.patch` | group C's cross driver takes the raw bit and skips its rising-edge delay, so a leave on the edge of a join acts first | cross_after_join |
| `sout_well_on_vdd.patch` | the PMOS halves of the wide S_out have their n-well on VDD, as a standard transmission gate would | ron_b |
| `leave_before_join.patch` | the sequencer starts a leave before the join of the same change, so codes 1 and 2 pass through code 3 | gainseq_failures |
| `boosters_joined.patch` | both boosters of `core` drive one net, so the cascodes lose their boost for a differential signal | ota_gain |
| `sink_taps_removed.patch` (`tests/test_latchup.py`) | the OTA's folding sinks lose the tie between each unit's two pairs, so four devices stand between ties | `layout/latchup.py` |
| `pair_gate_swapped.patch` (`signoff/ota.toml`) | one unit of the OTA's input pair drawn with its gate on the other input | lvs |
| `c_legs_off.patch` (`signoff/prtrack.toml`) | the group C tuning legs left off while the cap bank still switches group C in | lvs |

The joined boosters also move the model, whose OTA gain comes from its own OTA run. The `model` bench at typ on the tree of commit 73e6ff1 with the patch applied read `ota_a0_db` 50.3 dB and `ota_unity_hz` 1.22 MHz, against 72.0 dB and 1.50 MHz without it in the `signoff run` at commit fcba287.

## Commands

```
make          # sets up and runs every bench of the specification at the typical corner
make check    # sets up, runs the tests and the whole sign-off, then prints signoff/pending
make latchup  # every part of each drawn block's NMOS within 20 um of a substrate tie
make curves   # THD against output level at typ for the datasheet, into doc/thd_levels.csv
make wait     # the wait after a code change in direct mode, at slow_hot, into build/wait
make guess    # nodeset guesses of the hp deck from its operating point at typ, after any change to a block
make rtl-bench   # the gain sequencer's Icarus testbenches
make flow     # the gain sequencer through the stock OpenROAD flow, with its slack and routing figures
make datasheet RUN="signoff run at commit abc1234"   # datasheet tables and plots from build/signoff/NAME/
```

`make -j4 check` is what CI runs (`.ci/run`). It signs off every configuration in `signoff/`: `preamp.toml` holds every row of the specification at the locked corners and the project's own rows, `crossed.toml` reruns the short benches at the crossings of the specification's ranges that bound a block harder than the locked corners do (sf and ff at 1.14 V and 70 C, sf and ss at 1.32 V and 0 C), and `ota.toml`, `cmfb.toml`, `prtrack.toml` and `pr_baseline.toml` check each drawn block's drc, lvs and extraction with one row of its own. The latch-up check runs on every drawn block before them, and its failure fails the target. The smaller configurations run one after another on two cores beside `preamp.toml`, each into a log of its own under `build/check/`, which the target prints at the end. The whole run of `.ci/run` on a fresh clone of commit bd25530, with an empty HOME, took 31 min 47 s on 8 cores and 226 CPU minutes (user time), over the 30 minutes and 200 CPU minutes that CI aims at. The high-pass deck now starts from a guess at every node (`make guess`) and the THD and function transients take coarser steps, which saved about 50 CPU minutes by measurement at typ, but the supply rejection at two codes with 20 samples, the stability step at the full-scale peak and the cap bank's benches and faults added about as much. It needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`, by default `/opt/eda/bin/python3`), Icarus Verilog, Yosys, OpenROAD with the stock flow under `$FLOW_HOME` (by default `/opt/orfs/flow`) and the `signoff` command, which the project needs as a tool and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `ota`, `cmfb`, `prtrack`, `capbank`, `pr_baseline`, and the top levels `preamp` and `preamp_baseline` around one shared `amplifier`, whose OTA and CMFB, with the boosters on the cascode gates, form `core` |
| `layout/` | one KLayout script a drawn block, their drawing primitives (`kit.py`), the finger join of the extraction (`fingers.py`) and the latch-up check (`latchup.py`) |
| `benches/` | ngspice testbenches, one for each row of the specification, and block benches |
| `twill/` | measurements on what the benches write (THD, corners, noise, power, overshoot, settling), the dynamic-range model (`model.py`) and its bench (`model_bench.py`) |
| `rtl/`, `tb/` | the gain sequencer in SystemVerilog and its Icarus testbenches with their runner |
| `signoff/` | the sign-off configurations, the locked limits and corners, and the open items |
| `tests/` | pytest tests of the measurements, their inputs and the planted faults |
| `doc/` | datasheet with its tables and plots and their scripts, design review table and design failure notes |
