Design failures
===============

Each entry records what failed in simulation, its cause and the fix that is now in the design.
Figures come from ``signoff sim`` runs of the benches named, on the schematics.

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
