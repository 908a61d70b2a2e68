twill-preamp datasheet
======================

twill-preamp is the microphone preamplifier of a hearing-aid sound processor on IHP SG13G2. It is
a fully differential, capacitively coupled amplifier with four gains (0, 3.5, 6 and 15.6 dB) set
by two pins, a 40 Hz high-pass corner and a 20 kHz audio band. It drives the 2 pF per side
capacitor array of a 10-bit SAR ADC with 0.9 Vpp differential full scale.

The gain is the ratio of the input capacitors (12 Cu, Cu = 7.5 pF of cap_cmim) to the feedback
group that the code selects. A folded-cascode OTA with a PMOS input pair and gain-boosted NMOS
cascodes closes the loop, and a continuous-time resistive-sense CMFB holds the output common mode
at 0.366 VDD. The DC path of each summing node is a tracking pseudo-resistor of 24 balanced NMOS
pairs. Each pair has a replica whose source sits on a buffered copy of the pair's middle node, so
the gate follows the source over the whole swing and the resistance stays 2 N UT / Iu. ITUNE sets
Iu, and the gain pins switch unit legs of its mirror in the ratio 6:4:3:1 together with the
feedback capacitors, so R Cf and with it the corner are the same at every gain.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 60

   * - Pin
     - Type
     - Direction
     - Level
   * - INP, INN
     - analog
     - input
     - Microphone signal through the 90 pF input capacitor of each side, so the source sets no
       DC level inside the IP. Full scale at the output is reached with 0.9 Vpp differential
       divided by the gain.
   * - OUTP, OUTN
     - analog
     - output
     - Common mode 0.366 VDD, 0.9 Vpp differential full scale, 2 pF per side of ADC load.
   * - G0, G1
     - digital
     - input
     - CMOS levels (VSS and VDD). A weak pull-down of about 0.1 uA makes an open pin read low.
   * - IBIAS
     - bias current
     - input
     - 5 uA flowing into the pin from a source tied to VDD. It biases the OTA and the CMFB.
   * - ITUNE
     - bias current
     - input
     - 0.5 uA flowing into the pin from a source tied to VDD. It sets the pseudo-resistors.
   * - VDD
     - supply
     -
     - 1.14 to 1.32 V.
   * - VSS
     - ground
     -
     - 0 V, also the substrate.

Gain codes
----------

.. list-table::
   :header-rows: 1

   * - G1
     - G0
     - Gain
     - Cf
     - Tuning legs
   * - 0
     - 0
     - 0 dB (12/12)
     - 12 Cu
     - 6
   * - 0
     - 1
     - 3.52 dB (12/8)
     - 8 Cu
     - 4
   * - 1
     - 0
     - 6.02 dB (12/6)
     - 6 Cu
     - 3
   * - 1
     - 1
     - 15.56 dB (12/2)
     - 2 Cu
     - 1

OUTP - OUTN follows INP - INN with the gain of the code.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Nominal
     - Max
     - Unit
   * - Supply VDD
     - 1.14
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - IBIAS
     -
     - 5
     -
     - uA
   * - ITUNE
     -
     - 0.5
     -
     - uA
   * - Load on each output
     -
     - 2
     -
     - pF
   * - Source resistance of each input leg
     -
     - 1
     -
     - kOhm

Both bias currents come from outside and were simulated at their nominal values only. There is
no trim, so every figure below is untrimmed. By design the corner is proportional to ITUNE,
because the pseudo-resistance is 2 N UT / Iu. Without ITUNE the chains lose their bias and the
summing nodes their DC path.

Results
-------

The tables give every row of each sign-off configuration at every corner of its run, read from
the run's ``spec/values.csv`` and rounded to four digits. The Source column says where a figure
comes from:

- **extracted**: every cell of the bench was simulated from its extracted layout (Magic, with the
  parallel fingers joined again by ``layout/fingers.py`` and every wiring capacitance kept).
- **extracted, schematic capbank**: the OTA, the CMFB and both pseudo-resistors were simulated
  from their extracted layouts and the cap bank, which is not drawn, from its schematic with
  estimated wire loads. This is every row of ``signoff/preamp.toml`` and
  ``signoff/crossed.toml``.
- **schematic**: every cell of the bench was simulated from its schematic.
- **model**: the figure comes from bench ``model``, the Python model of the amplifier, whose
  parameters come from block simulations at the same corner.
- **RTL**: the gain sequencer's SystemVerilog in its Icarus testbenches.
- **routed layout**: the gain sequencer after the kit's stock OpenROAD flow, timed by OpenSTA.
- **no figure**: the row gave no value in that run.

A range gives the least and greatest of several values at one corner (codes, instances, or
mismatch samples with their count). The limits of the rows in ``signoff/preamp.limits.toml`` are
the specification's. Rows prtrack_loop, prtrack_saturation, prtrack_legs, bbm_gap,
cross_delay_min, cross_delay_max, cross_after_join, ron_b, ron_c, ota_gain, booster_pm,
output_cm_rest, cmfb_error, pr_baseline_r and the printed rows of the model, the gate overshoot,
the cap bank's currents and the supply rejection are the project's own. A stretch row is printed and
gates nothing.

.. include:: datasheet_tables.rst

Tracking chain against the baseline
-----------------------------------

The 100 Hz THD bench (``thd100``) runs the tracking chain and a baseline preamplifier side by
side with the same load and bias. Each tone is sized for 0.8 Vpp from its own amplifier's 100 Hz
small-signal gain. The baseline's output at that drive is smaller than 0.8 Vpp, because its
resistance falls with the swing. The baseline is the same amplifier with one
two-transistor PMOS pseudo-resistor a side, of equal nominal resistance at typ (row
pr_baseline_r). Its gates sit on a fixed divider tap and do not follow the signal. Near the
corner the pseudo-resistor carries signal current, so its resistance moves with the swing and
the output distorts. At typ the tracking chain gives |thd100_g0-typ| (row thd100_g0) and the baseline
|thd100_baseline-typ| (row thd100_baseline), both on the extracted core with the schematic cap
bank, from |results-run|. The baseline is run at typ only.

Dynamic range
-------------

The model predicts SNDR against amplitude through an ideal 10-bit quantizer with 0.9 Vpp
differential full scale, over records of 2^16 samples at 40.2 kHz that a transistor run could
not afford. It balances the charge on both summing nodes and the output with the chains'
measured I-V curves, the OTA's measured DC transfer and transconductance and the .noise density
of each code, all from block runs of bench ``model`` at the same corner, and solves the
equations with fixed-step BDF2 (the Model section of the README gives them). It covers levels from -60 to 0 dBFS at 100 Hz
and 1 kHz at every code. The model was run at the four corners of ``signoff/preamp.toml`` in
|results-run|:

- The model's THD at 100 Hz lies within 0.81 dB of the transistors' at every corner, the
  farthest at slow_hot, where both are near -91 dB (row model_thd100, at most 3 dB).
- Peak SNDR is 61.3 to 61.9 dB over every code, tone and corner, against 61.96 dB for the ideal
  quantizer alone, so the preamplifier's noise and distortion cost at most 0.7 dB at full scale
  (row model_sndr_peak).
- The level at which SNDR would reach 0 dB lies 62.1 to 62.4 dB below full scale (row
  model_dynamic_range). Below about -50 dBFS the tone spans only a few codes and the quantizer's
  error no longer behaves as noise, so the SNDR curve flattens there.

The model leaves out the summing node's parasitic capacitance, the 1 kOhm source, the switch
resistance of the cap bank, the output common mode (held by an ideal CMFB) and the noise above
20 kHz that a sampler with no anti-alias filter folds into the band. At 1 kHz the transistors
show a THD floor near -98 dB at every level (``doc/thd_levels.csv``), which the model, whose
distortion comes from the chains and the OTA's DC transfer alone, does not reproduce. Its
origin was not looked into.

Supply rejection
----------------

Bench ``psrr`` puts 10 mV of ripple on VDD and divides the differential gain by the
differential output per volt of ripple, at 217 Hz and 1 kHz, at codes 0 and 3 side by side.
IBIAS and ITUNE come from PMOS mirrors on VDD in the bench, as they would on a chip. A symmetric
circuit turns no ripple into a differential signal, so the rejection comes from mismatch and is
run with 20 fixed-seed samples at typ, and each sample prints the worse of the two codes. In
|results-run| it was 55.6 to 78.5 dB at 217 Hz and 68.8 to 86.4 dB at 1 kHz (rows psrr_217 and
psrr_1k), worst at code 0: 55.6 to 93.8 dB there against 69.3 to 92.4 dB at code 3. VCM_REF is
0.366 VDD, so the output common mode follows the ripple, and the chains' mismatch turns it into
a differential signal, most at code 0, where Cf equals Cin. The 65 dB aimed at for 217 Hz is
missed (see the failure notes).

Plots
-----

.. figure:: response.png

   Gain against frequency at the four codes, typ. Bench ``hp``, schematic cap bank with the
   other blocks extracted, from |results-run|.

.. figure:: noise_density.png

   Input-referred noise density at 15.6 dB, typ, from ``.noise``. Bench ``noise``, schematic
   cap bank with the other blocks extracted, from |results-run|. Row noise_g15p6 integrates it
   over the shaded band.

.. figure:: thd_levels.png

   THD against differential output level at code 0, typ. The transistor points are in
   ``doc/thd_levels.csv``, from benches ``thd100_levels`` and ``thd1k_levels`` (schematic cap bank
   with the other blocks extracted) in |curves-run|. The model curves are from bench ``model``
   in |results-run|.

.. figure:: sndr.png

   Model SNDR against level through an ideal 10-bit quantizer, every code at 100 Hz and 1 kHz,
   typ. Bench ``model`` in |results-run|.

.. figure:: spread.png

   High-pass corner at each code over the corners and the mismatch samples at typ, THD at
   100 Hz over the corners, and noise over the corners and the crossings of
   ``signoff/crossed.toml``. Rows of the tables above, from |results-run|.

Drawn blocks
------------

The OTA, the CMFB, the tracking pseudo-resistor and the baseline pseudo-resistor are drawn by
KLayout scripts in ``layout/``. Each has its own configuration for DRC, LVS, extraction and a row
on the block alone. The pictures are written by ``doc/layout_pictures.py`` (``make pictures``).

- OTA: the input pair in common-centroid ABBA order with a dummy at each end, in one well tied to
  the tail.
- CMFB: the two sense legs and the reference replica leg in common-centroid order, and the error
  pair in ABBA order.
- Tracking pseudo-resistor: the pairs of the two sides interleaved as upright columns under a
  common-centroid tuning mirror.
- Baseline: one two-finger PMOS a side.

Every part of each NMOS lies within 20 um of a substrate tie (LU.b). The kit's deck judges whole
N+ Activ shapes only, so ``layout/latchup.py`` measures every part (``make latchup``). The farthest
part lies 19.43 um from a tie in the OTA, 12.65 um in the CMFB and 14.00 um in the tracking
pseudo-resistor, and the baseline has no NMOS (``make latchup`` at commit c5b9f14).

.. figure:: layout_ota.png

   OTA.

.. figure:: layout_cmfb.png

   CMFB.

.. figure:: layout_prtrack.png

   Tracking pseudo-resistor.

.. figure:: layout_pr_baseline.png

   Baseline pseudo-resistor.

The cap bank stays a schematic with estimated wire loads and is simulated as transistors in every
row. Groups B and C switch through S_top on the summing-node side and a wide transmission gate
S_out on the output side, which together stay within 520 ohm (B) and 350 ohm (C) over the
0.9 Vpp swing at every corner (rows ron_b and ron_c). The wide S_out conducts only while its group
is active, and a 1/2 um keeper holds a parked group's bottom plates on the outputs. Each summing
node also takes an off copy of the other side's S_top, so the leakage of the parked S_top is
common to both summing nodes (printed rows park_leak_low, park_leak_high and park_leak_diff).
Each switch pair has a break-before-make driver with an RC line in each arm, judged at each
switch's own threshold (row bbm_gap), and the cross bits rise 0.4 to 0.8 us late, so that a join
and a leave on one clock edge join first (rows cross_delay_min, cross_delay_max and
cross_after_join).

The gain sequencer ``gainseq`` (``rtl/gainseq.sv``) is judged on its own and does not yet drive
the cap bank. Its Icarus testbenches check it against a reference model over fixed-seed random
pin, skew and reset sequences (rows gainseq_failures, gainseq_cycles and gainseq_reset), and
``flow/run.sh`` takes it through the kit's stock OpenROAD flow to a routed block, with the slack
at the slow and fast Liberty corners under a 5 % derate and CLK at 1 MHz (rows gainseq_setup_slow
to gainseq_route_drc).

Known limits
------------

Gain change
   The gain pins act at once (direct mode). A feedback group that leaves takes its charge with
   it, so a code change under signal leaves a step at the output that decays with the high-pass
   time constant. Bench ``direct_wait`` (``make wait``) changes code 0 to 3 at the positive peak
   of a full-scale 1 kHz tone at slow_hot, the corner with the lowest high-pass corner, against
   the same instance run again at code 3. The error is 362 mV (412 LSB) 200 us after the pin
   edge, and the output stays within 1 LSB (0.88 mV) from 32.4 ms on, or 32.0 to 34.8 ms over
   five fixed-seed mismatch samples (``make wait`` at commit d07a872). The system must allow
   40 ms after a code change before it uses the output.
   Bench ``function`` dwells 25 ms at each code and judges the last 5 ms (rows function_typ and
   function), and changes codes at whole periods of its tone. The cap bank already holds the
   switches that pass a leaving group's charge to the groups that stay, but the sequencer that
   steps them does not drive it in the top level yet, and a tuning-leg change still overshoots
   every replica loop (row prtrack_legs, unmet).

Start-up
   Row startup gives the time from power-up at 0 V until both outputs and both summing nodes are
   within 20 mV of the operating point that the same deck solves, at code 3. The supply, the
   bias currents and the gain pins ramp together in 10 us. The figure at each corner is in the
   table of ``signoff/preamp.toml``.

What was not simulated
   - The cap bank, its switch drivers and its gain decode have no layout. They are simulated
     from the schematic with estimated wire loads.
   - Noise comes from ``.noise`` alone. ngspice's devices are silent in transient, so the THD and
     function runs are noiseless, and the model takes its noise from the ``.noise`` density.
     ngspice has no periodic noise analysis, and the noise that the ADC's sampling folds into
     the band was not simulated.
   - The IP has no power-on reset, and no power-up other than the common 10 us ramp was run (a
     bias current that arrives late, or a slow supply).
   - Supply rejection was simulated at typ alone, with 20 fixed-seed mismatch samples at codes 0
     and 3 (rows psrr_217 and psrr_1k). Substrate rejection was not simulated.
   - Mismatch was run with 20 fixed-seed samples for the high-pass corner at every code (typ) and
     for the output common mode at rest (typ and two crossings), with 20 for the supply rejection
     and with 5 for the parked leakage of the cap bank at fast_hot. Every other row is at the
     corners only.
   - The bias currents were held at their nominal values, from ideal testbench sources, except
     in ``psrr``, where PMOS mirrors on VDD feed them.

Regenerating
------------

``make curves`` runs the THD against level at typ and writes ``doc/thd_levels.csv``. After a
``signoff run`` of every configuration, ``make datasheet RUN="..."`` writes
``datasheet_tables.rst`` and the plots from ``build/signoff/NAME/``, with RUN naming the run as it
is to be printed.
