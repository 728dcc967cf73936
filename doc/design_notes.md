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
- **Monostables dead for 80 ns after the supply ramp.** The pfet bias nodes (about 1 pF) are coupled up to vdd by the
  ramp and pulled down by only 10 uA.

## Sequencer

- **Open dead time of 7 ps at ss_cold.** Precharge launched from trig_early was too slow against the fast pd path.
  The request and release paths were shortened and their drivers enlarged.
- **off released only 8 ps after the real senses.** The replica sense had less load than a pixel's sense. It now has
  a pixel's load and a high-trip detector.
- **Precharge and release overlapped 12 to 34 ps on a 500 ps arm pulse.** rel rose before pre_n when pd never rose.
  rel now also waits for pre_n to be high.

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
