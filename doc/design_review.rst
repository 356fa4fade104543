Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it. The table
keeps each fault that was shown, how the design answers it, and the bench and condition that now
cover it. A case with no covering run yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A 1 pF Cc with a 30 uA pair at the gm/ID that fits under VREF puts the crossover at 17 to 20 MHz,
       on top of the 12 to 20 MHz pole of the pair gates behind Rsh, so the differential phase margin
       falls to 38 to 45 degrees and 0.1% settling takes about 300 ns.
     - serious
     - Cc is 3.9 pF per side and the pair is 160/1 um in moderate inversion. The gate pole is part
       of the loop that the loops bench breaks at the outputs.
     - loops (pm_dm) and step (settle_ns) at tt, slow_cold and fast_hot, cm 0, 0.5 and 1. The AC run of
       V(GP,GN)/V(SUMP,SUMN) and the slow_cold .op of the pair are not run yet (pending).
   * - R2
     - One CTL driving the sinks and top sources alike puts a net +Ie into each summing node. At cm 1 the
       top sources fall into triode, the feedback factor drops to about 0.11 and noise, offset and
       settling all fail.
     - serious
     - The top sources copy I_sink - Ie through a one-eighth replica, so no net current enters a summing
       node while the shift is positive. A grounded-gate cascode keeps the replica at the sinks' VDS.
     - dc prints top_headroom_vdd_mv (VSD - VDSAT of the top sources at cm 1, Vid 0 and +-0.2 V) at
       every corner; noise at tt cm 1; step at cm 1 at every corner.
   * - R3
     - A VREF that tracks the pair moves by about 0.2 V over the corners, and the adapter only works for
       VREF between about 0.36 and 0.43 V.
     - serious
     - VREF is half a divider of VDD and half IBIAS times rppd, so the low supply of slow_cold meets its
       high rppd and the high supply of fast_hot its low rppd. It read 0.386 V at tt in a schematic .op of the top cell.
     - loops and startup at fast_hot cm 0 and slow_cold cm 1. dc prints isink_cm0_ua and
       sink_headroom_vdd_mv. The crossings of supply against rppd are not run yet (pending).
   * - R4
     - The noise budget had no flicker at 100 kHz, and the top sources cannot be degenerated.
     - serious
     - Flicker is counted by the kit's models in .noise. Sinks are 4032 um2, top sources 3024 um2 and
       folding sinks 560 um2. The row is still missed (82.8 nV/rtHz at tt, schematic, last make test).
     - noise at tt cm 1, which prints each device's share.
   * - R5
     - A current at the pair gate reaches the source through 1.5 Rsh + Rin + Rs, about 7 kOhm, so small
       sinks give a CMRR that fails in 9 to 14% of the 30 samples.
     - serious
     - Sinks of 4032 um2 with 3108 um2 degeneration resistors, top sources of 3024 um2, shift resistors
       of 1660 um2.
     - dc at tt with 30 samples (cmrr, offset rows). The run with mismatch on the sinks alone is not
       run yet (pending).
   * - R6
     - In power-down, presetting ERR to the largest shift opens a path from VDD through a top source,
       Rsh and a sink: 0.6 to 1.6 mA and current into the pins.
     - serious for power-down
     - CTL (joined to ERR) is held at VSS with PD high, the top-source and Ie gates at VDD, and a switch
       opens each sink's source. The loop restarts from zero shift, and the error amplifier drives
       towards more shift from there.
     - startup prints idd_pd_ua and iin_pd_ua at every corner and cm; the project's rows
       powerdown_supply and powerdown_inputs hold them to 1 uA, and working requires both.
   * - R7
     - The start-up test passed with the adapter loop dead, because the gates sit within 50 mV of VREF
       with the sinks off and the tail was compared with its own corner.
     - minor
     - working needs the gate CM within 15 mV of VREF, each sink at 10 uA or more and the tail within
       10% of 60 uA, starting from power-down.
     - startup at every corner, cm 0, 0.5 and 1.
   * - R8
     - The gain follows on-chip rppd against the fixed 1 kOhm source. The crossing of cold transistors
       with low rppd gives about 1.91, near the 1.9 limit.
     - minor
     - None in the circuit. The crossing is to be run before the corners are closed.
     - step at every corner (function_gain). The crossing run is pending.
   * - P1
     - Presetting ERR towards more shift means a high CTL, which turns the sinks on in power-down, about
       195 uA a pin at cm 1, and no row catches it because the power-down currents were only printed.
     - serious for power-down
     - As R6: CTL at VSS in power-down, start from zero shift. working also requires at most 1 uA of
       supply and pin current in power-down.
     - startup, rows powerdown_supply and powerdown_inputs (supply still 1.7 to 3.1 uA at fast_hot,
       pending).
