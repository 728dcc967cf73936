# Design notes

Each entry is a failure met while building the first-cut circuit, with its cause and the fix. Figures are from scratch
runs of the block named, unless a sign-off run is named.

## Detection path

- **Sense headroom only 203 mV at ff_hot.** A standard-threshold nfet put the sense trip at 0.71 V against an
  avalanche hold of 0.91 V. The sense nfet is now a low-threshold device (1.26/0.15), and the trip is 0.56 V.
- **pug kicked up 140 mV when pre_n was released.** The held node had only about 3 fF. A 2/1 nfet gate capacitor
  (about 17 fF) now holds it, and the kick is about 40 mV.
- **Precharge took 0.58 ns at ss_cold after the capacitor was added.** The precharge pfet grew from 0.42 to 0.84 um,
  which gives 0.30 ns and raises the kick from 35 to 41 mV.
- **SPAD b reported 13 ps after SPAD a.** In a single series stack the inner node is charged only when the lower input
  switches. The AOI21 and the tree gates use two mirrored stacks, so either input sees the same load. The position
  skew of the tree fell from 24 ps to zero with nominal devices.
- **The skew bench cost about 12.5 CPU minutes a run,** because it ran the whole macro for 16 periods of 20 ns (747 s
  user time at tt). It now runs the eight pixels, the tree and the arbiter on anode_a0, with copies of the sequencer's
  output stages on the row nets. Their inputs are PWL edges taken from a whole-circuit run at tt, in one 10 ns period
  for each SPAD that opens the row, takes the photon 2.1 ns after the anodes' 50% point, as the whole circuit does,
  and closes as a hold-off does. kick, off's release and the rel pulse are held longer than at tt, so the sequence
  stays valid at the slow corner. In a copy of the deck that saved the row at ss_cold, every anode was within 8 mV of
  ground when kick fell, every s passed 90% at least 230 ps before off fell, the held gates of pixels 0 and 7 were
  below 0.3 V before rel fell, and out was low at every photon. At ff_hot the same margin over the senses was 515 ps.
  A run takes 2.3 to 2.5 CPU minutes (user plus system time of `signoff sim`) at each corner, and a 20 ps largest step
  in place of 50 ps moved skew_ps by 0.3 ps and no SPAD's delay by more than 0.9 ps at tt.

  The photon-to-out delays at tt are given below. The whole-circuit figures come from the deck of 0b765d4 and the new
  ones from e56b589, both run with `signoff sim signoff/meagate.toml skew --corner tt`.

  | SPAD | Whole circuit (ps) | Pixels and tree (ps) |
  |---|---|---|
  | a0 | 463.24 | 457.57 |
  | b0 | 450.94 | 450.55 |
  | a1 | 451.40 | 450.42 |
  | b1 | 450.94 | 450.55 |
  | a2 | 451.08 | 450.42 |
  | b2 | 450.94 | 450.17 |
  | a3 | 451.40 | 450.42 |
  | b3 | 451.56 | 450.17 |
  | a4 | 451.08 | 450.42 |
  | b4 | 450.94 | 450.55 |
  | a5 | 451.08 | 450.42 |
  | b5 | 451.56 | 450.55 |
  | a6 | 451.08 | 450.42 |
  | b6 | 452.14 | 450.55 |
  | a7 | 452.34 | 450.42 |
  | b7 | 451.56 | 450.55 |
  | skew_ps | 12.30 | 7.41 |

  The same command on e56b589 gave skew_ps = 8.54 ps at ss_cold (a0 608.41 ps, the others 599.86 to 600.61 ps) and
  6.78 ps at ff_hot (a0 378.18 ps, the others 371.40 to 372.54 ps).
- **a0 comes out 5.7 ps earlier than in the whole circuit, so the row reads 4.9 ps less skew at tt.** The fixture of
  the whole-circuit benches drives ref high from 1.0 to 5.1 ns after every trigger, across the photon, while the new
  bench holds ref low, as after a trim. A copy of the e56b589 deck with ref pulsed as the fixture pulses it gave a0
  462.00 ps and skew_ps = 11.84 ps at tt, so the state of ref accounts for 4.4 ps of the difference. The bench keeps
  ref low, and a system that keeps pulsing ref while it counts photons should expect the ref-pulsed figure. The other
  fifteen SPADs come out 0.4 to 1.9 ps earlier than in the whole circuit. We have not isolated the cause. One
  difference is the anode level at the photon, 9.6 mV in the whole circuit and within 0.5 mV of ground in the new
  bench, where kick is held until 1.5 ns.

## Keeper and the drawn pixel

- **A keeper of 0.42/1 sank 44 to 65 uA.** A 1 mA SPAD then held its anode well below V_EX. The keeper is now
  0.42/2 and sinks 21, 27 and 33 uA at ss_cold, tt and ff_hot, so a 1 mA SPAD lifts its anode to 1.45 to 1.47 V. In a
  one-pixel scratch deck with ideal kick and pd edges, kick ending at the 2% point, the anode sat 19 to 24 mV above
  ground at off's release and stayed there to the window's end.
- **The drawn s net carried 9.1 fF against the 1.8 fF estimate.** off's margin over the senses fell from +173 ps to
  -82 ps at tt and to -111 ps at ss_cold, in `edge` on the extracted pixel. Long parallel first-metal stubs and devices
  set away from the routing channel caused it. A 0.4 um stub pitch, devices against the channel and gate contacts over
  the rail contacts brought s to 7.3 fF, and widening the sense boost pair from 0.84 to 1.5 um gave +179 ps at tt,
  +242 at ss_cold and +165 at ff_hot. Extra empty tracks beside s were tried first and made it worse (-26 ps at tt).
- **The extracted pixel is not fully symmetric.** At tt, s_a reaches 90% about 43 ps after s_b at an opening, from
  stub lengths and coupling to pre_n. The detection skew of A against B stays at 14.6 ps.
- **s_b carried 3.2% more than s_a in the extracted pixel,** with 1.64 against 0.48 fF to pre_n and 0.49 against
  1.04 fF to the stack node, because each s ran on its own track beside different neighbours. s_a and s_b now swap
  track rows on the axis, so the mirror maps one side's wiring onto the other's, and the two sides match within 0.7%.
  Putting one side's pull-up gate and the other's anode beside s was tried first and left those nets 5 to 8% apart;
  moving the s rows to the bottom of the channel cut s to 6.9 fF but added 1.5 fF to kick and lowered off's margin at
  ff_hot to -16 ps.
- **anode_a0 reaches 50% 10 to 13 ps after every other anode.** The arbiter's 6 um input device hangs on it, so pixel
  0's s_a is the slowest sense at every corner and sets off's margin over the senses.
- **The row wires counted twice once the pixel was drawn.** The drawn pixel's row tracks cross its whole 44 um, so
  only about 46 um of the 400 um row is left to estimate; the 60 fF row loads became 8 fF.
- **The SPAD model's avalanche no longer stops on its own.** With a keeper above the model's 20 uA stop current, the
  avalanche runs at the keeper's current until the close. This is the bench model's limit, not the pixel's.
- **The pixel_edge deck's `.meas` lines failed on a second evaluation.** The measures moved into the control section.

## Window and hold-off

- **Window spread of 15% over the corners.** The MOS ramp capacitor swept through its non-linear region from 0 V.
  The capacitor now has its n-well on the ramp and its gate on vdd, so it stays in accumulation, and a large trip nfet
  takes most of the charge, which cancels its own threshold shift. The window moves about 2% over five corners.
- **Opening delay of 2.74 ns at the mid code in the first whole-circuit run.** The delay line and both monostables
  each had a diode on the one ibias pin, so the bench's 10 uA split three ways. The delay line now owns the only diode,
  and a bias block copies its current with matching units into each monostable.
- **Monostables dead for 80 ns after the supply ramp.** The pfet bias nodes (about 1 pF) were coupled up to vdd by the
  ramp and pulled down by only 10 uA. The bias block now sinks each monostable's current through ten delay-line units
  under a low-threshold cascode, and each monostable has a single pfet diode of l=0.75 with about 16 um2 of gate on
  it. A monostable set 14 ns after the ramp now gives its settled time within 0.4%.
- **Window of 13.64 ns at ss_cold through the bias copy.** The copy's unit devices had 0.27 V on their drains against
  0.76 V on the delay line's diode. The cascode holds those drains at about 0.19 V at every corner.
- **The hold-off fell 0.30 ns from 1.62 to 1.98 V at ss -20 C** (7.09 ns at the crossed corner ss 1.98 V -20 C in
  `make crossed` on c120af1). A scratch deck of the bias block, both monostables and the delay line's diode split the
  loss: the ramp itself moved only from 6.585 to 6.541 ns, and 0.25 ns was the gates from the trip to the output. A
  pfet with its gate on the ramp and its source, drain and body on vdd (XMtrack, 0.223 times the charge pfet's width,
  l = 1) now empties its channel near the trip only at low vdd, so the ramp runs faster there by about what the gates
  lose, and the charge current was raised 1.21 times to keep both timers centred. The same deck gave 7.333 ns at
  1.62 V and 7.350 ns at 1.98 V. `signoff sim crossed/crossed.toml top --corner ss_cold_high_vdd --samples 2` gave a
  hold-off of 7.286 ns, and ss_cold_low_passives 7.277 ns.
- **pixel_mc sample 22 lost its late photon** once the charge current was raised: the window at ss_cold came down to
  about 11.8 ns and that sample closed it at 10.88 ns. The window capacitor's slope went from 0.435 to 0.61, and all
  40 samples detect both photons (`signoff sim signoff/meagate.toml pixel_mc --corner ss_cold --samples 40`).
- **A ramp discharged from vdd into a pfet trip was tried and not taken.** It removed the vdd dependence and cut the
  scratch deck's hold-off sigma from 0.249 to 0.193 ns, but its cascode's gate sits on ibias while its drain swings
  with the ramp: each precharge lifted ibias by 26 mV at tt and 32 mV at ss_cold, and a hold-off starting 2.3 ns after
  the previous one came out 0.66 to 0.70 ns short (6.54 ns in `top` at tt). Sampling the cascode's gate on a capacitor
  fixed that but settled too slowly after power-up, and a local pfet mirror still moved ibias by 12 to 20 mV.
- **The re-arm over mismatch still passes 9.5 ns.** Over 40 samples at ss_cold, hold-off sigma is 0.265 ns in the
  scratch deck, of which the delay line's diode accounts for about 0.20 ns, the bias copies about 0.09 ns and the
  monostable's own devices about 0.15 ns. pixel_mc gave photon to re-armed 8.517 to 9.718 ns (sigma 0.253 ns).

- **pixel_mc spent most of its run in seven idle pixels.** It now runs the opening path, the timers, the sequencer,
  pixel 0 and the tree, with the tree's other inputs held low as idle pixels hold them. The idle pixels' row load is
  capacitance. We charged each row pin of the extracted pixel in turn in a scratch ngspice deck at ss_cold, in the
  order of an opening and a close with 150 fF on each anode, and kept the couplings between row nets as capacitors
  between those nets. One nominal run took 79.8 CPU seconds on the deck of 0b765d4 and 48.7 s on that of 9d6ec0f
  (`signoff sim signoff/meagate.toml pixel_mc --corner ss_cold --samples 0`, user plus system time of the command,
  the pixel's extraction included). The first five samples (`--samples 5 -j 1`, both commands side by side) took
  358.4 and 199.5 s, about 72 and 40 s a sample, so the 40 samples of CI should take about 21 CPU minutes less. An
  earlier pair of the same runs took 366.4 and 174.6 s, so the machine's load moves these times by about 15%. No
  figure moved by more than 6.4 ps (rearm_ns) or 2.9 mV, and off_margin_ps is 1.8 to 2.8 ps larger in every sample.

| Figure | Nominal, 0b765d4 | Nominal, 9d6ec0f | Samples 1 to 5, 0b765d4 | Samples 1 to 5, 9d6ec0f | Largest change in a sample |
|---|---|---|---|---|---|
| detected | 2 | 2 | 2 | 2 | 0 |
| errors | 0 | 0 | 0 | 0 | 0 |
| ramp_outputs | 1 | 1 | 1 | 1 | 0 |
| latency_ps | 603.64 | 603.57 | 601.08 to 610.34 | 597.93 to 611.23 | -3.15 |
| hold_minus_trip_mv | 280.43 | 281.51 | 272.86 to 292.09 | 272.88 to 291.11 | -2.89 |
| rise_ps | 172.68 | 172.59 | 169.31 to 174.86 | 169.46 to 174.87 | +0.27 |
| off_margin_ps | 82.67 | 85.06 | 62.19 to 108.70 | 65.01 to 110.97 | +2.83 |
| window_ns | 12.240 | 12.241 | 11.646 to 12.491 | 11.646 to 12.492 | +0.001 |
| holdoff_ns | 7.289 and 7.430 | 7.289 and 7.429 | 6.830 to 7.532 | 6.830 to 7.531 | +0.001 |
| rearm_ns | 9.060 | 9.066 | 8.629 to 9.145 | 8.634 to 9.147 | +0.006 |
| off_delay_ps | 478.72 | 479.22 | 468.28 to 497.59 | 468.52 to 497.96 | +0.37 |
| rearm_cut_short | 0 | 0 | 0 | 0 | 0 |

## Sequencer

The notes below up to the next heading belong to the re-armed sequencer (kick ended by the replica, early precharge,
pre-arm, a one-gate close).

- **An early trip on a narrow or short nfet never fired, or led the hold-off's end by 0.66 to 1.37 ns over corners.**
  Under 1 uA of excess current slewed its node too slowly, and its threshold did not track the trip nfet's. A 4/4 copy
  of the trip nfet against a third of its load current leads by 0.93 to 1.03 ns at every corner.
- **The early trip's gate shortened the window to 11.08 ns at tt and 10.93 ns at ff_hot.** The charge current is
  scaled by a factor refitted at 7.4 and 12 ns, which gives windows of 11.7 to 12.4 ns over the corners.
- **An armed photon was missed at tt.** The hold-off cannot set while trig_early is high, and trig_early was cleared
  630 to 940 ps after the window rose, through slow inverters and a 0.42 um qb gate. The clear uses minimum-size
  inverters and a stronger qb gate.
- **kick ended 750 ps after the anode's 50% point** behind three slow inverters. Two fast gates end it now. A gate
  chain scales about 2 times from ff to ss while the anode's fall scales 1.35 times, so ss_cold keeps about 180 ps of
  extra kick.
- **off's release got later (528 to 551 ps at ss_cold) when the detector and the off stack were enlarged.** The extra
  gate load slowed the replica sense, and those sizes were restored.
- **pixel_mc sample 1 found no hold-off.** The window latch powered up set after its gates were widened, and a
  hold-off set 2 ns after the previous one was blocked by a timeout still high during the ramp's dump. The latch sizes
  were restored, and a reset pfet on trip_n ends the timeout as the latch resets.
- **edge failed at ss_cold with an anode starting at 1.27 V.** After power-up no close had pulsed rel, so the pull-up
  gates floated near 0.5 V. The held-gate copy now rides up with vdd, so rel pulses once at power-up.
- **The deadtime bench found no rising held gate.** The operating point left the held gates floating near 1.4 V. The
  bench starts them at 0 V, as a close leaves them.
- **The code-31 opening at ss_cold had -45 ps of dead time on a 20 ns trigger after a close, 17 to 19 ps on the first
  opening.** Found by the deadtime bench once it opened through the delay line at codes 31 and 0
  (`signoff sim signoff/meagate.toml deadtime --corner ss_cold --samples 2`). 3.5 ns after a close the replica anode
  was still at 0.8 V, because its own pull-up is slow at ss_cold, so kick_end was still high and held pre_n 64 ps late,
  and off fell with trig_early. A pfet gated by not(pd_n) now lifts the replica at every close.
- **The precharge took 190 ps from trig_early to pre_n at ss_cold through three gates.** trig_early now drives pre_n
  through one complex gate, and the opening at code 31 went from about 17 to about 100 ps of dead time at ss_cold on
  the delay line of that time. A series pull-up on pre_n first released it 250 ps late; wider devices bring that to
  80 ps.
- **pixel_mc sample 18 at ss_cold detects only the first of its two photons** (`signoff sim signoff/meagate.toml
  pixel_mc --corner ss_cold`, all 40 samples). Its hold-off is 8.61 ns and it re-arms 10.39 ns after the photon, past
  the second photon. Over the 40 samples the hold-off runs from 6.48 to 8.61 ns (sigma 0.43 ns) and the window from
  10.99 to 13.42 ns, so mismatch moves each timer by about 6%, mostly from the ten-unit bias copies and the timers'
  pfet mirrors. The pixel_mismatch row stays pending on this, with rearm.
- **With the shorter delay line, the code-31 opening lost its dead time at every corner** (-45 ps at tt, -67 at
  ss_cold, -24 at ff_hot, `deadtime --corner tt,ss_cold,ff_hot --samples 2`). The interlock's copy of the pull-up gate
  had a precharge pfet four times the driver's and tripped near mid-supply, so ready rose well before the row's gates
  reached vdd - 0.3 V. A slower copy alone could not serve both ends: a copy pfet of 1.26 um gave 45 ps at ff_hot but
  held every code at ss 27 C behind the precharge (code 31 at 1059 ps, trim error 58.8 ps), and one of 1.05 um gave
  75 ps at ff_hot with an even later floor. The driver's precharge pfet is now 1.68 um instead of 0.84 (schematic and
  drawing, DRC and LVS clean), so the row precharges in about half the time, and the copy's pfet is 2.52 um, 1.5 times
  the driver's. In scratch copies at two samples a corner this gave an opening dead time of 105 ps at tt, 166 at
  ss_cold and 80 at ff_hot, and trim errors of 0.8, 20.1 and 1.7 ps at 27 C with code 31 at 700.5 ps at tt and 920 ps at
  ss 1.62 V. Copy pfets of 1.68 and 2.1 um were run beside it (ff_hot 109 and 90 ps, ss trim error 14.1 and 20.8 ps).
- **off fell 5 to 9 ps before the last sense passed 90% at ff_hot, with an anode 73 to 80 mV above ground** on the
  extracted pixel (`edge --corner ff_hot --samples 2`). The replica's MIM capacitor is at its low corner there, so the
  replica ran ahead of the real anodes, and at ss_cold it ran behind and lengthened off_delay by about 150 ps. The
  replica's junction is now copied in thin-oxide channel (an nfet with its gate on vdd for the lower part of the swing
  and a pfet with its gate on vss for the upper part), its sense matches the drawn pixel's (1.5 um boost pair, 7.3 fF),
  and it carries half the arbiter's input gate, since that load makes anode_a0's sense the slowest of the group by 30 to
  40 ps. off now falls 41 to 56 ps after the senses on edge at every corner, and the worst anode is at 40 mV at ff_hot.
- **Photon to re-armed stays 9.58 ns at ss_cold against 9.5 ns (row rearm), after three recorded attempts.** (1) The
  integrated sequencer gave 9.42 to 10.03 ns over two samples; (2) the one-gate precharge and the thin-oxide replica gave
  9.64 ns nominal; (3) a wider latch output in the monostable brought rearm less hold-off from 1.72 to 1.65 ns and gave
  9.58 ns nominal, 8.84 to 10.03 ns over eight pixel_mc samples. Over the samples rearm is the hold-off plus about
  1.65 ns, and the hold-off's mismatch (sigma 0.39 ns at ss_cold) sets the spread, so rearm within 9.5 ns and a hold-off
  of at least 7.2 ns cannot both hold at 3 sigma. Bias units of nine times the area were tried and reverted, since they
  moved the current by 40%. The mismatch of the timers' bias copies is the next thing to cut.

- **Hold-off sigma of 0.45 ns at ss_cold, and ss_cold 4% longer than ff_hot (attempt 2 on pixel_mismatch, attempt 4
  on rearm).** A small deck of the delay line's diode, the bias block and both monostables, run at 40 seeds at
  ss_cold outside signoff, gave a hold-off of 7.59 ns nominal and a sigma of 0.45 ns; tt 7.30, ff_hot 7.25. Doubling
  the width and length of one group at a time split the variance: the ten-unit bias copy about 4.3%, the delay line's
  own diode about 3.4% (shared by both timers, and left alone, since the delay line's legs are ratioed to it), and the
  pfet mirrors and trip about 2%. The trip's 10 uA load held the trip nfet near its threshold, where ss and cold add
  to the ramp's charge. The copies are now forty units (40 uA per timer, pfet diode 24 um), the trip's load 30 uA and
  the early trip's 20 uA (two thirds, for a lead of 1.0 to 1.1 ns), and the charge current refitted at 7.3 and 12 ns.
  The small deck then gave 7.27 ns at tt, 7.43 at ss_cold and 7.42 at ff_hot, sigma 0.31 ns at ss_cold. pfet mirrors
  of l=1.5 doubled the sigma (0.71 ns) and a low-threshold trip nfet left the spread as it was; both were dropped. A
  load of 20 uA left ss_cold 1.3% above ff_hot, and 30 uA put it 1% below before the early trip was rescaled.
  `signoff sim signoff/meagate.toml pixel_mc --corner ss_cold` (40 samples) then detected both photons in every
  sample: hold-off 6.77 to 8.32 ns (sigma 0.32), photon to re-armed 8.55 to 9.87 ns (sigma 0.30), off_delay 466 to
  503 ps. `top --corner tt,ss_cold,ff_hot` gave rearm 9.41 ns at ss_cold and a shortest hold-off of 7.22 ns at tt
  (the first one after the supply ramp, about 0.1 ns shorter than the others at every corner). Over the 40 samples
  the re-arm still passes 9.5 ns in some samples, and it cannot be brought inside 9.5 ns at 3 sigma while the
  delay line's diode sets 3.4% of the timers' current; off_delay is over 500 ps in one sample, as before this change.

- **deadtime spent a third of its simulated time on the short re-arms.** The re-arms cut short 1 ns to 50 ps after
  the hold-off (design review R10) moved to a nominal bench of their own, `overlap`, and deadtime now ends at 54 ns,
  after its last close, and no longer saves pre_n and rel. Sample 1 at tt gave the same figures before and after
  (`signoff sim signoff/meagate.toml deadtime --corner tt --samples 2 -j 1` on 0b765d4 and on 9d6ec0f), since the
  short re-arms' own edges gave 373 to 792 ps and never set dead_ps. Run side by side, the two-sample commands took
  116.9 CPU seconds before and 65.9 s after, about 58 and 33 s a run, so the 90 runs of CI should take 28 to 38 CPU
  minutes less (an earlier pair, not side by side, took 117.3 and 79.1 s). The overlap bench adds about 60 CPU
  seconds for its three corners.

| Figure, sample 1 at tt | 0b765d4 | 9d6ec0f |
|---|---|---|
| dead_ps | 106.801 | 106.801 |
| open_31_short_ps | 106.801 | 106.801 |
| holdoff_close_ps | 380.528 | 380.528 |
| rearm_ps | 791.525 | 791.525 |
| close_ps | 383.337 | 383.337 |
| open_0_long_ps | 619.318 | 619.318 |
| close_0_long_ps | 382.512 | 382.512 |
| open_0_short_ps | 659.834 | 659.834 |
| close_0_short_ps | 382.518 | 382.518 |
| open_31_long_ps | 108.31 | 108.31 |
| close_31_long_ps | 383.485 | 383.485 |
| off_after_anode_ps | 323.785 | 323.785 |
| off_after_sense_ps | 53.663 | 53.663 |
| rearm_latency_ps | 351.594 | 351.594 |
| handover_dips | 0 | 0 |
| overlap_ps | 0 | moved to overlap |

- **Precharge and release are on together for 6.5 ps at ff_hot.** The overlap bench (the sequencer and eight extracted
  pixels, nominal devices) gives the figures below (`signoff sim signoff/meagate.toml overlap --corner
  tt,ss_cold,ff_hot -j 1` on 9d6ec0f). gap_ps is the least time from one group turning off to the other turning on.
  The old deadtime deck, run at nominal devices from a scratch copy of 0b765d4 without its mc_mm_switch line, gives
  the same gaps within 1.2 ps but printed overlap_ps = 0 at ff_hot. It looked for table rows with both groups on,
  and at ff_hot rel passes 0.3 V between two rows of the table, 7 ps before pre_n passes vdd - 0.3 V. overlap_ps is
  now taken between interpolated crossings. In the re-arms cut short 100 and 50 ps after the hold-off, the window's
  end releases pre_n, pre_high trips when pre_n is at 1.44 V, and rel passes 0.3 V when pre_n is at 1.666 V, 14 mV
  short of vdd - 0.3 V. The overlap row therefore fails at ff_hot. This is open, and the fix belongs in the
  sequencer: pre_high must not trip before pre_n is above vdd - 0.3 V at ff_hot, or rel's rise must wait longer.

| Corner | overlap_ps | gap_ps | gap, old deadtime deck |
|---|---|---|---|
| tt | 0 | 43.1 | 41.9 |
| ss_cold | 0 | 182.5 | 181.9 |
| ff_hot | 6.47 | -6.5 | -7.2 |

- **Linear row loads in the overlap bench were tried and not taken.** With pixel_mc's idle-pixel capacitors, eight
  times over, in place of the pixels, pre_n's release came 35 ps later at tt and 20 ps later at ff_hot, gap_ps came
  out 21.1, 163.7 and -16.7 ps, and overlap_ps was 16.7 ps at ff_hot between crossings (46 ps by the old row-by-row
  measure, which starts an overlap at the row before it). That run took 15 CPU seconds for the three corners against
  60 s with the pixels.

The notes below belong to the first-cut sequencer.


- **off released 1.25 ns after the anodes at ss_cold.** The sense output rose through its weak pfet only, and off
  waited for the replica sense to pass 90%. Each sense now has a pull-up of two series pfets, gated by its anode and by
  pre_n, so s is high about 200 ps after the anode's 50% point, and off follows pre_n's release with the replica sense
  as an interlock. off now falls 0.38 ns after the anodes at tt and 0.58 ns at ss_cold.
- **pd rose 80 ps before the pull-up gates were precharged at ss with code 31.** The trimmed edge did not wait for the
  precharge, and the dead-time bench, whose opening comes 1 ns after trig, did not show it. A copy of the pull-up gate
  with a 1.5 times stronger precharge pfet now gates the open path, so pd waits for the precharge. At ss the precharge
  then sets the shortest opening delay (1.30 ns at 1.62 V, 27 C), and no code reaches 1.00 ns there.

- **Open dead time of 7 ps at ss_cold.** Precharge launched from trig_early was too slow against the fast pd path.
  The request and release paths were shortened and their drivers enlarged.
- **off released only 8 ps after the real senses.** The replica sense had less load than a pixel's sense. It now has
  a pixel's load and a high-trip detector.
- **Precharge and release overlapped 12 to 34 ps on a 500 ps arm pulse.** rel rose before pre_n when pd never rose.
  rel now also waits for pre_n to be high.

## Trim

- **Arbiter decision point 16, 34 and 1 ps after ref at tt, ss_cold and ff_hot.** The comparator resolves later at
  the slow corner. A second input pair compares ref with a 0.44 vdd tap of the divider and pushes toward late while the
  comparator decides, so a slow decision is cancelled by ref's rise. Its current runs through a device gated by the
  anode, so ref never outvotes an anode that is already low. The flip point is now -0.2, 3.6 and -5.4 ps, at the cost
  of 13 fF on anode_a0. A pfet track-and-hold gated by ref was tried first and dropped, because with body effect it
  could not follow the anode below 1.1 V at ss_cold.
- **Delay steps of 31 ps at code 15 to 16 against 12 elsewhere.** Small switches sat on the large legs. Switch widths
  now scale with the leg weight, and every mirror device is a separate unit.
- **The trim logic stayed unknown after the supply ramp.** rst_n held low from t=0 gave no edge. The logic's reset is
  taken after the standard-cell inverter, which ramps with the supply.

- **The arbiter called an anode that had already fallen late.** At ss 1.62 V 27 C an anode 50 to 170 ps ahead of
  ref gave early = 0. The inner node on the side whose input was off kept stale charge and shared it with its output.
  Reset pfets now precharge both inner nodes.
- **The first decision after the supply ramp called a 984.8 ps opening late at tt (C8).** The mid reference had its
  capacitor only to ground, through about 70 kohm, so it was still at 0.55 V 7 ns after the ramp at ss 1.62 V. Two MIM
  capacitors, one to each rail, put it at 0.77 V 1 ns after the ramp, and the first decision at tt is now right
  (early at 981.3 ps).
- **The arbiter hung near 0.8 V for about 600 ps near its flip point at ss 1.62 V 27 C.** Low-threshold latch devices
  bring every bisection step within 10% of a rail 0.8 ns after ref at 27 C. At ss_cold, -20 C, an anode within about
  0.1 ps of the flip point still leaves early undecided 1 ns after ref.
- **The opening moved by up to 40 ps after a code change.** Switched-out legs fell to ground and kicked ibias when
  switched back in. Parking them on vdd through a copy of their switch brings this to 4 ps or less.
- **A 16 or 18 ns search period was too short at ss 1.62 V.** anode_a0 reaches 88% of vdd only 4.4 ns after the
  window closes. The search runs at 20 ns, and the bench checks the anode at every trigger.
- **One measurement per code depended on the code before it.** At ff_hot 27 C code 8 measured 997.9 ps after a period
  at code 31 and 1005.4 ps after one at code 9. The chosen code now runs twice and is measured the second time.
- **top_typ was voided by a time reversal of the co-simulated logic at a 50 ps largest step.** The reset crossed its
  mid-supply bridge threshold in the middle of the supply ramp. The reset bridge now samples at 50 mV, at the quiet
  start of the ramp.

- **Code 31 opened at 838 ps at tt against 700.** The ramp waited about 110 ps for trig_early to pass 1.3 V, because
  starve idled at 0.73 V, and the sense switched near 0.6 V. A weaker dump lets starve idle at 0.53 V, go is twice as
  wide, the sense trips higher and there are 11 base units. The line alone at tt now gives 279 ps at code 31 and 902 ps
  at code 0, fitted as 7 ps plus 12,003 ps / (13.4 + code). With the whole opening path, code 31 is 705 ps at tt and
  953 ps at ss 1.62 V 27 C (`signoff sim signoff/meagate.toml trim --corner tt,ss_cold,ff_hot`), where the sequencer's
  precharge interlock now sets it.
- **The arbiter hung near 0.8 V for 600 ps at ss_cold.** When the anode fell during the decision, the input transistor
  on the late side turned off and left that side no pull-down. Each inner node now has its own pull-down two gate
  delays after ref. The regeneration time constant is 17 to 41 ps over the corners and temperatures, every offset down
  to about 1e-4 ps decided within 0.83 ns in a scratch deck, and the flip-point search stops at 0.39 ps. Lowering the
  mid-supply reference to centre the +12 ps flip point was tried and broke the decision at ss_cold.
- **The code sweep depended on the code of the period before by up to 20 ps.** A code change kicks ibias through the
  legs' drains. The sweep now sets each code 5 ns before its trigger, which leaves 3.5 ps.
- **The step at 1.00 ns is 32.9 ps at ff_hot against the 30 ps target.** For a delay of a fixed part F plus K / (b +
  code), the step at 1 ns is (1000 - F)^2 / K, and holding code 31 at 700 ps and code 0 at 1300 ps at tt bounds K. At
  ff the fixed part is only about 325 ps, so the step there comes out above 30 ps. Not fixed.
- **The trimmed error roughly doubled over temperature** (88.9 ps at ss_cold, -20 C, against the 60 ps stretch row).
  The mirror's diode and leg shapes differ; diodes shaped like the legs gave +53 / -46 ps in a scratch run of the line
  alone. Not fixed, since the bias block copies the same diode unit.
- **Where the drift comes from (D7).** With ibias fixed at 10 uA, a scratch deck of the line alone at ss 1.62 V, out
  loaded with 25 fF, opened at code 13 in 564, 477 and 407 ps at -20, 27 and 85 C. Two effects add up in the cold. The
  0.7/1 legs lose 4.6% of their current against the 0.42/1 diodes at -20 C, because the narrower diodes have the lower
  threshold. The larger part is the sense. The ramp falls alone to about 0.6 V, then meets starve, and the two fall
  together at about 0.8 mV/ps on some 45 fF. The sense's output crosses half the supply once the ramp is down to 0.36 V
  at -20 C, 0.40 V at 27 C and 0.45 V at 85 C, as its pfet's threshold moves, and that shift lands in the slowest part
  of the ramp. The rest of the opening path moves the other way by about 18 ps. At df848b2, `signoff sim
  signoff/meagate.toml trim --corner ss_cold --at temp=-20` gave 86.6 ps (code 13, 1086.6 ps), and `--at temp=27` gave
  18.2 ps.
- **First attempt: diodes shaped like the legs (f8af583), not kept.** Seven 0.7/1 diodes hold the leg current within
  0.4% over temperature. The bias block's copies became 27 units of 0.7/1, which match the old forty's current within
  0.5% at ss and give 2 to 3% less at tt and ff. The trim runs gave 74.2 ps at ss_cold -20 C (code 14) and 21.7 ps at
  27 C, since only the smaller effect was removed.
- **Second attempt: low-threshold leg units (77c2225), not kept.** All 44 units became nfet_01v8_lvt 0.42/2.05 with
  their gates on the same diodes. A unit that sits further above its threshold than the diode gains current as the
  diode's overdrive shrinks in the cold: 11% more at -20 C and 9.7% less at 85 C. The trim runs gave 20.4 ps at
  ss_cold -20 C (code 17), 13.5 ps at 27 C and 27.5 ps at ff_hot 27 C (d0 1177 ps). The small low-threshold unit is
  13% weaker than the old one at ss 27 C and 15% stronger at ff, though. At ss_cold 85 C code 0 opened at 1.65 ns,
  anode_a0 stood at 88.8% of vdd at the next trigger of the code sweep, and the run measured nothing. The model bench
  would have lost its unit current too, since it reads it from XMbase0 as an nfet_01v8.
- **Third attempt: low-threshold units in the switched legs only (52e5934), not kept.** The 33 switched units and the
  half leg became nfet_01v8_lvt 0.8/4.4, which stay within 4.2% of the old unit from ss to ff at 27 C and gain 13% at
  -20 C. The 11 base units kept 0.7/1, so code 0 opens as before. The trim runs (`signoff sim signoff/meagate.toml
  trim --corner C --at temp=T`) gave these errors in ps:

  | corner | -20 C | 27 C | 85 C |
  |---|---|---|---|
  | ss_cold | 50.2 | 17.6 | 16.6 |
  | tt | 28.1 | 2.2 | 29.5 |
  | ff_hot | 17.0 | 1.4 | 20.4 |

  d0 and d31 at 27 C were 1503 and 914 ps at ss, 1333 and 698 ps at tt, and 1285 and 605 ps at ff, against 1506 and
  915, 1337 and 698, and 1287 and 610 ps at df848b2. The model bench at ss_cold (`signoff sim signoff/meagate.toml
  model --corner ss_cold`) stopped on its unit check, though. The base unit's current during the starved ramp fell
  6.5% from code 0 to code 16, against 1.8% at df848b2 in a copy of the block deck, so model_error was not measured.
  The model also takes every unit at the base unit's current, and at ss these legs depart from it by +14% at -20 C
  and -16% at 85 C. The attempt stays out until the model takes the base and leg currents apart.
- **The search's openings are 11 to 19 ps later than the code sweep's at the same code at tt and ff.** The cause is
  not found.

### Code deck on the opening path

The code deck runs on the same opening path as the model's sweep, with ref rising 1.00 ns after each trigger as in
the search. The search deck saves no open, so the window is set against anode_a0's fall as the search's whole circuit
set it, and each window closes as long before the next trigger as the search's did. A code more than two codes from
the one before waits 20 ns, the others 10 ns. The search stays on the whole circuit with the trim logic acting.

- **A 2 ns window moved code 6 by 5.3 ps at tt.** Its anode crosses 50% 21 ps before ref's, while the arbiter
  decides. The arbiter's floating nodes (tail, slope_tail and slope_switch) still hold charge from the close before:
  at the trigger they stood 64 to 135 mV apart between a close 17 ns and one 7 ns earlier, with the anode back at vdd
  in both. Closing the window of the period before at the search's time brought code 6 to 1024.09 ps against
  1024.22 ps on the whole circuit.
- **The window's timing comes from the search at 27 C.** At -20 and 85 C the code deck sets and closes each window
  as the search did at 27 C, while the whole circuit's window lasts longer at 85 C. `signoff sim signoff/meagate.toml
  trim --corner ss_cold` on 76c384a, whose code deck times its windows as now, against the whole-circuit code deck of
  4d98f18 (differences in ps, d0, d31, untrimmed, below, chosen, above): at -20 C +1.0, -1.1, -2.5, +1.3, +0.6, +1.5;
  at 27 C +1.2, +3.8, +0.3, +0.6, +0.3, +3.7; at 85 C +5.6, +11.1, -2.1, +3.5, +7.1, +6.8. At 85 C the whole
  circuit's anode stood at 1.481 V at code 31's trigger against 1.563 V on the opening path. error_ps went from 88.35
  to 88.85 ps at -20 C, 17.64 to 17.89 ps at 27 C and 37.10 to 30.00 ps at 85 C, so trim_error holds as before and
  the stretch row trim_error_temp still misses at -20 C only.

Each code of the code deck at tt, 27 C, against the whole circuit (`signoff sim signoff/meagate.toml trim --corner tt
--at temp=27`, whole circuit at 4d98f18 and rerun with the same decks on the tree of 55f5cf6 with an identical
result, opening path at 55f5cf6 and again at ba32020 with an identical result):

| Code | Role | Whole circuit (ps) | Opening path (ps) | Difference (ps) |
|---|---|---|---|---|
| 16 | untrimmed | 821.38 | 820.77 | -0.61 |
| 0 | longest | 1338.12 | 1336.14 | -1.98 |
| 31 | shortest | 697.63 | 697.79 | +0.16 |
| 6 | below | 1024.22 | 1024.25 | +0.03 |
| 7 | chosen | 1000.87 | 1000.96 | +0.09 |
| 8 | above | 972.37 | 972.86 | +0.49 |

Every code is within 2 ps, the longest one closest to it. The trim decks step at 50 ps, where code 0 comes out 5.4 ps
earlier than in the model's 20 ps sweep. The search chose code 7 in both, error_ps is 0.96 ps against 0.87 ps,
step_ps 28.11 against 28.51 ps and flip_ps 8.13 against 8.12 ps. One trim run at tt, 27 C, takes 293.0 CPU seconds
(243.5 s in an earlier run of the same decks) against 421.2 s at 4d98f18 and 347.6 s for the same decks on the
tree of 55f5cf6.

## Model

- **The model's first opening was hidden.** Its event toggles were set in an initial block, and that change at time 0
  fired every event once, so an opening, a window and a spurious close were scheduled at 0. The toggles now start at
  0 in their declarations.
- **The model bench's sweep opened code 0 14 ps early.** Each code was set 5 ns before its trigger, as the trim deck
  does, and the code change kicks ibias: code 0 after code 31 gave 1322 ps against 1337 ps (tt, 50 ps step). Each code
  is now set 3 ns after the previous trigger, and code 0 lands within 1.1 ps of the parameter run. The trim bench's
  code deck set its codes 5 ns ahead until the fourth model attempt, so its d0, d31 and neighbouring codes could carry
  up to 14 ps of that error; it now takes the same PWLs as the model's decks.
- **model_error missed 15 ps at every corner after three recorded attempts** (`signoff sim signoff/meagate.toml model
  --corner tt`, and ss_cold, ff_hot). The parameters came from the opening path at code 0 with ibias at 10 uA and at
  a higher current. (1) A step to 30 uA gave 18.3 ps at tt. (2) A step to 38 uA gave 15.6 ps at tt, 29.7 at ss_cold
  and 21.1 at ff_hot (the CI run of e8bfa69). (3) A charge per switched-in unit from the line alone at code 31 gave
  15.6, 35.3 and 27.7 ps. At ff_hot the transistors' steps near code 0 came out uneven (84, 41, 61 and 15 ps for
  codes 0 to 4).
- **The transistor side was simulated up to 25 ps wrong.** The uneven steps were the simulator's, not the legs'. A
  deck of the delay line alone at ff_hot, run with TMAX 100 ps and reltol 1e-3, gave steps of 59, 53, 52, 36 and 52 ps
  for codes 0 to 5 and 7 ps from code 6 to 7, and the same deck at TMAX 5 ps with reltol 1e-5 gave smooth steps of
  66, 57, 50, 43, 39 and 34 ps, with delays up to 44 ps longer. The starved ramp is a slow node of about 15 fF, and
  ngspice's charge tolerance (chgtol, 1e-14 C) leaves its truncation error almost unchecked at large steps. On the
  whole macro TMAX 20 ps lands within 1 ps of the converged run from code to code (7 ps early throughout) at 1.7 times
  the CPU time, against 2.3 times for chgtol 1e-16 with trtol 3. Both model decks now step at 20 ps.
- **ref moved anode_a0's fall by 12 ps.** With ref rising 1.0 ns after each trigger, the arbiter's input devices
  loaded anode_a0 differently before and after its edge, so the row from open to the anode grew by 12 ps at ff_hot
  where the opening passed 1.0 ns (codes 4 and 5). ref now idles low in both model decks, as outside calibration.
- **A bias step does not stand in for switched legs.** With the accurate steps, the fit from ibias at 10 and 25 uA
  left the model 21.8 ps slow at tt's high codes. A switched-in leg adds its drain to the starve node, which shares
  the ramp's charge when go turns on, so the stage gives up less charge per leg than a stronger base unit does; the
  ramp's final slope, which sets how fast open rises and pd follows, changes the same way. The charge is now taken
  from the opening path at code 0 and at code 16, where only the MSB leg is added, so a wrong-weight leg among bits
  0 to 3 stays out of the parameters.
- **The precharge interlock holds the shortest codes at ss_cold.** Codes 27 to 31 open at 926 to 920 ps, where
  `ready` rises up to 91 ps after `open` and pd_n waits for it. The model's opening now has a floor, T_FLOOR_NS, the
  opening at code 0 with eight times the bias, where the line is well ahead of the interlock at every corner (923 ps
  at ss_cold, 670 ps at tt, 547 ps at ff_hot; only ss_cold reaches it).
- **At a 20 ns period the anode is still recovering at ss_cold.** anode_a0 stood at 1.54 to 1.58 V at each trigger
  of the sweep, so an opening depends on when the window before closed: code 16 after code 0 opened 6.6 ps earlier
  than after code 15. The block deck runs each timed code after the code that precedes it in the sweep, and the sweep
  runs in two transients side by side, each led by an unmeasured period at the code before its first.
- With these, `signoff sim signoff/meagate.toml model` gave model_error 9.46 ps at tt, 9.72 ps at ss_cold and
  8.49 ps at ff_hot (the fourth attempt, on the working tree after commit 6620c02). The model is up to 9.5 ps fast
  near code 4 and up to 5.7 ps slow from code 20 up, and 0 to 3 ps off at the block deck's codes 0 and 16.
- **The planted fault that moves model_error is entered.** `tests/faults/short_leg.patch` (bit 3 drawn with seven
  units) gave model_error 34.6 ps at tt on a patched copy (`signoff sim signoff/meagate.toml model --corner tt`, worst
  code 8), against 9.46 ps without it, and is now a `[[fault]]` that fails spec:model_error.
- **The trim bench's decks stepped at 50 ps**, where the line alone at ff_hot came out up to 18 ps early, unevenly
  from code to code. `signoff sim signoff/meagate.toml trim --corner ss_cold` on a copy of the working tree with
  trim_search.spice and trim_codes.spice at 20 ps chose the same code 13 at every temperature, with trim_error
  19.74 ps at 27 C (18.48 ps at 50 ps in the CI run of e8bfa69), 95.31 ps at -20 C (89.04) and 33.92 ps at 85 C
  (35.76), in 6.7 minutes a run against 5.8. They stay at 50 ps: in the loaded clean-clone CI run of d5d0551, with
  20 ps trim decks and a second helper's simulations on the machine, the spec stage took 49 minutes and a trim run up
  to 14.6 minutes.

### Code sweep on the opening path

The sweep runs on the opening path alone (`benches/opening_path.spice`): the trigger latch, the delay line, the
sequencer, the eight pixels and the arbiter on anode_a0, with the macro's row wires, the forced code's standard cells
and ref idle. Capacitors stand in for the bias block's gates on ibias, the timers' inputs and the tree's inputs. The
window comes from a source that is set after each open by the delay that the block deck measures on the whole circuit
at the same corner, with open fitted against code from the block deck's codes 0 and 16. It closes as long before the
next trigger as the block deck's window does, because at a 20 ns period the anode at ss_cold is still recovering at
the next trigger. Hold-off and pre-arm idle low. The first measured trigger of each transient waits 20 ns and the
others 10 ns, and the two transients run one after another. The failures on the way:

- **At a 10 ns period, code 0 opened 14.4 ps early at tt.** Its trigger came 10 ns after the first one, and ibias was
  still 1.7 mV high from the supply ramp and from the change from code 31, which lifts it by about 4.7 mV. With 14 ns
  it was still 5.3 ps early. The first measured trigger of each transient, and any code more than two codes from the
  one before, now waits the whole circuit's 20 ns. A step of one code kicks ibias by about 0.1 mV, which is gone well
  within the 7 ns that a 10 ns period leaves.
- **Without the bias block, the openings came 1.5 to 2.5 ps early and open itself 1.0 to 1.5 ps early.** The bias
  block's gates hold 306 of the 504 fF on ibias, so every code change and every opening kicked ibias twice as far. A
  305 fF capacitor stands in for them (306, 314 and 302 fF small-signal at tt, ss_cold and ff_hot), and open then
  agreed within 0.16 ps at codes 0, 8 and 16. The timers' inputs load open with 5 fF and trig_early with 2.6 fF, and a
  tree input takes 8.5 fF, each from the charge it took in the macro at tt.
- **Every opening was still 1.1 ps early, because of the window source's breakpoints.** The window rises about 100 ps
  before anode_a0 reaches 50%, and the corners of a PWL edge cut the solver's step during the anode's fall. At a 5 ps
  largest step the two circuits agreed within 0.4 ps. The window's edges are now tanh curves with the timer's 57 and
  44 ps, which set no breakpoint, and the two agree within 0.37 ps at 20 ps. The window's set time hardly matters
  (50 ps later moved each opening by 0.5 ps). A copy of the timer's output buffer driving window (-0.6 ps) and 8 kohm
  on prearm, which dips to -0.11 V in the macro (+0.1 ps), were tried and dropped.
- **Codes 16 to 18 came out 2.0 to 2.5 ps early in a single transient.** The whole-circuit sweep starts its second
  transient from the supply ramp at code 15, and an opening in the first periods after the ramp is about 1.3 ps later
  than one in the middle of a sweep (codes 13 to 15 after a ramp came out 0.2 to 0.8 ps late, and 0.5 to 1.1 ps early
  in the middle). The sweep keeps its two transients.
- **With the anodes back at vdd, model_error missed 15 ps at ss_cold.** At a 15 ns period with a 2 ns window, and a
  28 ns period in the block deck, every anode was within 5 mV of vdd at its trigger and every code at tt agreed with
  the whole circuit within 0.82 ps, but `signoff sim signoff/meagate.toml model --corner ss_cold` on 55f5cf6 gave
  16.72 ps (code 6). At ss_cold an anode needs about 10 ns after its window closes to come within 1 mV of vdd, so at
  the whole circuit's 20 ns period it still lacks 6 to 140 mV, and an opening moves by about 0.13 ps per mV: with
  the anode back, code 0 opened in 1397.7 ps at ss_cold 85 C against 1372.1 ps in the whole-circuit trim deck. The
  model's agreement at ss_cold therefore rests on the 20 ns period of its block deck, and the sweep keeps that
  period's close-to-trigger time.

Each code's delay on the opening path is the whole circuit's within 0.95 ps at tt (mean -0.05 ps). The whole
circuit is `signoff sim signoff/meagate.toml model --corner tt` at commit 4d98f18, whose sweep decks are those of
0b765d4, rerun with the same decks on the tree of 76c384a with an identical result. The opening path is the same
command at commit ba32020. cells/, model/, rtl/ and layout/ are the same at all three commits.

| Code | Whole circuit (ps) | Opening path (ps) | Difference (ps) |
|---|---|---|---|
| 0 | 1343.5 | 1343.1 | -0.36 |
| 1 | 1275.3 | 1274.4 | -0.95 |
| 2 | 1217.2 | 1216.5 | -0.73 |
| 3 | 1164.6 | 1164.2 | -0.40 |
| 4 | 1120.3 | 1120.0 | -0.33 |
| 5 | 1079.1 | 1078.8 | -0.35 |
| 6 | 1044.2 | 1044.1 | -0.13 |
| 7 | 1011.2 | 1010.9 | -0.27 |
| 8 | 982.4 | 982.3 | -0.03 |
| 9 | 955.4 | 955.1 | -0.29 |
| 10 | 932.1 | 931.9 | -0.18 |
| 11 | 909.3 | 909.5 | +0.14 |
| 12 | 890.4 | 890.1 | -0.30 |
| 13 | 871.4 | 871.6 | +0.23 |
| 14 | 855.3 | 855.5 | +0.18 |
| 15 | 838.9 | 839.4 | +0.45 |
| 16 | 827.0 | 826.7 | -0.25 |
| 17 | 813.1 | 812.9 | -0.18 |
| 18 | 800.7 | 801.0 | +0.31 |
| 19 | 788.5 | 788.6 | +0.09 |
| 20 | 777.8 | 778.0 | +0.20 |
| 21 | 767.1 | 767.5 | +0.41 |
| 22 | 758.0 | 758.2 | +0.21 |
| 23 | 748.6 | 748.8 | +0.12 |
| 24 | 740.4 | 740.8 | +0.35 |
| 25 | 732.4 | 732.3 | -0.10 |
| 26 | 725.4 | 725.5 | +0.06 |
| 27 | 718.1 | 718.2 | +0.11 |
| 28 | 711.9 | 712.0 | +0.16 |
| 29 | 705.5 | 706.1 | +0.51 |
| 30 | 700.9 | 700.6 | -0.28 |
| 31 | 695.3 | 695.3 | -0.02 |

At ss_cold the opening path follows the whole circuit less closely (`signoff sim signoff/meagate.toml model --corner
ss_cold`, the whole circuit with the decks of 0b765d4 on the tree of 55f5cf6, the opening path at ba32020). Codes 0
and 16, each 20 ns after its transient's first trigger, agree within 1.2 ps, and codes 27 to 31, which the interlock
holds, within 0.6 ps. The codes 10 ns apart come out 1.6 to 4.8 ps late. The block deck's window width is the mean of
its codes 0 and 16, while the whole circuit's moves with the code before (by 0.26 ns at tt), and the anode is still
climbing at the trigger. The solver's own scatter at ss_cold is of the same size: the same deck stopped at 60 ns
instead of 180 ns opened code 0 in 1671.5 ps instead of 1667.5 ps. model_error at ss_cold is 13.69 ps (code 6)
against 9.28 ps on the whole circuit, in 566.6 CPU seconds against 1182.1 s. At ff_hot it is 6.56 ps (code 6), in
420.7 CPU seconds, and the whole circuit was not rerun there.

model_error at tt is 9.04 ps (worst code 4) against 9.38 ps on the whole circuit. One model run at tt takes 495.7
CPU seconds at ba32020 (user and system, `/usr/bin/time -v`), and 363.8 s for an earlier run of the same sweep, against
1111.6 s at 4d98f18 and 1172.7 s for the same decks on the tree of 76c384a. Every run starts one ngspice at a time.
The short-leg fault still fails the row: on a patched copy of ba32020, `signoff sim signoff/meagate.toml model
--corner tt` gave error_ps 34.30 ps (worst code 8).

## Trim logic and its flow

- **cal went straight into the start condition of six registers.** Found while constraining the OpenROAD run of
  trim_sar: cal is asynchronous to the window's end, and an edge inside the registers' setup window, or inside the
  1.7 ns spread of its paths, could load busy without trial or code, which runs only the rounding trial on the old
  code or searches from the old low bits. cal is now sampled by one register before the search reads it. With a
  25 ns clock the sample has most of a period to settle. A search now takes seven periods after cal rises, so the
  transistor search decks run eight triggers and sar_bench counts eight window ends.
- **sar_bench's package counters failed to compile in Icarus 13.** `sar_tally::failures++` and any assignment to a
  package variable by its full name are syntax errors there, and packed-array parameters are not supported. The
  counters are reached through an import, and the case tables are constant functions.
- **The first sar_reset stopped on its own `$fatal` with a synchronous-reset variant of the logic.** The reset used to
  reach each state had no clock edge. A clock pulse during that reset lets such a design show as unknown outputs
  (14) instead of stopping the test.
- **A 27 or 33 ps step cannot be placed above about code 21 or 17 with a 0.35 ns fixed part.** The model's form then
  leaves less than one base leg, so sar_bench places those steps at lower codes and counts a short base as a failure.
  Every placement keeps at least 1.5 ps from a decision point, since the model rounds openings to 1 ps.
- **The first SDC of sar_flow left cal and rst_n without input delays and one endpoint unchecked.** Each now has an
  input delay of 0 that starts its 3 ns bound; with a 2 ns bound cal's path to `half` had 0.19 ns of setup slack at
  the slow corner, and 3 ns, an eighth of the period, gave 0.60 ns. With cal sampled by one register, the CI run of
  e8bfa69 gave 2.386 ns of setup slack and 0.18 ns of hold slack.
- **The stock KLayout DRC deck of the flow runs on four threads.** sar_flow gives the flow a run-time copy of the deck
  set to one thread. The flow's `check_setup` returned 0 with warnings and 1 without, so sar_flow reads its warning
  lines instead of its return value.
- **The kit's fast Liberty is at 1.95 V**, 30 mV under the highest supply; the hold slack of 0.255 ns covers it. The
  slow Liberty at 1.60 V and 100 C is beyond the circuit's range, on the safe side.

## Trigger input

- **Trigger to trig_early 180 ps at tt.** The latch drove a two-inverter buffer. The latch's output NAND now drives the
  40 fF load directly, and the delay is 136 ps.

## Whole circuit

- **The detect deck stopped with a time reversal of the co-simulated logic under a 50 ps largest step.** It ran with
  the print step as its largest step until the logic left it (benches/fixed_code.spice). At a 50 ps largest step it
  now takes 46 CPU seconds at tt against 83, and latency_ps moves by 1.6 ps at tt and 1.4 ps at ss_cold.

- **Timestep too small at a SPAD cathode in the second period.** The trapezoidal rule rang on the avalanche source's
  sharp turn-on. Every bench runs with `method=gear`.
- **Both monostables powered up set** and the group opened on its own during the supply ramp. A small pfet gate
  capacitor from each latch's qb node to vdd pulls qb up with the supply, so the monostables and the trigger latch
  power up reset.
- **out pulses once while the supply ramps,** at about 1.3 V with a 5 ns ramp. Below about 1.4 V the sequencer's off
  gate and the tree resolve at the same time, and the anodes start at 0 V, armed. The specification's supply range
  starts at 1.62 V, so the benches judge out from the moment the ramp reaches 1.62 V, and print each earlier pulse as
  `ramp_outputs`. The pulse is listed in the datasheet as a power-up condition.

## Open after the first CI run

- **Trim bench stopped at ss_cold, 27 C.** The arbiter's output was still at 1.16 V when the search sampled it, because
  at ss no code brought the anode through 50% before ref. Fixed by the arbiter and precharge repairs above; the bench
  now trims ss_cold at 27 C to 16.1 ps.
- **pixel_mc sample 36 gave no value.** Its re-arm was cut short by the window's close, and the photon-to-re-armed
  measurement had no off fall to find. The measurement now skips such a re-arm and counts it as rearm_cut_short.

## Crossed corners

- **`make crossed` on commit d7618c8 met every row at the four crossed corners but two** (doc/crossed_corners.md).
  The stretch row trim_error_temp misses at -20 C (61.6 to 87.2 ps), as at the locked corners, and rearm at ss 1.62 V
  -20 C with low passives is 9.585 ns, the same as at ss_cold, since the timers do not follow the passives. The window
  stays within 11.6 to 12.4 ns and the hold-off at 7.25 ns or more at 1.98 V with high passives and at 1.62 V with low
  passives.
- **With the 30 uA trip load, the hold-off is 7.09 ns at ss 1.98 V -20 C** (`make crossed` on commit c120af1, top at
  ss_cold_high_vdd, against at least 7.2 ns). Every other row of the four crossed corners was met but the stretch row
  trim_error_temp (67.8 ps at ff 1.62 V -20 C, 89.0 ps at ss 1.62 V -20 C with low passives), and the run took
  20.6 minutes with its corners in parallel. In the small timer deck at ss -20 C the hold-off falls 4.1% from 1.62 V
  to 1.98 V (3.2% with the old 10 uA load), and 1.2% at ff 85 C. The charge pfet's current grows with the headroom
  above the ramp, which is least at ss 1.62 V -20 C, where the trip now sits near 1 V. A charge pfet of twice the
  length still fell 3.4%. Centring the hold-off 1.5% higher to clear 7.2 ns there puts rearm at ss_cold back over
  9.5 ns, so the miss is listed in `signoff/pending` (crossed_holdoff). The next step is a ramp discharged from vdd
  by the bias block's cascoded nfet units into a pfet trip, so neither the current nor the swing follows vdd.
- **top timed out at two crossed corners in the run of d7618c8.** Its time-out of 5 minutes is a little over twice one run's
  CPU time, and the run shared the machine with a 40-sample pixel_mc run and a top_typ run. top was rerun alone at
  both corners, and the record shows both runs.

## Precharge and release in a re-arm cut short

- **Precharge and release were on together for 6.5 ps at ff_hot** in the re-arms that the window's end cut 100 and
  50 ps after the hold-off's end (overlap at ff_hot on df848b2). pre_high tripped with pre_n at 1.44 V of 1.98, still
  inside the precharge pfets' range, and rel rose one gate later. pre_high's inverter now has 0.3 um gates, which
  holds rel until pre_n is clear: overlap 0 at the three corners, with 57, 126 and 281 ps between one group turning
  off and the other turning on at ff_hot, tt and ss_cold. A stronger pfet in pre_high_n (8.4 um) gave 37 ps at
  ff_hot but adds 8 fF to pre_n. Two deadtime samples at ff_hot moved by 2.5 ps at most.

## Photon at the arming instant

- **A photon at its anode's V_EX crossing came out 1.096 ns later at ss_cold.** A SPAD is armed once its anode falls
  below V_EX (1.5 V), 7% into the fall at 1.62 V and about 165 ps before anode_a0's 50% point, while the benches'
  armed photon sat 100 ps after 50%. With the photon moved to the crossing (`signoff sim signoff/meagate.toml top`
  on 3dbd83b), top at ss_cold gave one error: off fell 624 ps after the photon, hit rose 218 ps
  after off and the tree took 254 ps more. off_delay from the crossing was 634, 418 and 320 ps at ss_cold, tt and
  ff_hot, and the re-arm after that photon took 9.54 ns at ss_cold.
- **Four changes were tried one at a time at ss_cold** on a copy of the edge deck with the photon at b3's crossing,
  on the extracted pixel: the kick pull-down from 2.2 to 3.0 um cut the latency by 45 ps, the sense boost pair from
  1.5 to 2.5 um by 64 ps (its s reaches 90% 80 ps sooner, and the replica's copy releases off sooner), the tree's
  detection-edge devices 1.67 times wider by 32 ps, and the AOI21's pull-up (XMpoff 3.78 to 5.04 um, XMpa and XMpb
  2.1 to 2.94 um) by 36 ps. Boost, tree and AOI21 together gave 957 ps, all four 897 ps. A wider off pull-down on the
  window and hold-off side, which carries the release once trig_early has fallen, with a larger sense_ok inverter,
  took 18 ps more (939 ps).
- **The kick pull-down was left at 2.2 um.** It moves the opening's fixed part, and with it the trim reach and the
  model's parameters, for 45 ps that the other changes give without them. Boost, AOI21, tree and off pull-down are
  in. off's margin over the slowest sense in edge went to 47, 60 and 47 ps at tt, ss_cold and ff_hot (44.5 and 43 ps
  before at tt and ff_hot). At ff_hot the anodes are still finishing their fall under kick when off is released,
  86 mV above ground against 49 mV before, and reach ground 50 to 100 ps later; this is not the keeper's slow tail
  that the plan's 50 mV is about.
- **top at the three corners after the change:** no error; the photon at the crossing comes out in 621, 935 and
  498 ps at tt, ss_cold and ff_hot, a photon inside the window in 407, 534 and 338 ps; off_delay from the crossing is
  370, 558 and 284 ps; photon to re-armed at most 9.31 ns. off_delay's own limit is derived again from the 1 ns
  allowed: off to out is 390 ps at ss_cold and anode_a0 crosses about 10 ps after the other anodes, so off may
  follow a0's crossing by at most 600 ps. The pixel grows to 43.1 by 14.3 um and passes `signoff run
  signoff/pixel.toml` (DRC, LVS, pixel_edge 218.6 ps at ss_cold).

## Supply and co-simulation

- **The co-simulated trim logic stops ngspice when the supply rings.** The edge deck with its rails behind 1 nH bond
  wires and the logic co-simulated in Icarus stopped at 0.375 ns at tt with "time reversal (3.75e-10 ->
  3.596e-10) in Icarus Shim VPI" (`signoff sim` of a copy of edge_supply with cells/trim_logic.spice, on 1410f48).
  The shim cannot take back a digital event once the analog solver rejects its step. Only top, top_typ and the trim
  search co-simulate the logic, and the other whole-circuit benches hold code 10000 on the same standard cells
  (benches/fixed_code.spice). Their supply ramps stay as they were, with the reset sample at 50 mV.
- **Behind bond wires the edge slows by 16 to 26 ps and off's margin over the senses narrows** (edge_supply at the
  three corners on 1410f48: 231, 259 and 201 ps; margin 22, 51 and 9 ps at tt, ss_cold and ff_hot). Most of the
  bounce is the anodes' discharge returning from the SPAD cathodes through vss (119 to 330 mV against the package),
  which a capacitor across the macro's rails would not take, so the macro gets no decoupling of its own and the
  datasheet asks for the cathode supply to be decoupled to vss on the die.

## Simulation time

- **Every deck's `tran` step also set its largest internal step (5 to 10 ps), and CI took 4,409 s.** Each transient
  now has a largest step of 50 ps apart from its print step. On `edge` at ss_cold with the same circuit
  (`signoff sim signoff/meagate.toml edge --corner ss_cold -j 1`), fall_ps was 246.66 ps with a 5 ps step in 80.0 CPU
  seconds, 248.25 ps with 30 ps in 29.3 s, and 248.50 ps with 50 ps in 29.3 s: the 50 ps step moves the figure by
  1.84 ps. The co-simulated trim logic cannot follow a rejected step in the detect deck, which keeps its print step.
- **Shorter runs saved less than their simulated time.** skew's trigger period went from 25 to 20 ns (406 to 321 ns),
  deadtime's idle windows from 12 to 4 ns with 12 ns long triggers (107 to 83 ns), and power averages three periods
  instead of nine (266 to 116 ns). By ngspice's own CPU count, deadtime lost 22% of its simulated time but 9% of its
  iterations and skew 21% but 7.5%, since idle 50 ps steps take one or two iterations each and every edge is still
  read. Before and after, with `signoff sim` at the rows' corners: skew 12.3009 to 12.3003 ps at tt, power 1.06134 to
  1.06154 mW, dead_time 72.73 ps at ff_hot (two samples) unchanged, and no deadtime figure moved by more than 0.5%.
- **deadtime at a 50 ps step is far from its converged result on the delay line.** At ss_cold sample 2, with 50, 10
  and 5 ps steps, open_0_long came out at 654.8, 929.2 and 931.8 ps, dead_ps at 165.9, 180.0 and 179.6 ps, and
  off_after_sense at 68.1, 46.1 and 45.6 ps; at ff_hot sample 1 dead_ps was 84.9 ps at 50 ps and 95.2 ps at 10 ps.
  The dead_time row errs on the safe side at 50 ps, while off_after_sense (no row) reads 22 ps long. A 10 ps step
  would double the bench's CPU time, so it stays at 50 ps.
- **CI with the model at 20 ps steps passed 45 minutes.** The clean-clone run of d5d0551 (a helper's two ngspice
  runs on the machine too) spent 2934 s in the spec stage, and power timed out at its 5 minute limit, set from its
  CPU time alone. The time-outs are now about twice the wall time of a run in that loaded CI. The short-leg fault
  aims at an own row, model_error_typ (the model row at tt alone, sharing its run), since signoff's fault check runs
  its rows two jobs at a time and three model runs would take two rounds. The clean-clone CI run of e16c441 took
  2790 s (spec 2401 s, faults 348 s), with top_typ (12 minutes from minute 28) the last run of the spec stage and the
  short-leg fault's model run most of the fault stage. The sweep in four transients instead of two (commit e193c7c)
  cut the fault stage to 275 s but lengthened the spec stage to 2489 s, 2806 s in all, and the first timed period of
  each transient (codes 8 and 24), after a single unmeasured period from power-up, moved code 8 by 5 ps at ss_cold
  (model_error 13.89 ps against 9.28 ps). The sweep stays in two transients. Both runs take longer than the 45
  minutes that CI is allowed.
- **The trapezoidal rule is kept only where no figure moved by more than 2 ps.** edge at tt took 36.4 CPU seconds on
  trap against 42.9 on gear, and fall_ps and off_margin_ps moved by at most 0.8 ps at the three corners, so edge runs
  on trap; power took 6% less with 0.05% on its figure, so it does too. droop moved held_ns by 12.5 ps, deadtime moved
  dead_ps by 3.6 ps and open_0_long_ps by 19 ps in one sample at tt, the model's decks came out no faster with
  model_error 0.7 ps lower, and the trim search on trap never reset its co-simulated logic and ran every trial at
  code 0. Those stay on gear. A 100 ps largest step saved 1.5% on top and 8% on pixel_mc, and moved a hold-off by
  2.4 ps, so they stay at 50 ps: the SPAD models' events, not the idle steps, set their time.
- **Every run now prints its own CPU time.** A deck's last control block (benches/cpu_time.spice) prints ngspice's user
  and system ticks, and a command bench prints cpu_seconds for itself and the processes it started, so
  doc/cpu_table.py gives CPU minutes per bench instead of the time between a run's first and last files.
- **The narrow_pulldown fault left anode_edge unmeasured at ss_cold in the clean-clone CI run of ad69b65.** With the
  pull-down at 0.42 um, kick ended while the anodes stood near 0.33 V, and they stayed there to the end of the run,
  one of them just above 20% of vdd, so the edge measurement stopped with an error and signoff could not count the
  fault as caught (tt and ff_hot read 2274 and 1365 ps). Why the keeper does not pull them lower is not found; the
  faulty layout passes LVS. An anode that passes 80% but never 20% now reads the rest of the run as its fall time,
  2731 ps on that run's ss_cold waveforms, which fails the edge's limit as the fault should.
- **CI within 200 CPU minutes.** The clean-clone CI run of 9f39f78 took 360 CPU minutes. Three attempts, each in
  CI or on one bench: the benches rebuilt (skew on the eight pixels and the tree alone, 35 to 7 minutes; the model's
  and trim's code decks on the opening path with one ngspice at a time, trim 64 to 43 and model 22; pixel_mc on one
  pixel, 42 to 24; deadtime without its short re-arms, 71 to 47, with a 0.6-minute overlap bench); the trapezoidal
  rule on edge and power; detect at a 50 ps largest step. The clean-clone CI run of ad69b65 took 204 CPU minutes with
  its narrow_pulldown fault unmeasured at ss_cold, and that of 4399a10 took 189.8 CPU minutes (2182 s of wall time on
  8 cores, user plus system time of `.ci/run`); its longest run is top_typ at 12.1 minutes. The trim search, run on
  the whole circuit with the logic acting in each of trim's nine runs, is the largest part left, about 4 of each run's
  5 minutes.
