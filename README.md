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

Cu = 2.5 pF. OUTP - OUTN follows INP - INN with the gain of the code:

| G1 G0 | Gain | Cf | Tuning legs |
|---|---|---|---|
| 0 0 | 0 dB (12/12) | 12 Cu | 6 |
| 0 1 | 3.52 dB (12/8) | 8 Cu | 4 |
| 1 0 | 6.02 dB (12/6) | 6 Cu | 3 |
| 1 1 | 15.56 dB (12/2) | 2 Cu | 1 |

A floating gain pin is pulled low. IBIAS takes 5 uA and ITUNE 0.5 uA, both sunk from VDD. Without ITUNE the chains lose their bias and the summing nodes their DC path.

## Results

<!-- results: written by doc/results_table.py -->
<!-- end of results -->

## Commands

```
make          # sets up and runs every bench of the specification at the typical corner
make check    # sets up, runs the tests and the whole sign-off, then prints signoff/pending
```

`make check` is what CI runs (`.ci/run`). It needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which the project needs as a tool and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `ota`, `cmfb`, `prtrack`, `capbank`, `pr_baseline`, and the top levels `preamp` and `preamp_baseline` |
| `benches/` | ngspice testbenches, one for each row of the specification, and block benches |
| `twill/` | measurements on what the benches write (THD, corners, noise, power, overshoot, settling) |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the open items |
| `tests/` | pytest tests of the measurements, their inputs and the planted faults |
| `doc/` | design review table and design failure notes |
