Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the
specification followed. Each finding below is a failing case worked by hand through the plan. The
first ten were fixed in the plan before the circuits were drawn. The four cases of the second
reading (S1 to S4) were simulated on the first-cut circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A half-step lag on ref rounded the wrong way: with D(7) = 1.030 ns and D(8) = 1.010 ns
       the search ended on code 7 at +30 ps.
     - serious
     - No lag on ref. A sixth trial adds a half-weight starving leg and adds one code if the
       gate is still late.
     - trim bench prints the chosen code and both neighbours' delays; the logic bench of the
       search is still to come (pending).
   * - R2
     - The fixed part of the opening was 0.5 to 0.7 ns at tt, so no code reached 1.00 ns at ss.
     - fatal
     - The buffered trigger launches the precharge ahead of the delay line; the trimmed edge
       drives only the pd buffer.
     - trim bench prints d0_ps, d31_ps and step_ps at every corner.
   * - R3
     - off released on the senses' trip let a half-switched sense pass a false hit at ff_hot.
     - fatal
     - A replica driver on a 150 fF kit capacitor with a sense copy releases pre_n and off after
       a margin.
     - edge prints off_margin_ps over the 16 senses; pixel_mc prints it over 40 samples; top
       counts any output with no photon.
   * - R4
     - Supply and MIM corner cancelled in the locked corners and hid a 14.7 ns window.
     - serious
     - Window 11.0 to 13.0 ns and hold-off at least 7.2 ns as own rows; timing capacitor of
       gate oxide; a threshold that does not follow vdd.
     - top prints window_ns, holdoff_ns and rearm_ns, held by the rows window, holdoff and
       rearm; crossed corners are run outside CI.
   * - R5
     - The SPAD model kept a photon that arrived below breakdown.
     - serious
     - The model samples the anode at the photon edge and stops for good below 20 uA.
     - tests/test_spad.py.
   * - R6
     - An inverter on the anode raced ref, so the decision moved with the anode's slope.
     - serious
     - The arbiter samples the anode against mid-supply on ref's edge.
     - trim bench prints flip_ps from a 2 ps ref sweep.
   * - R7
     - The avalanche hold was taken against a linear on-resistance; a 1.5 um pull-down was too
       slow.
     - serious
     - Pull-down about 2.2 um; headroom checked at ff_hot and ss_cold.
     - edge at every corner; pixel_mc prints hold_minus_trip_mv.
   * - R8
     - The CPU estimate was about two times low.
     - minor
     - Recosted; each bench records its minutes.
     - CI wall time in the README.
   * - R9
     - Stepping the search on trig's fall assumed a wide trigger.
     - minor
     - The search steps at the window's end.
     - trim_sar.sv clocks on the inverted window; the 1 ns trigger trim run is still to come
       (pending).
   * - R10
     - A re-arm cut short by the window's end overlapped precharge and release.
     - minor
     - A fall of arm releases pre_n at once, ahead of rel.
     - deadtime prints overlap_ps for arm pulses from 50 ps to 1 ns.
   * - S1
     - A 0.5 ns trigger fell before the trimmed edge, so nothing asked for precharge when pd rose;
       a 20 ns trigger was still high at the close.
     - serious
     - The trigger block latches the opening request on trig's rising edge and clears it once the
       window is set, so the delay line and the sequencer see the same request for any width.
     - top runs a 0.5 ns and a 20 ns trigger at every corner; top_typ runs both at tt. The
       deadtime bench still uses a 4 ns trigger (pending).
   * - S2
     - The MIM capacitor's corner alone moved the window outside 11.0 to 13.0 ns.
     - serious
     - Thin-oxide accumulation capacitor, charged from a copy of ibias, with a trip set by a gate
       voltage, not by vdd.
     - rows window and holdoff on every window of top at the three corners; crossed corners are
       still to be run (pending).
   * - S3
     - A photon between the anodes' arming and off's release came out late, and nothing bounded
       that interval.
     - serious
     - off now follows pre_n's release, with the replica sense as an interlock; the senses are
       pulled high during precharge.
     - row off_delay (at most 500 ps) on every opening of top; top and top_typ place a photon
       100 ps after its own anode falls through 50%, inside that interval, and count an output more
       than 1 ns after it as an error.
   * - S4
     - A hold-off of 3 ns passed every row, since no photon fell inside the hold-off.
     - serious
     - Photons 7.0 ns after a detection, which must give no output.
     - top, top_typ and pixel_mc place such a photon; row holdoff holds every hold-off to at
       least 7.2 ns.
