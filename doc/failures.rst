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
