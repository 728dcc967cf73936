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

## Sequencer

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

## Trigger input

- **Trigger to trig_early 180 ps at tt.** The latch drove a two-inverter buffer. The latch's output NAND now drives the
  40 fF load directly, and the delay is 136 ps.

## Whole circuit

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

- **Trim bench stops at ss_cold, 27 C.** The arbiter's output is still at 1.16 V when the search samples it at the end
  of the first trial, because at ss no code brings the anode through 50% before ref. The bench fails rather than
  guessing a decision. The fix belongs with a faster precharge at ss.
- **pixel_mc sample 36 gives no value.** Its re-arm is cut short by the window's close, and the photon-to-re-armed
  measurement has no off fall to find. The measurement should skip a re-arm that the close cuts short.
