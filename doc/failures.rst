Design failures
===============

Each entry records what failed in simulation, its cause and the fix that is now in the design.
Figures come from ``signoff sim`` or ``signoff run`` runs of the benches named, on the schematics
unless an entry names the drawn layout or its extraction.

OTA open-loop gain
------------------

- **Failed:** the first folded cascode gave 52.7 dB open-loop gain at 1 kHz at typ
  (``ota_open``), against 64 dB at fast_hot.
- **Cause:** the kit's NMOS has an Early voltage of only about 1 V at VDS near 0.12 V, even at
  L = 8 um, so the bottom output resistance was near 0.7 MOhm.
- **Fix:** each NMOS cascode has a small PMOS-input booster (1 uA) that holds its folding node at
  a reference ``vfref``. ``ota_open`` now prints 67.8 to 70.5 dB over the four corners.

OTA bias currents
-----------------

- **Failed:** the PMOS currents came out 45 % high (92 uA supply) and the output CM error was
  61 mV.
- **Cause:** the NMOS mirror that fed the PMOS bias diode sat at VDS = 0.78 V against 0.19 V on
  its reference, and the kit's NMOS has large DIBL.
- **Fix:** a stacked (self-cascode) reference on IBIAS whose middle node is ``vfref``, and
  replica-cascoded feeders, so every NMOS mirror works at the sinks' drain voltage.

OTA top bias
------------

- **Failed:** the top PMOS bias was wrong twice, first with 0.43 V across the stack's long device,
  then with the top source in triode at 0.066 V.
- **Cause:** the long device of the stack was first too weak (1u/10u), then too strong (4u/2u).
- **Fix:** 1u/3u, which leaves 0.18 to 0.21 V.

OTA noise
---------

- **Failed:** the first cut gave 10.3 uVrms OTA input noise from 40 Hz to 20 kHz.
- **Cause:** flicker noise of small devices. Booster noise also reaches the sink current through
  the sinks' output conductance.
- **Fix:** input pair of 900 um2 each (wide and short, to keep the gate capacitance near 2 pF),
  sinks at L = 4 um, larger booster and top source devices. ``ota_open`` now gives 4.3 to
  5.1 uVrms, still above the plan's 3.7 uVrms share (see the noise row for the whole circuit).

Folding-node reference
----------------------

- **Failed:** ``vfref`` fell to 88 mV at typ once the sinks went to L = 4 um, and the sinks'
  output conductance doubled.
- **Cause:** the stack's size ratio was no longer large enough.
- **Fix:** top 150u/0.5u, bottom 15u/4u, giving 97 mV at slow_cold and 126 to 138 mV at 70 C.

CMFB tail at slow_cold
----------------------

- **Failed:** the CMFB tail had 0.128 V across it at slow_cold and the CM error was 17.7 mV.
- **Cause:** the narrow 20u/1u error pair needed a high VSG, plus the drop of its degeneration.
- **Fix:** a 160u/0.5u pair, which leaves 0.22 V across the tail and an 8.7 mV error.

CM loop at 15.6 dB
------------------

- **Failed:** with the whole sink under CMFB control, the CM loop had 53.5 degrees of phase margin
  and 63 % overshoot at 15.6 dB (``ota_cm``).
- **Cause:** a pole on the cmfb net from the full sink gate area, and a pole-zero pair in the
  sense network, whose 0.5 pF bypass capacitors were small against about 0.3 pF on the sense
  node.
- **Fix:** half of each sink on the cmfb net, 20 kOhm source degeneration in the error pair and
  3 pF bypass capacitors. ``ota_cm`` now gives at least 68.6 degrees and at most 5.8 %.

Open-loop testbench
-------------------

- **Failed:** the open-loop transient stopped with "timestep too small" with a 1e9 H and 1 F DC
  path, and a 1 GOhm path shifted the input common mode by 34 mV through gate leakage.
- **Cause:** a testbench problem, not a design one.
- **Fix:** an RC-lowpassed, buffered DC path that carries the leakage.

Whole-circuit operating point
-----------------------------

- **Failed:** the operating point of the whole preamplifier did not converge at code 3. ngspice
  fell back to a transient operating point with the summing nodes unsettled at 0.61 V, and the
  ``gain`` bench printed -32 dB at codes 0 to 2.
- **Cause:** the top plates of the open feedback groups had no DC path but the open switches'
  leakage. With every group closed (code 0) the same circuit converged.
- **Fix:** each switched group has a long NMOS (0.15u/10u) that parks its top plate on its output
  while the group is open. It is off and leaks picoamperes while the group is in use, so it does
  not load the pseudo-resistor chain.

Pseudo-resistor replica bias
----------------------------

- **Failed:** the first ``prtrack`` gave 274 MOhm at code 0 and 9.9 GOhm at code 3 at typ
  (``prtrack_dc``), against 133 and 796 MOhm.
- **Cause:** the follower F took the difference between the PMOS sources and one NMOS sink line
  shared by all pairs. The NMOS drain-voltage effect at nA (30 % from 0.2 to 0.6 V) and width
  ratio errors came out 6 to 12 times larger as an F to F2 imbalance, which left Y 16 to 57 mV
  below the middle node.
- **Fix:** F's drain feeds an NMOS diode in its own pair, which biases that pair's Y and G
  sinks. Every ratio uses equal-width fingers.

Sense diode at fast_hot
-----------------------

- **Failed:** with a 0.15/20 um sense diode, fast_hot at code 3 gave 16 mV of VGS, 4.9 GOhm and
  a 181 % deviation from the tanh law.
- **Cause:** at ff and 70 C the NMOS threshold is so low that a nA diode is not saturated, and its
  copies ran about 2.5 times high.
- **Fix:** F and F2 run at Iu, the sense diode is narrow and long, and the G sink has twice its
  length.

Follower headroom at slow_hot
-----------------------------

- **Failed:** F had 87 mV (2.95 UT) across it at slow_hot.
- **Cause:** at 0.15 um width the ss corner raised the diode's threshold to 0.43 V.
- **Fix:** 0.3 um fingers, which put the diode at 0.34 V at ss 70 C and 0.125 V at ff 70 C.

Replica the size of an element
------------------------------

- **Failed:** with D the size of an element, R came out 1.3 to 1.8 times 2 N UT / Iu (207 MOhm at
  typ).
- **Cause:** D works at 0.15 to 0.38 V drain-source while the elements sit near 0 V, and the
  kit's NMOS drain-voltage effect at nA raises D's current by that factor.
- **Fix:** D narrowed to 3 um, which leaves R I_D / 2 N UT at 0.86 to 1.12 over the corners, and
  the distribution diode trimmed.

Tuning legs
-----------

- **Failed:** the tuning legs copied 30 % high (650 nA for 500 nA).
- **Cause:** the legs sat at 0.77 V drain-source against 0.22 V on the diode.
- **Fix:** cascoded legs with a stacked diode bias.

Resistance drift over the swing
-------------------------------

- **Failed:** R moved 3 % per 0.1 V of node level with the cascode Mc's body on its own well.
- **Cause:** the sinks' drain-voltage effect and the offset between Y and the middle node.
- **Fix:** Mc's body on VDD. Its body effect lowers D's drain-source voltage as the node rises,
  which halved the drift.

Input noise
-----------

The whole-circuit noise (``noise``, 40 Hz to 20 kHz, 15.6 dB, input-referred) was 14.7 uVrms at
typ and 31.6 uVrms at fast_hot in the first complete circuit, against 10 uVrms. We found its
cause by adding one block at a time to a chain loaded by 30 pF: at fast_hot the chain alone gave
0.27 uV/rtHz at 100 Hz, the cap bank added 0.40 and one OTA input device added 0.88. Current
noise on a summing node is input-referred as i / (2 pi f Cin), so leakage shot noise dominates
near 40 Hz. We made three attempts.

1. The PMOS half of each feedback switch leaked through its n-well junction and gate (127 pA
   equivalent shot current at fast_hot for a 10 um switch, against 0.9 pA for the NMOS alone).
   The switches are NMOS only now. Noise: 14.3 uV at typ, 28.4 uV at fast_hot.
2. The OTA input pair (1200u/0.75u) showed about 1 nA equivalent shot current of gate
   tunneling at fast_hot. Long narrow devices did not help, because at 18 uA they need 0.6 to
   0.8 V of VSG and tunnel more. The pair became 200u/0.75u with a PMOS in series with each
   drain, which holds the drain near the gate voltage and removes most of the drain-side
   tunneling. Noise: 12.2 uV at typ, 16.6 uV at fast_hot. The pair's flicker and its gate
   noise then balanced.
3. Cu went from 2.5 to 5 pF and then to 7.5 pF, which divides every current-noise term referred
   to the input by the same factor and lowers the chain's kT/C share. Every device of a
   pseudo-resistor pair is three fingers of its former size, so the unit current triples at
   the same current density and the node margins stay as designed, and the corner stays at
   40 Hz. The OTA pair went back up to 400u/0.75u because its gate noise matters less. At
   5 pF the noise was 8.9 uV at typ and 11.4 uV at fast_hot. A breakdown from the per-device
   noise densities at fast_hot then gave the pair's flicker 5.8 uV, its gate-source tunneling
   5.6 uV, the chain 5.6 uV, the sinks 3.4 uV, the switches 2.4 uV and the boosters 2.0 uV,
   and no change to the OTA alone brought the total under 10 uV. With 7.5 pF the noise is
   8.2 uV at typ, 9.0 uV at slow_hot and 9.5 uV at fast_hot (``signoff sim`` of ``noise``).
   The capacitors now take about 0.24 mm2.

Operating point of a mismatch sample
------------------------------------

- **Failed:** in one of the 20 mismatch samples of ``hp`` (typ, sample 5) the operating point did
  not converge. ngspice fell back to a transient operating point, codes 0 to 2 read -33 dB at
  1 kHz and code 3 had no high-pass corner at all, so the corner could not be measured.
- **Cause:** the summing nodes hang on gigaohm chains, and from ngspice's default starting point
  neither gmin nor source stepping found the solution.
- **Fix:** every testbench gives ``.nodeset`` guesses of 0.366 VDD for the outputs and summing
  nodes of each instance. The same sample then converged by gmin stepping.

Start-up transient
------------------

- **Failed:** ``startup`` stopped with "timestep too small" on the ibias node about 20 us after the
  supply ramp, with any time step above 0.5 us. With 0.5 us steps the outputs overshot to
  0.79 V during the ramp and were back at 0.44 V after about 150 us.
- **Cause:** a numerical stall on the bias node, fed by an ideal current source while the
  outputs slew back.
- **Fix:** the testbench loads each bias pin with 10 pF, as a decoupled reference line would be.
  That was enough at typ and fast_hot but not at slow_cold and slow_hot, where the same stall
  came back at 56 and 114 us. A current tolerance of 0.1 pA in place of ngspice's default 1 pA
  removed it, which suits a circuit whose pseudo-resistors carry a few nA. Breakpoints every
  0.5 us, gmin, rshunt, trapezoidal integration and more iterations a step did not help.

Start-up of the summing nodes
-----------------------------

- **Failed:** once ``startup`` judged the summing nodes as well as the outputs, the deck stopped
  at its first time point ("Timestep too small; initial timepoint") at typ and slow_cold. Under
  the former options (itl1=1000 in place of noopiter) the same deck gave 22.8 ms at slow_cold,
  with the summing nodes still 40 mV above their operating point 1 ms after power-up.
- **Cause:** with ``uic`` and the noopiter option, ngspice begins the transient without an
  initial solution. The ``uic`` start was not an unpowered circuit either. Its first point had
  the outputs at 0.35 to 0.40 V with no supply, and they overshot to 0.76 V. When the replica
  loops wake, 70 to 150 us after the ramp at slow_cold, the pair gates rise to about 1 V for some
  50 us and tie each summing node to its output. From the ``uic`` start the outputs were still
  slewing at that time, so the summing nodes kept their error and lost it with the chain's time
  constant of about 31 ms.
- **Fix:** the transient starts from its own operating point at time 0, where every source and
  every node is at 0 V. The outputs settle before the gates wake, and the summing nodes land on
  them. ``startup`` now gives 0.10 ms at slow_cold, 0.082 ms at slow_hot, 13.4 ms at typ and
  20.2 ms at fast_hot. At typ and fast_hot the summing nodes end 28 and 65 mV above the outputs,
  because the leakage into them flows through the chains, and that offset builds up with the
  chain's time constant. A probe with a 1 ms supply ramp brought the wake-up before the outputs
  had settled and gave 42.9 ms at slow_cold.

CM step through the sense network
---------------------------------

- **Failed:** row stability_cm read 13.5 % at fast_hot at code 3 (``stability``). After a 3.7 mV
  step of VCM_REF the output CM rose to 4.31 mV and then drifted down over tens of
  microseconds.
- **Cause:** the sense node first reads about 91 % of a CM step through the bypass capacitors,
  because of the rhigh strings' capacitance to substrate (about 5.5 %) and the error-pair
  gates. The resistive path then corrects it with a time constant of about (Rs / 2)(2 Cb + Cpar).
  Shrinking the error pair alone only took the overshoot from 5.2 to 4.7 %.
- **Fix:** the reference gate takes VCM_REF through a replica of one sense leg (12 MOhm and 3 pF),
  so both gates see the same division and recovery, and the error pair went from 160u/0.5u to
  80u/0.25u. ``stability`` now gives at most 0.005 % at typ and fast_hot. A step injected at the
  outputs still shows a 5.3 % tail at fast_hot (``ota_cm``).

Replica loop with three-finger pairs
------------------------------------

- **Failed:** once every pair device had three fingers (Cu = 7.5 pF), row prtrack_loop read
  13.6 % at fast_hot and 8.0 % at typ (``prtrack_step``), against 3.2 % at fast_hot with two
  fingers.
- **Cause:** the estimated wire loads on the middle, gate and follower nodes had stayed at their
  one-finger values, so the loop's poles moved apart from the ones the first cut was damped for.
- **Fix:** wire loads of 9 fF on the middle node, 6 fF on the gate node and 15 fF on the follower
  well. ``prtrack_step`` then gave 4.0 % at typ, 4.0 % at slow_hot and 6.7 % at fast_hot. The
  damping depends on these estimates, so the row must be rerun on the extracted layout.

Operating-point cost
--------------------

- **Failed:** the operating point took most of every deck's time. At typ ``hp`` ran 93 s, and a
  single preamplifier instance needed 1,431 Newton iterations (12 s) for its operating point.
- **Cause:** direct Newton iteration from ngspice's starting point never converges on this
  circuit. We ran it on the blocks alone: ``prtrack`` failed after 1,000 iterations, and so did
  the OTA with its CMFB. With guesses for all of the chain's 340 inner nodes ``prtrack`` alone
  converged in 17 iterations, but the whole preamplifier still failed without guesses for every
  OTA node too. The former ``itl1=1000`` only made each failed attempt longer, because gmin
  stepping then converged in about 430 iterations every time.
- **Fix:** ``noopiter`` in the sign-off's ngspice options, so gmin stepping starts at once. One
  instance now needs 431 iterations (3.8 s) and ``hp`` at typ runs in 45 s with the same corners
  to four digits.

Finger width of the kit's MOS
-----------------------------

- **Failed:** with the input pair at 16 fingers of 25 um and the tail at 4 fingers of 71 um, to cut
  the extracted device count, the OTA's output collapsed to 27 mV (``ota_open``, typ).
- **Cause:** the kit's PSP model loses current per micrometre above about 15 um per finger. A
  284u/2u PMOS at VSG = 0.5 V passes 162 uA with 71 fingers and 5.4 uA with 4.
- **Fix:** every finger stays at 10 um or less, so the pair keeps 40 fingers of 10 um and the tail
  71 of 4 um.

Booster loops
-------------

- **Failed:** opened at the cascode gate in the amplifier at 0 dB, the gain-boost loops had 46.2 to
  49.5 degrees of phase margin at 4.1 to 5.3 MHz (``ota_boost``, locked corners and crossings),
  and the extraction's wiring would lower it further.
- **Cause:** the booster's output node had only the cascode's gate on it, so its crossing sat
  close to the poles of the folding node and of the booster's own mirror.
- **Fix:** a 4u/3u PMOS gate capacitor on each booster output. The margin is now 55.6 to
  56.4 degrees at 2.8 to 3.2 MHz, and ``stability`` at typ is unchanged (0.59 % overshoot).

Middle-node copy at sf
----------------------

- **Failed:** row prtrack_saturation read 3.62 UT at the crossing corner sf_1v14_70c_wcs
  (``prtrack_dc``, code 0, OUTP at VCM - 0.225 V), against at least 4 UT.
- **Cause:** the least term was the source-drain voltage of F. At the low end of the swing the
  fast PMOS puts X low while the slow long sense diode puts N high. tt, fs and ff gave 4.4 to
  5.2 UT at the same supply and temperature.
- **Fix:** F and F2 went from 3u/4u to 1.5u/4u, which raises their VSG by about 0.8 UT. A wider
  sense diode was no option, because N sits at 4.41 UT at fast_hot. VDD - X at slow_cold now
  bounds F's size from the other side. ``prtrack_dc`` gives at least 4.37 UT at the four corners
  and the 24 crossing corners (4.42 UT at sf_1v14_70c_wcs, 4.37 UT at slow_cold).

Replica and elements at one finger
----------------------------------

- **Failed:** with the elements and D at one finger each (12 um and 9 um), ``prtrack_dc`` gave
  40.3 MOhm at code 0 at typ against 44.1 MOhm with three fingers, and 5 to 10 % less than
  before over the corners.
- **Cause:** the kit's narrow-width behaviour at nA. D went from 3 um to 9 um fingers and the
  elements from 4 um to 12 um, which moved D's current against the elements'. The same pair with
  only these two devices back at three fingers gave 45.2 MOhm.
- **Fix:** D widened to 9.5 um. ``prtrack_dc`` gives 44.0 MOhm at typ and 41.9 to 51.7 MOhm over
  the four corners, against 41.5 to 51.4 MOhm with three-finger pairs.

Sense mirror with wide fingers
------------------------------

- **Failed:** with the sense diode, the Y sink and the G sink at 0.9 um fingers (one finger
  each, two for the Y sink), the deviation from the tanh law in ``prtrack_dc`` rose from 2.70 to
  3.28 % at typ and from 3.25 to 3.79 % at slow_cold.
- **Cause:** the Y sink's current rises with its drain voltage faster with wide fingers (3.2 %
  instead of 2.5 % from 0.25 to 0.6 V at typ). Y follows the node level, so the split between F
  and F2, the offset of Y against the middle node and with it R drifted more over the swing
  (4.1 % instead of 3.5 % over 0.2 V of common level at typ).
- **Fix:** 0.45 um fingers, two for the sense diode and the G sink and four for the Y sink.
  ``prtrack_dc`` gives 2.90 % at typ and 3.40 % at slow_cold.

Replica loop with one-finger pairs
----------------------------------

- **Failed:** with wire loads estimated for one-finger pairs (5 fF on the middle node, 4 fF on
  the gate node, 10 fF on the follower well), row prtrack_loop read 8.3 % at fast_hot
  (``prtrack_step``, code 0, pair 12), against 5.0 % with the three-finger loads.
- **Cause:** after a step the sense node N dips and recovers slowly, and Y and G overshoot
  meanwhile. On the three-finger pair at fast_hot the overshoot grew with capacitance on Y, X, Z
  and G (10 fF more on Y gave 8.2 % instead of 6.7 %) and fell with capacitance on the middle
  node (9 fF more gave 0.01 %). The gate of the cascode Mc (1.5u/4u) sits on Y.
- **Fix:** Mc at 0.75u/2u, the same W/L with a quarter of the gate. ``prtrack_step`` gives 2.3
  to 6.0 % over the four corners. The damping still depends on the middle-node estimate, so the
  row must be rerun on the extracted layout.

Output common mode under mismatch
---------------------------------

With 20 fixed-seed mismatch samples at rest and code 3 (``cm_rest``), the output CM spread
from 0.459 to 0.514 V at ss, 1.32 V, 0 C (wcs), and 6 samples lay above 0.50 V. At typ it
spread from 0.415 to 0.460 V. With the mismatch of one block at a time (12 samples at typ),
the OTA alone gave a sigma of 12.8 mV and the CMFB alone 6.3 mV. The OTA's bias references
alone, which set its PMOS currents against its NMOS sinks, gave 13.3 mV. The error pair with
diode loads and 20 kOhm degeneration turns the sense error into sink current with only about
35 uS a side, so every imbalance between the OTA's sources and sinks reaches the output
divided by that. The CM loop needed DC gain. We made three attempts.

1. A slow integrator in parallel with the error pair stole a trim current from the cmfb
   diode, with the CMFB tail raised to 10 uA to leave room for it. At rest it held the 20
   samples at ss, 1.32 V, 0 C to 0.476 to 0.486 V, but ``stability`` at code 0 read 16.3 % at
   typ and 20.1 % at slow_cold (20 nA, 2 pF). During the VCM_REF step the integrator collects
   the fast loop's error and must then unwind it, and after the step it also removes the
   pair's own error, which a 10 mV supply step moves by 0.08 to 0.18 mV. With 5 pF the
   overshoot was still 7.1 % at typ.
2. The integrator then drove the error pair's reference gate, so VCM_REF reaches the pair
   only through it. With a self-cascoded NMOS mirror as its load the nominal error was
   -1.0 to -2.3 mV (``cm_rest``, slow_cold to fast_hot), because the mirror's bottom devices
   sat at about 2 UT. A PMOS follower that would have shifted the integrator node down to the
   mirror's level failed as well. Its VSG rises at ss and 0 C, where the needed shift falls,
   and slow_cold read a 31 mV error.
3. A cascode mirror with 1u/40u bottom devices brought the nominal error to -0.42 mV at
   fast_hot and under 0.1 mV at the other corners. With 2 pF on the integrator node, the CM
   step at code 0 still overshot by 2.4 % at typ and 4.9 % at slow_cold, because the slower CM
   response at code 0 (about 1.3 us) lags inside the integrator's loop.

The fix is attempt 3 with 3 pF on the integrator node, about 25 nA in the integrator and a
reference divider 1 um wide, because its ratio mismatch moves the output CM directly.
``cm_rest`` now gives 0.480 to 0.487 V at ss, 1.32 V, 0 C (wcs and bcs) and 0.436 to 0.443 V
at typ, a sigma of 1.6 mV, of which 0.9 mV is the integrator's offset. The CM loop keeps at
least 76.6 degrees of phase margin (``ota_cm``). A VCM_REF step now settles with the
integrator's time constant of about 6 us, so the output CM is still moving a little at the
end of the ``stability`` record.

``ota_cm`` now prints overshoot and tail figures of several thousand percent. Its current step
settles to 0.07 to 0.46 mV after 25 us instead of 4.5 to 7.3 mV, and the bench divides by
that step.

Layout rules on the first drawn blocks
--------------------------------------

- **Failed:** the first OTA layout had eight LU.a errors, the first CMFB layout had six off-grid
  resistors, sixteen M1.b and eight V1.b errors (``signoff run`` of ``signoff/ota.toml`` and
  ``signoff/cmfb.toml``, drc).
- **Cause:** the top sources and the booster pairs lay more than 20 um from a well tie. The bent
  degeneration resistors and the reference divider had stripe lengths off the 5 nm grid. The
  0.25 um error pair puts its strips 0.63 um apart, where a 0.3 um drop beside a via pad leaves
  0.13 um, and the dummies' strips, all on one net, put two via pads 0.63 um apart.
- **Fix:** a well tie after every pair of top-source units and on both sides of each booster
  pair, stripe lengths rounded to the grid (0.01 % of the resistance), drops as narrow as the
  strips, and the dummies' strips joined on Metal1 and taken down once.

Extracted device count
----------------------

- **Failed:** the OTA's extraction holds 301 MOS fingers against 34 schematic instances, and a
  1 kHz THD run at typ took 4 min 37 s against 3 min 18 s on the schematic (``thd1k_g0``).
- **Cause:** Magic writes every finger as a device, and the kit's model cannot take fewer, wider
  fingers: above about 15 um a finger its current per micrometre falls (see the finger width
  entry above).
- **Fix:** ``layout/fingers.py`` joins the fingers of each drawn device again (same model, gate,
  bulk, length and diffusion nets) into one instance with their count as ng and the summed width
  and junction areas, and keeps every extracted capacitance. The sign-off simulates that netlist.
  ``ota_gain`` reads 68.57 dB on it against 68.55 dB on the finger-by-finger extraction at typ.

Replica loop on the drawn layout
--------------------------------

- **Failed:** on the first extracted ``prtrack`` layout, row prtrack_loop read 17.5 % at
  fast_hot (``prtrack_step``, code 0, pair 12), against at most 10 %. The schematic without its
  wire loads gave 15.7 %.
- **Cause:** too little capacitance on the middle node m. That layout drew xe1 and xe2 as one
  two-finger NMOS, so their sources shared one 0.38 um strip: 4.6 um2 of junction where the
  schematic counts 8.2 um2 for two separate devices, and 3.4 fF of wiring where it had estimated
  5 fF. With the extracted wiring capacitance taken off one net at a time, the figure moved by at
  most 2.3 points for g, x, y and z, while 5 fF more on m brought it to 8.1 %.
- **Fix:** xe1 and xe2 are single-finger devices that face each other across one source
  diffusion 1.18 um wide, 14.2 um2 in all. ``prtrack_step`` on the extracted layout now gives
  5.0 % at fast_hot and 2.4 % at typ.

Model solver run time
---------------------

- **Failed:** the first model solved every record side by side with numpy arrays, one BDF2 step
  at a time. Its 117 records of 2^16 samples (the THD tone, THD against level and every code's
  SNDR sweep) took 2 min 49 s at typ in the ``model`` bench, about 2 ms a step.
- **Cause:** each step makes about 250 numpy calls on arrays of a hundred values, and the call
  overhead, not the arithmetic, sets the time.
- **Fix:** the equations are written once for one tone and compiled with numba, and the records
  are solved one after another. The same 117 records take 17 to 20 s at each corner (run on the
  block data of the ``model`` bench at each corner).

OTA transfer in the model at the slow corners
---------------------------------------------

- **Failed:** the ``model`` bench stopped at slow_cold and slow_hot, because a degree-7
  polynomial missed the OTA's DC transfer (input error against differential output, swept over
  +-0.6 V) by 2.3 % of its span at slow_hot.
- **Cause:** at 1.14 V the output stage leaves its linear range beyond about +-0.55 V, and the
  input error rises from 0.26 mV to 1.4 mV in the last 60 mV, which no low-order polynomial
  follows.
- **Fix:** the OTA is swept over +-0.5 V, which covers the ADC's full scale of +-0.45 V, and
  fitted with degree 9. The fit now misses by at most 0.013 % of the span at the four corners.

Model noise and the time step
-----------------------------

- **Failed:** the model's SNDR at -60 dBFS (code 3, 1 kHz, typ) moved from 6.02 dB to 5.74 dB as
  the BDF2 steps a sample went from 1 to 8.
- **Cause:** the noise sequence was drawn at the step rate with the density held beyond the
  .noise sweep, so finer steps brought more noise above the ADC's Nyquist frequency, which the
  sampling folds into the band.
- **Fix:** the noise is band-limited to the ADC's Nyquist frequency. The same SNDR reads 6.03 dB
  and 6.02 dB at 2 and 4 steps a sample. Noise that a real sampler would fold in from above
  20 kHz is left out of the model.

Tuning-leg change
-----------------

- **Failed:** bench ``prtrack_legs`` switches the legs between codes 0 and 3 with both chains
  held at the ADC's full-scale peak (0.225 V a side). On the extracted ``prtrack`` it gives
  71,300 fC (slow_hot) to 105,800 fC (fast_hot) of excess charge a side against an instant
  change of R, and the probed pair gates overshoot their new level by 654 to 697 mV. The
  project's row prtrack_legs allows 6.6 fC, 1 LSB at code 3.
- **Cause:** the PMOS sources xsx and xsz of every pair follow vbp, while the NMOS sinks xsy and
  xsg follow the pair's own n line, whose 150 and 300 um long devices hold 3.7 to 4.9 pF at a few
  nA. From the operating points at slow_cold the n line settles with 14.5 us (code 0) to 36 us
  (code 3) and vbp with 2.5 to 6.8 us, against the 1.6 us that a late leg can afford. The replica
  loop stays regulated only while sources and sinks are within a ratio of about 1/3 to 5/3 of
  each other, and a leg change asks for 6 or 1/6, so y leaves the middle node and drags every
  gate with it.
- **Attempts,** each on the schematic with the same bench:

  1. A faster sense diode and a stronger distribution: 4 Iu more into n, xnf 0.9u/30u, xsy
     0.45u/37.5u, xsg 0.45u/150u, legs and xp0 four times wider. 235 fC at typ and 231 fC at
     slow_cold, still 343 mV of overshoot. The short sinks broke the DC law: ``prtrack_dc``
     at typ read a tanh error of 9.4 to 11.0 % against 2.9 % and R of 48.9 and 420 MOhm
     against 44.0 and 273 MOhm at codes 0 and 3.
  2. Equal 0.45u/37.5u sink units with 3 Iu more into n, xsz 6u/6u and xsg at 2 Iu: 174 fC at
     typ and 185 fC at slow_cold, 314 mV of overshoot. The two chains then differed by 46 %
     at DC and the tanh error rose to 13 to 15 %.
  3. The long devices kept, 4 Iu more into n through xnf in ten 0.45u/150u fingers: 41,600 fC
     at slow_cold, 613 mV of overshoot. The n line is only about 2.8 times faster.

  Even with the fast references of attempts 1 and 2 the gates overshoot by 300 mV, because g
  drags the middle node through the element gate capacitance until the nA element currents pull
  it back. The settled bias also differs between the codes by 56 mV on the gates, which moves an
  estimated 9 fC a side onto the chain nodes with the same sign on both sides (an estimate from
  operating-point capacitances, not a simulation).
- **Fix:** none in this stage. A clean change needs either a re-bias booster on each pair's n
  line that sources and sinks tens of nA during a change, or a chain whose resistance changes
  without moving its bias lines. The row stays in ``signoff/pending`` with the figures above.

Output switch near the top of the swing
---------------------------------------

- **Failed:** S_top plus S_out of the first switched cap bank (single fingers of 13.33 and 20 um
  for S_top, S_out 13.33/26.67 um and 20/40 um with the PMOS well on VDD) reached 6.0 kOhm for
  group B and 3.6 kOhm for group C at slow_cold near the top of a 0.9 Vpp swing, against 520 and
  350 ohm (``capbank_ron`` on that cap bank, ``signoff sim`` at slow_cold). An earlier version
  of this note put it down to the PMOS half alone, kept the sizes and left the well on VDD.
- **Cause:** every switch was one finger 13 to 40 um wide, and the kit's models make a wide single
  finger far weaker than the same width in 10 um fingers. Near 0.6 V at ss and 0 C the NMOS half
  is also near its threshold, and the PMOS half loses a further factor of two to body effect with
  its well on VDD.
- **Fix:** fingers of at most 10 um, S_out's PMOS in a well of its own on its output, and S_out
  40/160 um (B) and 60/240 um (C). ``capbank_ron`` gives 417 ohm (B) and 275 ohm (C) at
  slow_cold. With the wells back on VDD the same sizes give 560 and 372 ohm, which the planted
  fault ``sout_well_on_vdd.patch`` uses. The 200 ohm aim for group C is missed: it would need
  S_top of about 24 um, whose gate current into the summing node would then exceed the first
  bank's.

Parked S_top leakage
--------------------

- **Failed:** ``thd1k_g15p6`` at fast_hot read -89.3 dB with the first switched cap bank against
  -98.3 dB with the bank before it (``signoff run`` at commits 959eced and 6118123).
- **Cause:** a parked group's top plate is shorted to its bottom plate, which follows the output,
  so the drain of the off S_top swings about the summing node. Its channel leaks only while the
  top plate is below the summing node, and grows about tenfold for every 90 mV further down. Each
  side's leak is therefore one-sided, and the difference of the two is odd in the signal.
  ``capbank_ron`` on that bank at fast_hot gives 36.9 pA into a summing node with its output at
  the bottom of the swing and 10.7 pA at the top. A longer S_top leaks more there: in a deck not
  kept in the project, one off 10 um NMOS at ff and 70 C with its drain 0.27 V below its source
  passed 10 pA at L = 0.13 um and 25 pA at L = 1 um.
- **Fix:** each summing node also takes an off copy of the other side's S_top, from the other
  top plate. Both summing nodes then see the sum of the two leaks, which is common to them.
  ``capbank_ron`` prints a change of the differential current over the swing of 0.0006 pA at
  fast_hot, and 0.25 to 1.1 pA over five mismatch samples, against 52 pA before. With the
  dummies in place, S_top and the dummies shrunk to 0.5 um still left -93.2 dB, which led to the
  next entry.

Gate tunnelling of the wide output switch
-----------------------------------------

- **Failed:** with the leak dummies and the wider S_out, ``thd1k_g15p6`` at fast_hot read
  -93.1 dB (``signoff sim`` at fast_hot), mostly third harmonic, against -95 dB aimed at.
- **Cause:** at code 3 groups B and C are parked with S_out closed. The gate of S_out's NMOS sits
  at VDD and tunnels a current into its channel, that is into the output, which grows steeply as
  the output falls and the overdrive rises. The two outputs swing in opposite directions, so the
  difference of the two currents is odd in the signal, and the output's closed-loop impedance is
  highest at code 3. S_out with 20/40 um in place of 60/240 um gave -96.8 dB, and the PMOS wells
  moved to VDD changed nothing (-92.7 dB).
- **Fix:** the wide S_out conducts only while its group is active, through a NAND of the cross
  driver's low arm and the top driver's high arm. A parked group's bottom plates are held on
  their outputs by a keeper S_keep of 1/2 um. ``thd1k_g15p6`` at fast_hot now reads -98.7 dB
  and ``thd1k_g0`` at slow_cold -92.6 dB. At code 0, where the wide switches conduct,
  ``thd1k_g0`` at fast_hot read -100.6 dB before the keeper was added.

Start-up deck with the switched cap bank
----------------------------------------

- **Failed:** with the cap bank of the glitch-free change, ``startup`` stopped at slow_cold with
  "timestep too small" on the ibias node, 77.6 us into the run, while the outputs sat still
  at 0.425 V (``signoff run`` at commit a53baa7, repeated by ``signoff sim``).
- **Cause:** the solver's time-step control, not the circuit. The same deck with a 0.5 us
  step limit ran through that instant with no event on any probed node, and a 10 us limit
  stalled at the same time point.
- **Fix:** the deck sets a truncation-error tolerance (trtol) of 1 in place of 7. It then gives
  103 us at slow_cold, the figure of the first cap bank.

Sequencer reset
---------------

- **Failed:** with a reset synchroniser of two flip-flops, the reset test of ``gainseq`` counted
  1344 output bits that were X (``tb/run_bench.sh``).
- **Cause:** when RSTN rose before the first clock edge, the registered state took over after
  two edges, while the pin synchronisers that it loads from had only been filled once.
- **Fix:** three flip-flops in the reset synchroniser, so the pin synchronisers and the held code
  are filled before the registered state drives the outputs. The test now counts 0.

Sequencer timing constraints
----------------------------

- **Failed:** the first SDC left the first synchroniser stages untimed (OpenSTA's
  ``check_setup``), and the slack script stopped on ``set_timing_derate -early 0.95 -late 1.05``
  (STA-0110, one of -early and -late at a time).
- **Cause:** a ``set_max_delay -from`` on a port times nothing until the port has an input delay,
  and this OpenSTA takes the two derates as separate commands.
- **Fix:** G0, G1 and RSTN get an input delay of 0, a one-period maximum delay and no hold check,
  and the derate is set in two commands. ``flow/slack.tcl`` fails the run if ``check_setup``
  reports anything.

Operating point with the new switch drivers
-------------------------------------------

- **Failed:** with RC lines of rhigh in the break-before-make drivers, ``thd100`` at slow_cold
  gave no value in a fresh-clone run of ``.ci/run`` at commit d07a872: dynamic gmin stepping,
  true gmin stepping and source stepping all failed. With the lines on rppd, two of the 20
  mismatch samples of ``cm_rest`` at sf, 1.32 V, 0 C (``signoff/crossed.toml``) failed the same
  way in the run at commit 2d51963.
- **Cause:** the drivers, not the amplifier. Operating-point-only copies of the failing decks
  converged with the earlier long-channel delay stages, the thd100 deck with rppd in place of
  rhigh, and both cm_rest samples once the pull-up PMOS of ``risedelay`` was left out. That
  pull-up closed a positive-feedback loop around the ramp's sense inverter.
- **Fix, not yet enough:** the RC lines are rppd (135 kOhm with 0.6 pF, whose tighter spread also
  narrows the gaps to 49 to 76 ns over the corners), and ``risedelay`` has no pull-up. Its sense
  inverter then conducts for a few microseconds while the ramp passes, and draws nothing at rest.
  In the fresh-clone run at commit bd25530 four of the 20 samples of ``cm_rest`` at sf, 1.32 V,
  0 C still gave no operating point, and one more settled with the output common mode at
  0.106 V, while every row of ``signoff/preamp.toml`` gave its figure. The row stands in
  ``signoff/pending``. The drivers are to be made to converge, for example with the earlier
  long-channel delay stages.

Supply rejection at code 0
--------------------------

- **Failed:** with IBIAS and ITUNE from PMOS mirrors on VDD and both codes run, ``psrr`` gives
  59.2 to 79.2 dB at 217 Hz over 20 fixed-seed samples at typ, worst at code 0 in 16 of them,
  against the 65 dB aimed at (``signoff sim signoff/preamp.toml psrr --corner typ --samples 20``
  at commit 9941091, whose cap bank is that of 5be64d7).
- **Cause:** VCM_REF is 0.366 VDD, so the output common mode follows the ripple, and the
  mismatch of the chains turns the common-mode current into the summing nodes into a
  differential signal. The rejection is about 13 dB better at 1 kHz, as a current through the
  chains into the summing nodes would be, and the path costs most at code 0, where Cf equals
  Cin. For the worst sample, bias currents made ideal again moved the figure by 0.02 dB, while
  the top resistor of the VCM_REF divider on a quiet supply raised it from 59.2 to 70.0 dB at
  code 0 (scratch copies of the deck with the same seed, not kept in the project).
- **Fix:** none in this stage. VCM_REF tracks VDD by design, and a reference filtered against
  ripple needs a change to the drawn CMFB. The rows are printed, and the datasheet quotes the
  worst code and sample. With the present cap bank the run at commit bd25530 gave 55.6 to
  78.5 dB at 217 Hz, again worst at code 0.

Operating point of ``hp`` on the drawn core
-------------------------------------------

- **Failed:** CI took 221 to 230 CPU minutes against 200, and ``hp`` was the largest part of it
  (37 of 147 simulated minutes). Each of its 24 runs found the operating point of five instances
  at once by gmin stepping: 716 iterations at typ and 816 to 1,555 in six of the mismatch
  samples, most of them in small steps of gmin between 1 and 0.1 uS.
- **Cause:** direct Newton iteration needs a guess at every node of the circuit (see
  "Operating-point cost"), and the Sparse solver applies each ``.nodeset`` by searching the whole
  matrix. The 2,750 guesses of ``hp`` cost it 25 s of matrix loading, so guesses saved nothing.
- **Fix:** ``benches/hp_guess.inc`` holds the operating point of the deck's circuit at typ, and
  ``hp`` turns ``noopiter`` off and selects KLU, which applies the guesses in a fifth of that time.
  Newton converges in 5 to 19 iterations at typ, fast_hot and slow_hot, and without gmin
  stepping in all 20 mismatch samples. At slow_cold the guess is too far off, and after 100
  iterations gmin stepping takes over as before. ``hp`` at typ now takes 22 s of user time in
  place of 59 s, and no corner moves by more than 0.02 %. ``make guess`` writes the file again and
  must be run after any change to a block: with guesses that miss the circuit's nodes (the
  schematic run, ``--schematic``) the failed attempt and the gmin stepping after it took 113 s at
  typ, against 47 s before.

Latch-up spacing along the NMOS rows
------------------------------------

- **Failed:** parts of three NMOS in the CMFB and seven in the OTA lay more than 20 um from a
  substrate tie (LU.b), while ``signoff run`` passed drc on both blocks. The farthest lay 42.09 um
  away in the CMFB and 20.68 um in the OTA (``layout/latchup.py`` on the layouts of commit
  d0e165e).
- **Cause:** the kit's deck flags an N+ Activ shape only when no part of it lies within 20 um of a
  tie. The CMFB's two 40 um mirror devices stood side by side with ties only at the ends of the
  pair, four 6 um loads stood between two ties, and in the OTA four folding sinks and four booster
  loads did the same.
- **Fix:** a tie after every pair of sinks and loads, one between the mirror devices and one above
  the middle of each. ``layout/latchup.py`` measures every part of each device, and ``make check``
  runs it on every drawn block.
