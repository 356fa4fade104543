Design review
=============

The plan was reviewed before any circuit existed, again after the first cut had been measured, once more
when the output CM loop and the power-down switches were rebuilt, and again for the repair of source-CM
steps, for a gain-4 compensation change that was then not built, and with the drawn amplifier for the
model, the integrator's views and the floorplan. Each review worked concrete cases
through the plan by hand. The tables keep each fault that was shown, how the design answers it, and the
bench or run that covers it. In the first four sections the figures come
from the CI run that landed the change each section describes, before the second gain setting was added
(``signoff run signoff/haarfa.toml``, the input stage extracted from its layout with capacitance only, the
other blocks from their schematics). The later sections, on the second gain setting and on the model, take
theirs from the CI run that each names and from ``make crossings`` of the same circuit; where a later change
moved a figure, the row says so and names its run.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A 1 pF Cc with a 30 uA pair puts the crossover at 17 to 20 MHz, on top of the 12 to 20 MHz pole of
       the pair gates behind Rsh, so pm_dm falls to 38 to 45 degrees and settling takes about 300 ns.
     - serious
     - Cc is 4.4 pF per side with a 2 kOhm nulling resistor (4.7 pF with 2 kOhm until every block was drawn,
       then 4.7 pF with 1.75 kOhm until the crossings were mended), Rsh + Z
       is 3.67 kOhm, and the pair is four 80/1 um units a side at 45 uA.
     - loops and step at every corner and cm, every block extracted: pm_dm 57.4 degrees (fast_hot cm 0) and
       settle_ns 184.2 ns (fast_hot cm 1) at worst (signoff run on commit ab182fc). ``make review`` runs bench/gate_pole.sp on the schematic. Its transfer V(GP,GN)/V(SUMP,SUMN)
       read 21.7 MHz at slow_cold with Rsh 2 kOhm; with the string SUMP is tap B and Rsh 0.33 kOhm, so
       it now reads only the shift resistor's own pole, 96 MHz at slow_cold (118 at tt, 135 at
       fast_hot), while the pole of Rsh + Z is in the model bench's loop fit. At slow_cold the pair has
       VSG 484 mV, 1.06 mS a side and 553 mV of VSD above VDSAT, the tail 212 mV of VSD, 111 mV above
       VDSAT (make review of 2026-12-25 on commit ab182fc, schematic).
   * - R2
     - One CTL driving sinks and top sources alike puts a net +Ie into each summing node, and at cm 1 the
       top sources fall into triode.
     - serious
     - The top sources are gone (R9), so nothing but the signal sources feeds the summing nodes.
     - noise at tt cm 1 and step at cm 1 at every corner.
   * - R3
     - A VREF that tracks the pair moves by about 0.2 V over the corners, outside the 0.36 to 0.43 V that
       the adapter works in.
     - serious
     - VREF is half a divider of VDD and half IBIAS into rppd, 0.378 to 0.389 V over the corners.
     - rows sink_current_cm0 (25.6 uA at worst, slow_cold) and sink_headroom_cm0 and _vdd (36.9 mV at
       worst, fast_hot cm 1); loops and startup at every corner and at the six crossings.
   * - R4
     - The noise budget had no flicker, and the top sources cannot be degenerated.
     - serious
     - The kit's models count flicker in .noise. The top sources are gone and the sinks are 4032 um2.
     - noise at tt cm 1 prints each device's share: 45.7 nV/rtHz against 60.
   * - R5
     - A sink current error reaches the source through 1.5 Rsh + Rin + Rs, so small sinks give a CMRR
       that fails in 9 to 14% of the samples.
     - serious
     - Sinks 4032 um2 a side, degeneration rppd 3658 um2, shift resistors 1716 um2 (now 0.33 kOhm from tap
       B of the string, 307 um2, with the same Rsh + Z of 3.67 kOhm).
     - dc at tt with 30 samples: CMRR 55.7 dB in the worst sample. ``make review`` reruns those samples
       with mismatch on the sinks and their resistors only (schematic): offset sigma 0.33, 0.51 and
       0.61 mV at cm 0, 0.5 and 1, and 0.39 mV sigma of the change over the sweep.
   * - R6
     - In power-down a preset ERR opens a path from VDD through a top source, Rsh and a sink.
     - serious for power-down
     - CTL is held at VSS with PD high, the sinks' sources are switched open, and every bias line goes
       to its off rail.
     - rows powerdown_supply and powerdown_inputs: 0.90 and 0.85 uA at worst (fast_hot).
   * - R7
     - The start-up test passed with the adapter loop dead.
     - minor
     - working needs the gate CM within 15 mV of VREF, each sink at 10 uA or more and the tail within
       10% of its design value, starting from power-down.
     - startup at every corner and at the crossings.
   * - R8
     - The gain follows on-chip rppd against the fixed 1 kOhm source, near 1.9 with cold transistors
       and low rppd.
     - minor
     - None in the circuit.
     - step at ss, -40 C, 1.08 V with low rppd in ``make crossings``: 1.9513 at cm 1 with the string (1.9019 with the former network).
   * - P1
     - Presetting ERR towards more shift turns the sinks on in power-down.
     - serious for power-down
     - As R6.
     - As R6.

The measured first cut
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R9
     - Noise 82.8 nV/rtHz at tt cm 1, against 60, led by the sink degeneration and the top sources.
     - serious
     - Top sources removed, Rsh 2 kOhm, sinks degenerated by 0.19 V, folding loads in strong inversion
       and degenerated, a pair of twice the area at 45 uA.
     - noise at tt: 45.7 nV/rtHz at cm 1 (row), 38.5 at cm 0 and 44.0 at cm 0.5 (printed).
   * - R10
     - In power-down O1 floated, and the output drivers drew up to 16.5 uA from the pins.
     - serious
     - O1P and O1N are pulled to VSS in power-down.
     - row powerdown_inputs at every corner, and the crossings: 0.85 uA at worst.
   * - R11
     - The power-down supply current was 0.9 to 3.1 uA at 105 C.
     - serious for power-down
     - Stacked off switches in the sources of the leaking mirrors and of the output PMOS sources.
     - row powerdown_supply: 0.90 uA at worst (fast_hot cm 0), and 0.90 uA at the hot crossings.
   * - R12
     - The output CM was 22 to 24 mV off VDD/2 at one crossing and pm_cm 50.3 degrees at another.
     - serious
     - The whole folding current is under the CM loop, in a fast path on CMC and a slow path behind a
       1 MOhm and 4 pF lag.
     - row output_cm_error (5.2 mV at worst) and pm_cm (62.1 degrees at worst) at every corner;
       the crossings.
   * - R13
     - The top sources went into triode at ff, 105 C, and the sinks kept only 42 mV.
     - serious
     - Top sources removed. The sinks keep at least 30 mV above VDSAT.
     - rows sink_headroom_cm0 and sink_headroom_vdd: 36.9 mV at worst (fast_hot cm 1).
   * - R14
     - The gain at ss, -40 C, 1.08 V with low rppd is 1.901, so Rin cannot be lowered.
     - minor
     - Rin and Rf kept 1.5 and 5 kOhm. The string of the later revision (Rin + Rx 4 kOhm, Rf 10 kOhm)
       narrows the spread.
     - step at that crossing: 1.9513 with the string.
   * - R15
     - Ie sized at the nominal summing node left 9.6 uA in a sink at the cold, low-rppd crossing.
     - serious
     - Ie is 90 uA a side, sized at the lowest V0, the highest VREF and low rppd.
     - row sink_current_cm0 (25.6 uA at worst); dc and startup at the crossings (31.8 uA at worst).
   * - R16
     - A larger pair adds gate capacitance, and with Rsh 2.5 kOhm settling would pass 250 ns.
     - serious at Rsh 2.5 kOhm
     - Rsh is 2 kOhm and the pair 640 um2 a side, with Cc and the nulling resistor set afterwards.
     - step at every corner (186 ns at worst) and at the crossings; the gate-pole run of R1.
   * - R17
     - Ie at 8 nV/rtHz a side needs more degeneration than 1.08 V leaves.
     - minor
     - Ie is degenerated by 0.4 V and budgeted at 10 nV/rtHz a side.
     - noise at tt cm 1 with the core's schematic (``signoff sim ... noise --schematic``, same day): 8.9 nV/rtHz
       for each Ie resistor, and 10.5 for each of the eight sink degeneration segments.
   * - R18
     - The start-up test compared the tail with a fixed 60 uA.
     - minor
     - bench/startup_working.py reads the tail's design value from the sized netlist (90 uA).
     - its unit tests, with a known tail and a garbled netlist.
   * - R19
     - The signal sources carry the shift current, from about -115 to 244 uA a pin, so unequal source
       resistances add offset.
     - minor
     - The datasheet is to state the pin current and the source-imbalance term.
     - dc prints iin_cm0_ua and iin_vdd_ua: -73.0 and 150.6 uA at tt with the string. The datasheet gives the pin current
       against source CM at three corners and the source-imbalance terms of offset (0.15 mV per ohm at
       VDD, tt) and CMRR (75 dB for 1 ohm), from the dc bench of the CI run of 2026-12-25.
   * - R20
     - Swapped error-amplifier inputs might leave a gain-only function_tt passing.
     - minor
     - None needed. The fault's patch now changes the schematic and the layout script alike, because the
       amplifier simulates the extracted core.
     - signoff's fault stage: adapter_inputs_swapped is caught by function_tt.

The rebuilt output CM loop and power-down
-----------------------------------------

One reviewer who had only the requirements and a description of the change worked through it by hand.
Findings 1, 2, 5 and 7 were checked here by simulation, and the design was changed where they held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - The start-up bypass from CMC to CMS is timed against the switch's own threshold, so at ss, -40 C,
       1.08 V it is barely on and the window may close before CMS is up.
     - serious
     - The switch gate is FAST buffered by two inverters, full-rail, and the window is about 7 us.
     - startup at every corner and crossing (working everywhere).
   * - C2
     - With the bypass closed the whole folding current sits on CMC, and the CM loop has no margin.
     - serious
     - Confirmed: pm_cm 0.4, 4.1 and -4.0 degrees with the switch held on (loops bench, schematic).
       CMS is now precharged from a replica diode, not from CMC, so the loop keeps its fast path only.
     - startup at every corner and crossing.
   * - C3
     - With diode loads the CM error amplifier's static error may pass 10 mV once supply, mismatch and
       switch drops add up.
     - serious (likely)
     - None beyond the split paths. At DC the slow path gives the whole folding current to the loop.
     - row output_cm_error at every corner (5.2 mV at worst) and the crossings (7.8 mV at worst). The 30
       mismatch samples of the dc bench print ocm_err_mv in their logs, 8.3 mV at worst at tt, and no row
       holds them.
   * - C4
     - The fast path covers only about 4% of the folding current, so a fast CM disturbance clips until
       CMS follows.
     - minor, no row binds it
     - None yet.
     - Not run: a source-CM step under a 0.8 Vppd output sine.
   * - C5
     - An unswitched VDD/2 divider would draw 5.4 to 6.6 uA in power-down.
     - serious if unswitched
     - Already in the schematic: a PMOS switch (20/0.13 um) opens the divider's upper leg.
     - row powerdown_supply.
   * - C6
     - The stacked PMOS switch in each output source drops 10 to 16 mV and cuts the stage's current.
     - minor
     - The switch is 200/0.5 um. The output stages carry 211 uA at tt (229 uA without the switch).
     - pm_dm and step at every corner.
   * - C7
     - If the supply comes up with PD low, FAST starts at VSS and the bypass never closes.
     - minor
     - Confirmed (outputs at 0.05 V 20 us after a 5 us ramp at slow_cold). The FAST capacitor now
       returns to VDD, so FAST rises with the supply.
     - A supply-ramp transient at tt, slow_cold and fast_hot, cm 0.5 (schematic): the outputs sit within
       5 mV of VDD/2 20 us after the ramp. Not a CI bench.
   * - C8
     - The lag pole is near 8 kHz, not 20 kHz, because the folding gates add 13 to 17 pF.
     - minor, documentation
     - The schematic's comment was corrected.
     - loops at every corner (pm_cm).

Source-CM steps, full swing and the gain string
-----------------------------------------------

The landed amplifier was run with transient benches that no row held then, and the plan for the string
gain network, the second gain setting and the repairs was reviewed (R21 to R30 of the plan's own review).
The rows below are the ones that the source-CM repair and the string answer. The changed plan for that
repair (a slew boost in the error amplifier, dead-zone boosts in the output CM loop, the string) was then
reviewed once more by one reviewer who had only the requirements and that plan, and worked by hand
calculation (N1 to N6). Figures are from the CI run named in README.md unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R25
     - A CM-step bench that times only the later edge times the falling one, where the pair stays on.
     - serious for verification
     - bench/cm_step.sp steps the source CM from 0 to VDD at 20 us and back at 24 us, and
       bench/cm_step.py times each edge in its own window and prints both and the worse.
     - row cm_step (the worse edge), with cm_step_rise_ns and cm_step_fall_ns in every log; the
       bench's unit test gives the two edges unequal time constants in both orders.
   * - R27
     - A source-CM step of VDD took 2.5 us at tt to recover, because the error amplifier slewed the sink
       gates with 20 uA, the pair was cut off, both outputs went to VDD and the output CM loop then
       waited for its lag.
     - serious
     - The error amplifier has an up boost that adds up to 84 uA into CTL once its sense unit carries
       more than 7.5 of its 10 uA, a gate CM error of some tens of millivolts (estimated, not measured), and two PMOS devices share the pair's tail with their gates at VCL, 87 to
       115 mV above VREF, so that while the pair is cut off its tail flows equally into both folding
       nodes and the outputs stay near VDD/2. The output CM loop keeps its small-signal design (N2).
     - row cm_step at every corner: 394 ns at worst (fast_hot), against 1000 ns. The falling edge recovers without a boost of its own.
   * - R28
     - 1.6 Vppd at 10 kHz with the source CM at 0 V read -53.8 dBc at fast_hot, because Rf took 156 uA
       from an output at its positive peak and a folding cascode went into triode.
     - serious
     - The string Rin 2 kOhm, Rx 2 kOhm, Rf 10 kOhm with the shift resistors at tap B halves that
       current. No change to the output stage was needed.
     - row swing_thd at cm 0, 0.5 and 1, every corner: -80.3 dBc at worst (slow_cold, cm 1). At the crossings ff and fs, 105 C, 1.08 V it misses at -64.1 and -64.2 dBc, which signoff/pending keeps open with its attempts.
   * - N1
     - A boost that is off at balance but has 12 to 16 times the main gm while it conducts can overshoot
       and fire the opposite boost.
     - serious
     - The down boost was dropped, so no relay between two boosts is left, and the up boost's mirror
       gain went from 60 to 36 (84 uA at most). In a trace at tt with the mirror gain of 60 (extracted
       core) CTL overshot and the gates sat up to 130 mV below VREF for about 200 ns, which the main
       amplifier took back linearly. The product's gain of 36 was not traced the same way. The
       .ac runs at a held gate CM error that the reviewer proposed were not run.
     - cm_step at every corner; ``make review`` runs cm_step with steps of 0.1, 0.25 and 0.5 VDD
       (121 to 287 ns, no reversal of the boost was looked for).
   * - N2
     - The output CM boosts form a relay loop with 14 to 19 times the fast path's gm, can fire the
       adapter boosts, and park in their band for the lag's 20 us.
     - serious
     - Adopted in another form: the CM boosts were removed (three cuts of them conducted at the working
       point at some corner, doc/notes/cm-boost-dead-zone.md), and the reviewer's tail steering keeps
       the folding nodes' current while the pair is cut off. At the working point the steering devices
       carry 2.1 to 5.2% of the tail, equally on both sides.
     - rows pm_cm and pm_cm_margin (at least 55 degrees, own), output_cm_error, and cm_step's
       cm_step_ocm_mv; ``make review`` runs boost_idle for the steering share (schematic).
   * - N3
     - The 0.8 Vppd settling step reads as a gate CM fall in the pseudo-differential devices and fires
       the down boost.
     - serious
     - There is no down boost. The up boost reads the same step as a fall, so it stays off.
     - row settle; a trace of the step at tt, cm 0.5 (extracted core, 2026-12-25) kept the up boost's
       PMOS diode within 4 mV of VDD.
   * - N4
     - The boost's thresholds and the error amplifier's tail come from different bias lines, so both
       boosts might conduct together during power-up.
     - minor
     - With one boost left they cannot fight. The boost's sense node is held at VSS in power-down and
       its PMOS side is stacked off.
     - row startup at every corner, and the crossings; powerdown_supply. A start-up with a ramped bench
       current was not run.
   * - N5
     - At slow_cold and source CM VDD the driver sinks about 247 uA at 0.14 V on the negative peak.
     - minor
     - No change: the full-swing record at slow_cold, cm 1 reads -80.3 dBc. O1's peak and the cascode
       margin were not printed.
     - row swing_thd.
   * - N6
     - cm_step judges only Vod, so a matched CM limit cycle would pass.
     - minor
     - cm_step also prints the output CM excursion over each window, and the partial steps run in
       ``make review``. No row bounds the CM over the last microsecond of a plateau.
     - cm_step_ocm_mv in every log: 51 mV at worst.

The reviewer also found the string's noise unchanged, not 3.6 nV/rtHz higher: Rin + Rin²/Rf + 2.25 Rsh
is 8.25 kOhm both before and after, and the noise row read 45.7 nV/rtHz against 45.4 before. Checked and found
sound by the same reviewer: the string's gain spread (1.952 to 2.044), the load it puts on the outputs,
the supply (about 1.0 mA at tt), the boost arithmetic and the polarity of every boost, and the static
dead zone of the adapter boost against the gate CM error.

The second gain setting
-----------------------

The plan's own review of the second gain setting (R21 to R26 of its list) was worked before the design.
R25 is in the section above. The rows below give how the landed circuit answers the others and the runs
that cover each: the fresh-clone CI run named in README.md (commit 4f9a5a7), ``make crossings`` and
``make review`` on the same circuit (2026-12-25), all with the input stage extracted except the review
runs marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R21
     - A switch in series with a switched feedback branch at the summing node needs hundreds of um at
       1.08 V and -40 C, whose 2 to 3 pF on each summing node takes pm_dm in gain 2 from 53.7 to about 45
       degrees, while a small one breaks the gain flatness.
     - serious
     - G4 selects the tap of one string that the shift resistors hang from: Rsh2 from tap B, Rsh4 from
       tap A, each joined to the pair gate by an NMOS switch (40/0.13 um) at VREF. No switch carries signal
       current; the switches add 93 Ohm at slow_cold to Rsh in the common-mode path only.
     - loops and step at g4 = 0 and 1: pm_dm 58.5 degrees in gain 2 and 64.8 in gain 4 at worst (both
       fast_hot, cm 0); at the cold, low-rppd crossing 55.5 and 59.8. dc: gain flatness 0.017% in gain 2
       and 0.020% in gain 4 (slow_cold), 0.021% and 0.014% at worst over the crossings.
   * - R22
     - Switching 40% of Cc out in gain 4 moves the zero and lowers pm_dm to about 45 to 49 degrees, and
       raises the CM loop's crossover.
     - serious for the plan as reviewed
     - Cc and its nulling resistor are not switched. The lower feedback factor lowers the crossover in
       gain 4 (4.0 to 4.8 MHz against 6.3 to 7.7) and raises pm_dm. The price is a slower step: gain-4
       settling reads 198 to 250.1 ns, at slow_cold, cm 0, 0.1 ns over the limit, and up to 262.5 ns at
       the hot crossings. Six attempts to speed it up are in
       doc/notes/gain-4-settling-on-the-extracted-core.md. Later, with every block drawn, the nulling
       resistor went to 2 kOhm with Cc at 4.4 pF, and gain-4 settling reads at most 234.8 ns at the corners
       and 243.9 ns at the crossings (signoff run and ``make crossings`` on commit ab182fc), so the row is
       met and no longer pending.
     - step and loops at g4 = 1, every corner and crossing: pm_cm 63.7 degrees at worst at the corners
       and 60.1 at the crossings; settle_g4 (open).
   * - R23
     - An extra Ie unit switched in with G4 also flows at source CM VDD and takes sink headroom there;
       with Rsh4 + Z at 3.67 kOhm the forward shift alone left 20 mV at fast_hot, and Rsh4 of 2 kOhm left
       18.8 uA of sink current at slow_cold, CM 0.
     - serious
     - Rsh4 is 2 kOhm (four 500 Ohm segments, Rsh4 + Z = 4.4 kOhm) and one more Ie unit of 10 uA a side is
       switched in with G4 through a transmission gate on its bias line. At source CM VDD the extra unit's
       current is counted in the headroom row, which holds 30 mV.
     - dc at g4 = 1: sink_headroom_vdd_g4 40.4 mV (fast_hot), sink_current_cm0_g4 28.5 uA (slow_cold);
       at the crossings 51.9 mV and 33.1 uA at worst.
   * - R24
     - In gain 4 CTL was expected near 0.054 V at fast_hot, source CM 0, where the error amplifier's
       output mirror is deeper in triode and the gate CM error passes 15 mV.
     - serious
     - The mirror is 50/2 um (doc/notes/adapter-mirror-pole-in-gain-4.md), and with Rsh4 at 2 kOhm and
       the extra Ie unit CTL stays higher than the plan expected. Over source CM 0 to VDD at the corners and
       the hot crossings the lowest CTL is 0.0657 V in gain 2 and 0.0677 V in gain 4 (ff_hot_low, cm 0),
       with gate CM errors of -12.4 and -11.5 mV. Driven lower by a source CM below 0 V, the error passes
       15 mV with CTL near 0.059 V (-16.4 mV at 0.059 V, fast_hot, gain 2), a CTL that the source range
       does not reach.
     - startup at g4 = 0 and 1, every corner and crossing (gate CM within 15 mV): -12.4 to +13.5 mV.
       ``make review`` runs boost_idle (schematic) down to a source CM of -0.1 VDD in both gains.
   * - R26
     - With Rin 1.5 kOhm and Rf 10 kOhm the cold, low-rppd crossing gives about 3.800 in gain 4, on the
       3.8 limit.
     - minor
     - The string is 2k, 2k, 10k. The gain_network review run (schematic) gives 3.879 to 4.113 ideal at
       the corners and 3.846 to 4.145 at the rppd crossings, and 1.953 to 2.043 in gain 2.
     - step at g4 = 1 in ``make crossings``: 3.8403 V/V at ss_cold_low_rlow, cm 1, and 4.1342 at
       ff_hot_high_rhigh, against 3.8 and 4.2.

Power-down holds with G4 at either level: at most 0.88 uA into the supply and 0.82 uA into either input
pin at fast_hot in both gains, and the same at the crossings. The planted fault g4_decoding_inverted
(tests/faults/) exchanges the outputs of the two G4 inverters and is caught by function_tt_g4 (1.9977 V/V
with G4 high).

A switched nulling resistor for gain 4
--------------------------------------

To speed up gain 4's step we planned to split the nulling resistor into 1.95 and 1 kOhm, with an NMOS
switch (gate SEL2) across the 1 kOhm part, so that Rz stays 2 kOhm in gain 2 and becomes 3 kOhm in gain 4.
Because it changes the differential loop's compensation, the change went to one reviewer who had only the
requirements and the changed plan, and who worked it by hand. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - The switch sits at O1's level, about 0.5 V, with its body at VSS. At slow NMOS, -40 C and 1.08 V
       the threshold shift raises O1 and the switch's own threshold together, and the body effect adds
       more, so the switch can drop out in gain 2 and leave that half with about 3 kOhm, the value whose
       trial broke the model row.
     - serious
     - Not built. A transmission gate at the same level meets R21's problem again at 1.08 V and -40 C.
     - The trial of a fixed 3 kOhm in both gains (doc/notes/gain-4-settling-on-the-extracted-core.md).
   * - S2
     - With the outputs held apart, the two halves' switches see different VGS and can carry different
       Rz, which converts part of a step to common mode.
     - minor
     - Goes with S1.
     - None, not built.
   * - S3
     - By hand the compensation zero lies near 19 MHz with 2 kOhm and near 12 MHz with 3 kOhm, not far
       out and near 30 MHz as the plan said, so gain 2 is more sensitive to Rz than assumed.
     - minor
     - Taken into the note; the trials' figures stand.
     - None.
   * - S4
     - The model is held to the transistors in gain 2 only.
     - minor
     - Stands. The model is built for gain 2, and the README and datasheet say so.
     - model bench, gain 2.
   * - S5
     - The trials cover three corners at cm 0 and 1, not the crossings or pm_cm and pm_adapter, and a late
       lobe near the band can cost more than the 39 ns of margin.
     - minor
     - Not built, so not run further.
     - None.
   * - S6
     - Start-up and G4's state in power-down are not among the change's rows.
     - minor
     - Not built. For the landed circuit startup runs in both gains, and the power-down currents read
       the same with G4 at either level.
     - startup at g4 = 0 and 1.
   * - S7
     - The switch needs junction areas and the SEL2 line a wire load; the CI time of the gain-4 rows is
       not estimated.
     - minor
     - Not built.
     - ``.ci/run``.

Checked and found sound by the same reviewer: Rz at the normal corners, the off switch in gain 4, its
capacitance, charge injection at a G4 edge, the states in between while G4 toggles, the DC rows, noise,
THD at 10 kHz, power-down, and the feedback factors and crossover ratio.

The model in both gains and its speed
-------------------------------------

The plan for the model (R31 to R48 of the plan's own list) was reviewed with the drawn amplifier, before the
model was rebuilt. The rows below are the ones that the model in both gains, its exact stepping and its
speed answer, with the runs that cover each: the fresh-clone CI run of commit f893d3b (2026-12-26, every
block extracted) and the model's own tests of the same commit. R32, R33, R36 to R39,
R43 to R47, R49 and R50 belong to the source-CM and THD comparisons, the integrator's views and the
floorplan, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R31
     - The swapped-inputs fault exchanged only the error amplifier's four main gates and left the boost's
       sense units alone; function_tt caught it by 0.004 V/V for a reason nobody traced.
     - serious for verification
     - The patch swaps every input, the boost's sense units included (XPA5, the one VREF-side unit, onto
       GP). The faulty adapter loop feeds back with the wrong sign and has two latched states; the step
       bench's operating point had landed in the low one, where the triode sinks cut the differential loop
       gain to about 140 and the gain came out 0.7% low (doc/notes/adapter-inputs-swapped-fault.md). The
       fault is aimed at pm_adapter, which reads the inverted loop.
     - signoff's fault stage: pm_adapter -93.0 to -116.8 degrees at tt and fast_hot against at least 50,
       and no crossover at slow_cold, where the operating point latched. The README's fault table gives
       each fault's figure beside its limit.
   * - R34
     - The model's description stood between the README's block diagram and its results.
     - minor
     - The README opens with what the IP is, its block diagram and its results, then the design, the
       layout and the model.
     - Read.
   * - R35
     - At the plan's long step, holding the tanh and the output table over a step adds about half a step of
       loop delay, and the ratio compared the model's record with the transistors' settling step.
     - serious
     - The tanh and the output table are linearised at each step, their slopes enter the loop's 2 x 2
       matrix and their residue its forcing, and the input is a ramp over the step; the step is exact for
       the linearised loop. Parameters are looked up again only when the source CM moves by an eighth of
       the grid. The long records run under Verilator at 100 ns steps. The ratio is taken on one record,
       the swing bench's, run both ways in the same bench run.
     - The model's known-answer test: a 0.8 V step of a linear loop within 1 uV of the closed form at 0.2 ns
       steps, and a 10 kHz sine within 10 uV at 100 ns steps. The model bench: speed ratio 7007 at tt.
   * - R40
     - A run at h against h/4 cannot see the CM grid, the interpolation of three loop fits or the table
       resolution.
     - minor
     - The model's tests run the block runs' parameters of tt and of ff, 105 C, 1.08 V on half the CM grid
       (five loop points, 121 CM points, from ``make model-cases``) against every other point of the same,
       with steps at cm 0.25 and 0.75 that the coarse grid interpolates, beside the known-answer test.
     - tests/test_model.py: the half grid moved settling by 0.93% at most (ff_hot_low, gain 4, cm 0.25)
       and THD by 0.02 dB, against 1%.
   * - R41
     - The CI run took 32 minutes on 8 cores before the model gained its second gain, its transistor
       records and Verilator builds, and a 2-core machine has a quarter of the cores.
     - serious
     - Beyond the steps that it is held to, the model bench runs one transistor record, the swing record
       for the speed, at tt alone. The step deck starts from the dc bench's nodeset: at tt, cm 0 its
       operating point had fallen back to source stepping, four minutes a run, in the step bench, the model
       bench and two faults. The swapped-inputs fault reruns the loops bench, not the step bench.
     - ``.ci/run`` in a fresh clone with an empty HOME: 18.5 minutes on 8 cores (102.5 CPU-minutes); the
       spec stage of haarfa.toml took 731 s and its faults 91 s, against the 1109 and 535 s that the plan's
       R41 quotes. Pinned to two cores (``taskset -c 0,1``, CI=true, commit 520ca91, the documents only
       after f893d3b) it took 60.7 minutes, the spec stage 2879 s and the faults 173 s.
   * - R42
     - A speed row that divides wall times of a 0.15 s run fails at random on a shared machine.
     - serious
     - Each simulator's time is its child process's CPU seconds per simulated ms, the build left out; the
       model's is taken on 1000 periods of the same stimulus. The row model_speed is a stretch row and
       gates nothing; the aim is 10,000.
     - Model bench at tt: transistors 45.1 s per ms, model 6.4 ms per ms, ratio 7007 in the CI run above
       (9615 on an idle machine). A unit test holds the CPU reading to a busy and an idle child.
   * - R48
     - The slopes of the tanh and of the output table follow the state, so no transition matrix computed
       once per grid point and step size can hold them.
     - minor
     - The 2 x 2 transition matrix and its integrals are computed in closed form at every step from the
       present slopes, and a step is split where the tanh's argument or the table position would move
       too far within it.
     - tests/test_model.py: settling at 0.2 against 0.05 ns and THD at 100 against 25 ns, on tt and on
       ff_hot_low, moved no settling time by more than 0.2% and no THD by more than 0.004 dB.

One change goes beyond the plan: the model adds the closed loop's direct transmission at its outputs,
fitted from a closed-loop AC block run, because the loop-gain fit alone left the model's gain-4 step ending
one lobe early at tt and fast_hot (17.4% and 18.1% against the 15% row). It changes the model, not the
circuit, and was not reviewed separately (doc/notes/model-gain-4-step-and-the-direct-term.md).

The documents on step settling
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - Settling figures from blocks joined by estimated wire loads left unsaid that the drawn top cell
       settles later, and that gain 4 misses there with fingers apart, where the fringe, not junction
       capacitance, differs.
     - serious
     - Documents corrected.
     - Read.
