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
     - trim bench prints the chosen code and both neighbours' delays; sar_bench places 1.00 ns at
       0.1, 0.4, 0.6 and 0.9 of a step on both sides at 20, 27 and 33 ps steps and checks the
       nearer code (row sar_bench).
   * - R2
     - The fixed part of the opening was 0.5 to 0.7 ns at tt, so no code reached 1.00 ns at ss.
     - fatal
     - The buffered trigger launches the precharge ahead of the delay line; the trimmed edge
       drives only the pd buffer.
     - trim bench prints d0_ps, d31_ps and step_ps at every corner.
   * - R3
     - off released on the senses' trip let a half-switched sense pass a false hit at ff_hot.
     - fatal
     - A replica driver with a copy of the 150 fF junction and a sense copy releases pre_n and off
       after a margin. The copy is thin-oxide channel, since a MIM copy ran ahead of the anodes at
       ff_hot and behind them at ss_cold.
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
     - trim_sar.sv clocks on the inverted window; sar_bench checks that the code steps only at
       the window's end for 0.5, 1 and 20 ns triggers, and `make trim_short_trigger` records the
       same code with 1 ns and 4 ns pulses through the model (doc/trim_short_trigger.md).
   * - R10
     - A re-arm cut short by the window's end overlapped precharge and release.
     - minor
     - A fall of arm releases pre_n at once, ahead of rel; pre_high rises slower, so rel waits
       until pre_n is clear (6.5 ps of overlap at ff_hot, found once the overlap was measured
       between interpolated crossings).
     - The overlap bench runs re-arms cut short 1 ns to 50 ps before the window's end at the
       three corners (own row overlap, at most 0 ps).
   * - S1
     - A 0.5 ns trigger fell before the trimmed edge, so nothing asked for precharge when pd rose;
       a 20 ns trigger was still high at the close.
     - serious
     - The trigger block latches the opening request on trig's rising edge and clears it once the
       window is set, so the delay line and the sequencer see the same request for any width.
     - top runs a 0.5 ns and a 20 ns trigger at every corner; top_typ runs both at tt. The
       deadtime bench opens with 0.5 ns and 12 ns triggers at codes 31 and 0, the long one
       still high at its 4 ns window's close (C7).
   * - S2
     - The MIM capacitor's corner alone moved the window outside 11.0 to 13.0 ns.
     - serious
     - Thin-oxide accumulation capacitor, charged from a copy of ibias, with a trip set by a gate
       voltage, not by vdd.
     - rows window and holdoff on every window of top at the three corners; the crossed corners
       in doc/crossed_corners.md.
   * - S3
     - A photon between the anodes' arming and off's release came out late, and nothing bounded
       that interval.
     - serious
     - off now follows pre_n's release, with the replica sense as an interlock; the senses are
       pulled high during precharge.
     - row off_delay on every opening of top; top and top_typ place a photon inside that interval
       and count an output more than 1 ns after it as an error. D3 moved the photon and the start of
       off_delay to the anode's V_EX crossing, and the limit from 500 to 600 ps.
   * - S4
     - A hold-off of 3 ns passed every row, since no photon fell inside the hold-off.
     - serious
     - Photons 7.0 ns after a detection, which must give no output.
     - top, top_typ and pixel_mc place such a photon; row holdoff holds every hold-off to at
       least 7.2 ns.

Review of the first whole circuit
---------------------------------

The first whole circuit was read netlist by netlist and its benches were rerun with the internal nets saved. Each
row names the bench and row that now cover it. "The CI run" is the clean-clone run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - The trim logic was never reset in the whole-circuit benches, so they all ran at code 00000.
     - serious
     - The benches hold rst_n low until 20 ns after the supply settles; the reset bridge samples at 50 mV;
       top_typ trims before its photon periods.
     - Every whole-circuit bench prints code and cal_done in the CI run; top_typ prints the trimmed code and
       fails if cal_done stays low.
   * - C2
     - A SPAD with under half the bench model's current held its anode below the sense trip against a
       saturated 2.2 um pull-down.
     - fatal
     - The strong pull-down drives only the edge (kick, ended by the replica); a 0.42/2 keeper on pd holds
       the anode.
     - Row detection (bench detect, a 1 mA SPAD) at every corner; pixel_mc prints rise_ps.
   * - C3
     - The slow corner was one serial handshake: re-arm 10.7 to 11.0 ns, off 586 ps after the anodes, and a
       precharge floor at 1.30 ns.
     - fatal
     - Pre-arm from an early trip on the hold-off ramp; precharge from the latched trigger in three gates;
       rel falls at the end of every close; a one-gate close.
     - Rows rearm and off_delay on top at every corner; pixel_mc prints both over its 40 samples; trim prints
       d31_ps.
   * - C4
     - The trim span at tt was 0.94 to 1.30 ns.
     - serious
     - With C3, and a delay line retuned for the shorter fixed path.
     - trim prints d0_ps and d31_ps at every corner.
   * - C5
     - The arbiter sat undecided at 1.16 V after the first trial at ss 1.62 V 27 C.
     - serious
     - Reset pfets on the comparator's inner nodes, low-threshold latch devices.
     - trim fails on any decision that is not at a rail 1 ns after ref; the flip point is bisected.
   * - C6
     - CI took 4,409 s.
     - serious
     - A 50 ps largest step apart from the print step (1.84 ps on edge at ss_cold); plain trim decks with
       all codes in one transient and a bisected flip point.
     - CI wall time and CPU minutes per bench in the README.
   * - C7
     - The deadtime bench never opened at code 31 or with 0.5 and 20 ns triggers.
     - minor
     - The bench opens through the delay line at codes 31 and 0 with a short and a long trigger
       (0.5 ns, and 12 ns against a 4 ns window).
     - Row dead_time on deadtime, which prints the opening dead time of each code and width.
   * - C8
     - The first decision after the ramp called a 984.8 ps opening late at tt.
     - minor
     - The mid reference was still settling (70 kohm against its capacitor to ground); it now has a MIM
       capacitor to each rail.
     - trim prints first_delay_ps and first_early.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - kick ending at 10% of vdd left a keeper to settle the anodes for nanoseconds.
     - serious
     - kick ends once the replica is within 2% of ground; the keeper is 0.42/2.
     - edge prints off_level_mv, the worst anode's level when off is released.
   * - V2
     - With rel and pre_n both switched from the trigger, no code reached 1.00 ns at ss.
     - serious
     - rel falls at the end of every close; the trigger only drops pre_n.
     - trim prints d31_ps; deadtime prints the opening dead time at code 31.
   * - V3
     - Photon to re-armed at ss_cold summed to 9.3 of 9.5 ns before mismatch.
     - serious
     - Pre-arm; hold-off timing 7.3 ns, shortest at tt; forty-unit bias copies and a 30 uA trip
       load, so the slow and fast corners end together and mismatch is smaller.
     - Rows holdoff and rearm on top; pixel_mc prints both; the crossed corners in doc/crossed_corners.md.
   * - V4
     - A reset held until vdd passed 1.62 V never ended at ss_cold.
     - serious
     - rst_n is released 20 ns after the supply settles.
     - trim and top_typ print cal_done and fail without it.
   * - V5
     - CI came to about 65 minutes on 8 cores before the extracted pixel.
     - serious
     - As C6; locked sample counts kept.
     - CI wall time in the README.

Review of the corners, layout and model landing
-----------------------------------------------

The landed circuit was read block by block and its CI rerun in a clean clone; the plan's new parts (modes, the drawn
tree and the cost) were read by a second reviewer (G1 to G5). The rows below are the ones this landing acts on; G1,
G2, G4, G5 and D9 belong to the drawn tree and the modes, which are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The clean-clone CI took 360 CPU minutes on 8 cores; on 2 cores it would not land.
     - serious
     - skew on the pixels and tree alone; the model's and trim's code decks on the opening path;
       pixel_mc on one pixel; deadtime without the short re-arms; trapezoidal rule where no figure
       moved; detect at a 50 ps largest step.
     - The README's table of CPU minutes per bench and ``ci cpu time`` from the clean-clone CI run of 4399a10.
   * - D2
     - The model bench ran three ngspice processes at once on one scheduled core.
     - serious
     - Its decks, and trim's, run one after another.
     - Every model and trim run in the clean-clone CI run of 4399a10; each prints cpu_seconds for itself and its children.
   * - D3
     - A photon at its anode's V_EX crossing came out 1.096 ns later at ss_cold.
     - serious
     - Wider sense boost pair, AOI21 pull-up, tree detection edge and off release path (935 ps at
       ss_cold); the armed photon of top and top_typ sits at the crossing; off_delay is measured from
       a0's crossing, its limit derived again as 1 ns less 390 ps from off to out at ss_cold and
       10 ps of a0's lag: 600 ps.
     - Rows function, function_typ and off_delay in the clean-clone CI run of 4399a10.
   * - D4
     - The co-simulated trim logic stops ngspice with a time reversal when the supply rings
       (0.375 ns into a copy of edge_supply at tt).
     - minor
     - Only top, top_typ and the trim search co-simulate it; the other benches hold code 10000 on
       the same standard cells.
     - top, top_typ and trim in the clean-clone CI run of 4399a10 print the code and cal_done.
   * - D5
     - The macro had no supply network in any bench.
     - minor
     - edge_supply: 1 nH and 0.2 ohm in each rail, 50 pF on the die; no decoupling in the macro,
       since most of the bounce is the anodes' discharge returning through vss; the datasheet gives
       the network, the bounce and the peak current.
     - Own row edge_supply at the three corners in the clean-clone CI run of 4399a10.
   * - D6
     - The datasheet said six trigger periods for a search, the README seven.
     - minor
     - Both say the eighth window end after cal, seven periods with cal inside a window.
     - sar_bench counts the window ends to cal_done (SEARCH_ENDS = 8).
   * - D7
     - trim_error_temp missed with no recorded attempt.
     - minor
     - Three attempts recorded in the design notes (74.2, 20.4 and 50.2 ps at ss_cold -20 C); none
       kept, since the second stopped the code sweep at ss_cold 85 C and the third the model bench.
     - trim at ss_cold -20 C; the row stays in ``signoff/pending`` at 86.56 ps.
   * - D8
     - The timers left their bands over pixel_mc's samples without a pending row.
     - serious
     - window_mismatch and holdoff_mismatch stand in ``signoff/pending`` until the timers are
       resized with the window width modes.
     - pixel_mc's window_ns and holdoff_ns over its 40 samples in the clean-clone CI run of 4399a10.
   * - G3
     - The per-bench targets summed to the whole budget before the faults and named cuts already
       taken.
     - fatal
     - As D1, with every run's CPU time measured and printed.
     - As D1.

Reading of the operating conditions
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - P1
     - The documents gave the first trigger 11 ns after power-up without saying ibias must be settled
       first, and never said a trimmed code holds only at its search's supply.
     - minor
     - Datasheet: both conditions; README: the power-up one.
     - None; documents only.
