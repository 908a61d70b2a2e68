Design review
=============

The plan was reviewed twice before any circuit was drawn, by reviewers who saw only the
specification and the plan. The first review gave findings R1 to R12, whose fixes are in the
architecture. The second gave S1 to S3. The built schematic was then reviewed by running the
benches at the crossings of the specification's ranges and under mismatch, which gave T1 to T5.
The plan of the glitch-free gain change was reviewed by hand (U1 to U4), and the drawn core was
run at limits and mode changes (V1 to V6). The landed switched cap bank was run on the extracted
core at the top of the swing, at code 0 and against its own timing budgets (X1 to X5), and the plan
of the pre-set chain banks added W4 for the cap bank's drivers. Each row names the failing case, its severity, the fix
we took and the bench or row that covers it. "Row" means a row of the specification's limits
judged by ``signoff run`` at every corner unless the row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS pseudo-resistor elements at slow_cold, 0 dB, negative peak: the replica gate would
       sit near 0 V, the chain resistance rises up to 2.2 times at each peak and HD3 reaches
       -55 dB.
     - blocks thd100_g0
     - NMOS elements on the common substrate. Each replica's source sits on a buffered copy of
       the middle node, so element and replica share source potential and bulk.
     - Row thd100_g0 at slow_cold. Bench ``prtrack_dc`` prints the least node margins and the
       deviation from the tanh law at every corner.
   * - R2
     - A diode-connected nA replica sits at about 1.25 UT at fast_hot, so the element carries
       about twice Iu and the corner moves to 76 Hz.
     - blocks hp_g15p6
     - The replica is saturated by construction (see S1), and every nA device that must be
       saturated keeps at least 4 UT.
     - Rows hp_g15p6 and hp_g15p6_mismatch at fast_hot. ``prtrack_dc`` prints sat_margin_ut.
   * - R3
     - ``.noise`` divides by the response that includes the high-pass roll-off, so the chain
       gives 6.7 uV at fast_hot with Cu = 2 pF and the total reaches 10.2 uV.
     - blocks noise_g15p6
     - Cu = 2.5 pF and an OTA share of at most 4.5 uV in the plan. Leakage shot noise on the
       summing nodes, which the plan did not count, then made us raise Cu to 7.5 pF, use NMOS-only
       feedback switches and resize the OTA input pair (see the failure notes). The 6 uV stretch
       row stays unmet.
     - Row noise_g15p6 at every corner.
   * - R4
     - The CM load falls from 14.5 pF at 0 dB to 5.9 pF at 15.6 dB, so a CM loop checked only at
       0 dB can ring at 15.6 dB.
     - hides a stability_cm failure
     - The stability bench steps the CM loop of one instance at each code and reports every one.
     - Row stability_cm.
   * - R5
     - A well on each middle node makes the chain an RC line that raises the 15.6 dB gain by
       0.16 to 0.24 dB.
     - costs gain_g15p6 margin
     - Elements on the substrate, middle-node capacitance N Cd below 1 % of 6 Cf.
     - Rows gain_g15p6 and hp_g15p6.
   * - R6
     - With Rs of 4 MOhm the 15.6 dB loop gain at 1 kHz is 41 dB and the OTA alone gives
       about -55 dB THD.
     - costs thd1k_g15p6 margin
     - Rs of at least 12 MOhm, one open-loop HD3 figure for the OTA, contributions added in
       amplitude.
     - Row thd1k_g15p6, and the project's own row ota_gain (bench ``ota_open``, open-loop gain at
       1 kHz at least 64 dB) at every corner.
   * - R7
     - A code change under signal leaves a step at the output that needs 20 to 25 ms to decay.
     - blocks function
     - The function bench dwells 25 ms at each code and measures the last 5 ms. The datasheet
       states the step.
     - Rows function_typ and function.
   * - R8
     - VCM_REF = 0.37 VDD is 12 mV from the output_cm limit at 1.32 V.
     - costs margin
     - VCM_REF = 0.366 VDD and a CMFB systematic error under 10 mV.
     - Row output_cm.
   * - R9
     - Two decoders of a slow or floating gain pin can disagree, giving a 10 Hz or 160 Hz corner.
     - unsafe corner
     - One decoder in ``capbank`` drives both cells, and weak pull-downs make a floating pin
       select code 0.
     - Bench ``hp`` has an instance with both pins open, printed under fc_g0_hz, so row hp_g0
       judges it.
   * - R10
     - A switched nA leg leaks half its current at fast_hot.
     - costs hp margin
     - Legs are switched at the ITUNE level (about 83 nA) and divided down afterwards.
     - Rows hp_* at fast_hot.
   * - R11
     - The summing nodes' common mode settles with R (Cin + Cf + Cp), 30 to 37 ms, so a 0.1 s
       deck cannot show it.
     - deck too short
     - The start-up deck runs 0.2 s.
     - Row startup.
   * - R12
     - A single-pole OTA in the model makes an explicit solver take about 10^7 steps a second.
     - model run time
     - Fixed-step BDF2 with Newton's method, two steps a sample, compiled for one tone at a
       time. The first, numpy-batched solver took 2 min 49 s at typ (see the failure notes).
     - Bench ``model``: 117 records of 2^16 samples in 17 to 20 s at each corner. Row
       model_thd100.
   * - S1
     - An NMOS follower from the replica's drain to its gate needs 1.16 V at slow_cold and 0 dB
       when it leaves 4 UT at fast_hot, above the 1.14 V supply.
     - blocks tracking at signal peaks
     - The replica's drain is folded into a PMOS cascode whose gate is on the copy of the middle
       node. The replica's VDS is then a PMOS VSG, and an NMOS sink at the cascode's drain
       drives the element gates.
     - Bench ``prtrack_dc`` at every corner, codes 0 and 3, judged by the project's own row
       prtrack_saturation (at least 4 UT).
   * - S2
     - The start-up row passes when the circuit powers up into a stuck state, because the final
       values could be a rail.
     - dead part reported as started
     - The start-up measurement fails unless both outputs and both summing nodes end within
       20 mV of the operating point solved for the same corner and code.
     - Row startup, and the unit test of ``twill settle`` with a stuck final state.
   * - S3
     - No bench shows the replica loops' stability, and small-signal rows cannot see ringing.
     - can hide an oscillation
     - Bench ``prtrack_step`` steps the chain with time steps well below the loop's time
       constant and prints the worst replica-loop overshoot at codes 0 and 3, judged by the
       project's own row prtrack_loop (at most 10 %) at every corner.
     - Row prtrack_loop.
   * - T1
     - At sf, 1.14 V, 70 C, code 0 and the negative output peak, the follower of the middle-node
       copy (xf) had 3.62 UT across it. The fast PMOS lowers its source and the slow NMOS sense
       diode raises its drain.
     - fails prtrack_saturation at a crossing
     - xf and xf2 narrowed to 1.6u/4u, so they take more VSG together. The least margin over the
       locked corners and 24 crossings is now at slow_cold.
     - Row prtrack_saturation at every locked corner, and in ``signoff/crossed.toml`` at sf,
       1.14 V, 70 C.
   * - T2
     - With 12 fixed-seed samples at ss, 1.32 V, 0 C the output CM at rest spread from 0.474 to
       0.515 V. The CMFB turned the sense error into sink current with only about 35 uS a side.
     - leaves output_cm's range
     - A slow integrator drives the error pair's reference gate, so the CM loop has DC gain and
       the remaining error is the integrator's own offset. The reference divider is 1 um wide.
     - The project's row output_cm_rest (bench ``cm_rest``, 20 samples) at typ, and in
       ``signoff/crossed.toml`` at sf and ss, 1.32 V, 0 C.
   * - T3
     - The start-up figure timed only the outputs, while the summing nodes could take 80 to
       120 ms to reach their operating point at slow_cold, code 3.
     - hides a slow start
     - ``startup`` judges both outputs and both summing nodes against the operating point the
       same deck solves, and starts from the unpowered state. When the replica loops wake, the
       pair gates tie each summing node to its output, so no circuit change was needed.
     - Row startup.
   * - T4
     - The gain-boost loops, opened at the cascode gate in the amplifier, had 46 to 50 degrees of
       phase margin at 4.1 to 5.3 MHz, and no row covered them.
     - stability not shown
     - A 4u/3u PMOS gate capacitor on each booster output. The OTA brings each booster output
       and its cascode gate out as separate ports, which the level above joins, so the loop can
       be opened on the drawn cell.
     - The project's row booster_pm (bench ``ota_boost``, at least 45 degrees) at every locked
       corner and crossing.
   * - T5
     - Every deck spent most of its time in ngspice's operating point: direct Newton iteration
       never converges here, and the deck then fell back to gmin stepping after 1,000 wasted
       iterations.
     - CI time
     - ``noopiter``, so gmin stepping starts at once. An instance now needs about 430 iterations
       in place of 1,431. The extracted blocks are simulated with the parallel fingers of each
       device joined again (``layout/fingers.py``), so the drawn core costs about what the
       schematic did. ``hp``, the costliest deck, starts Newton from a guess at every node
       (``benches/hp_guess.inc``, written by ``make guess``) with KLU, and converges without gmin
       stepping at typ, slow_hot, fast_hot and in its mismatch samples.
     - The user time of ``.ci/run``.
   * - U1
     - Shorting a leaving capacitor adds its bottom plate's charge to the summing node, which
       cancels the top plate's, so the output keeps its old value and the click stays (170 to
       424 LSB). A change from code 1 to 2 with G1 ahead of G0 passes through code 3 and asks
       for 1.35 V differential.
     - the click stays, clipping on the way
     - Both bottom plates of a leaving group are lifted off their outputs and joined through
       S_cross, so the differential charge passes into the summing nodes. Joins run before
       leaves. The switches and their break-before-make drivers are in ``capbank``, and the
       sequencer ``gainseq`` steps the state bits, but it does not drive the cap bank in the top
       level yet.
     - Row bbm_gap (bench ``capbank_bbm``) for the drivers. Row gainseq_failures for the order
       of the steps and a change from code 1 to 2 with skewed pins, in RTL. The whole circuit's
       change waits for gain_step (``signoff/pending``).
   * - U2
     - A join from code 3 at fast_hot connects a parked group across the 52 mV between summing
       node and output, which steps the output common mode by 31 to 41 mV.
     - breaks a 20 mV budget
     - The budget is 50 mV, back within 5 mV in 25 us.
     - The common-mode step printed by gain_step, not built yet (``signoff/pending``).
   * - U3
     - The plan's unit current of 1.56 nA belongs to Cu = 2.5 pF and gives a 13 Hz corner with
       the built 7.5 pF.
     - wrong bias for a bench that follows the plan
     - The plan states the built 4.7 nA a unit leg.
     - Rows hp_* at every corner and with mismatch.
   * - U4
     - A ring of full dummy units around the 48-unit array adds 0.16 mm2.
     - area
     - A narrow strip of dummy cap_cmim around the array.
     - The cap bank's drawn area, once it is drawn in a later stage.
   * - V1
     - Code 0 to 3 at the output's peak (1 kHz, slow_cold) leaves -330 mV and stays above 1 LSB
       for 28.1 ms, longer than the 25 ms wait the documents promised.
     - breaks the documented wait
     - The documents give the wait measured in direct mode at slow_hot, the corner with the
       lowest high-pass corner. The glitch-free change that removes the step waits for the
       sequencer.
     - Bench ``direct_wait`` (``make wait``) at slow_hot, printed in the README and the
       datasheet. gain_step is pending.
   * - V2
     - A tuning-leg change from code 3 to 0 moves vbp within a few us while each pair's sink line
       n follows tens of us later, so every replica loop drives its gates about 0.3 V past their
       new level and the chains conduct hard (67 LSB after a join).
     - a join that charge balance makes clean still clicks
     - No fix yet. Three attempts at faster sink lines broke the chain's DC law or kept a 300 mV
       overshoot (see the failure notes). A re-bias booster on each pair's sink line, or a chain
       whose resistance changes without moving its bias, is the next step.
     - Row prtrack_legs (bench ``prtrack_legs``, at most 6.6 fC a side) at every corner, which
       fails and stands in ``signoff/pending``. Row prtrack_legs_overshoot prints the gate
       overshoot.
   * - V3
     - Bench ``function`` changes codes at whole periods of its tone, where the output is near
       zero, so no row sees V1.
     - hides V1
     - Codes are to change at the tone's peak in sequenced mode.
     - Waits for the sequencer (``signoff/pending``, item function-sequenced). Bench
       ``direct_wait`` changes at the peak in direct mode.
   * - V4
     - The OTA gives 7.3 to 8.0 uV of the input noise against its 4.5 uV budget, the thinnest
       margin of all rows.
     - noise margin
     - None in this stage. Group A's switch is gone (V6).
     - Rows noise_g15p6 and noise_stretch at every corner.
   * - V5
     - The IP takes about 0.48 mm2 against the plan's 0.12.
     - plan wrong
     - The plan states 0.5 mm2.
     - The area figure of each drawn block's lvs check (``signoff/ota.toml`` and the others).
   * - V6
     - The always-closed group A switch tunnels 1.6 uV of the 9.1 uV input noise into the summing
       node at fast_hot, 15.6 dB.
     - noise
     - Group A is wired to the summing node with no switch.
     - Row noise_g15p6 at every corner.
   * - X1
     - S_top plus S_out reach 3.3 kOhm (group C) and 5.7 kOhm (group B) near the top of a 0.9 Vpp
       swing at slow_cold, against 350 and 520 ohm. Every switch is a single finger 13 to 40 um
       wide, and S_out's PMOS sits in a well on VDD.
     - breaks the series-resistance budget tenfold
     - Fingers of at most 10 um, S_out's PMOS in a well of its own on its output, S_out 40/160 um
       (B) and 60/240 um (C), S_top 10 um (B) and 16 um (C). ``capbank_ron`` gives 417 and 275 ohm
       at slow_cold.
     - Rows ron_b and ron_c (bench ``capbank_ron``) at every corner, and the planted fault
       ``sout_well_on_vdd.patch``. Row stability_diff with its step at the full-scale peak.
   * - X2
     - Supply rejection is quoted at 15.6 dB only, with ideal bias currents.
     - quoted where it looks best
     - ``psrr`` runs codes 0 and 3 side by side with 20 fixed-seed samples, IBIAS and ITUNE from
       PMOS mirrors on VDD in the bench, and prints the worse code. In the run at commit bd25530
       that is 55.6 to 78.5 dB at 217 Hz, worst at code 0, and the documents quote it. The 65 dB
       aim is missed. VCM_REF follows VDD by design (failure notes).
     - Printed rows psrr_217 and psrr_1k at typ, 20 samples.
   * - X3
     - The direct mode's 35 ms wait has no margin: 32.2 ms at full scale, about 34.8 ms with the
       corner's mismatch spread.
     - wait without margin
     - ``direct_wait`` runs at full scale, against the same instance run again at code 3, nominal
       and with five fixed-seed mismatch samples at slow_hot: 32.0 to 34.8 ms. The documents now
       allow 40 ms.
     - ``make wait`` (``benches/direct.toml``, not in CI), at commit d07a872.
   * - X4
     - The conducting S_top of B and C tunnel 0.51 nA into each summing node at fast_hot, and a
       parked S_top leaks 14 to 41 pA that follows the signal. ``thd1k_g15p6`` at fast_hot fell
       from -98.3 to -89.3 dB.
     - costs THD at code 3, and an estimated 3.6 uV of input noise at 0 dB
     - S_top narrower (10 and 16 um against 13.33 and 20 um). Each summing node takes an off copy
       of the other side's S_top, so the parked leak is common to both nodes. The wide S_out,
       whose gate tunnelling into the output cost a further 5 dB, conducts only while its group is
       active, and a 1/2 um keeper holds parked bottom plates. ``thd1k_g15p6`` at fast_hot reads
       -98.7 dB.
     - Rows thd1k_g15p6 and thd1k_g0 at every corner. Printed rows sum_gate_current,
       park_leak_low, park_leak_high, park_leak_diff and park_leak_diff_mismatch
       (``capbank_ron``).
   * - X5
     - The gap row judges break-before-make at VDD/2, but a PMOS half conducts only below about
       0.2 V and hi_n falls in 12 ns straight from the slow delay node.
     - the 5 ns floor proves little
     - ``capbank_bbm`` judges each switch from its terminal voltages against a VT measured in the
       deck at the corner. hi_n and lo_n are buffered, and the delay lines are RC lines.
     - Row bbm_gap at every corner (49 to 76 ns) and the planted fault ``bbm_bypassed.patch``.
   * - W4
     - Between codes 1 and 2, one clock period with Cf at 12 Cu leaves about 1.2 LSB at full scale
       at code 2.
     - breaks the 1 LSB budget of a gain change
     - The join and leave step 1 share a clock edge, and the rising edge of each group's cross
       bit is delayed by 0.4 to 0.8 us in the cap bank (``risedelay``), so the join acts first.
     - Rows cross_delay_min, cross_delay_max and cross_after_join (``capbank_bbm``), and the
       planted fault ``cross_delay_bypassed.patch``. The change itself waits for the sequencer
       in the top level (gain_step, pending).
