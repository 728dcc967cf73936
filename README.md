# meagate

meagate is a gated SPAD front-end hard macro on SKY130 for the optode chip of a wearable time-domain near-infrared
spectroscopy headband. After each laser trigger it waits a trimmed 1.00 ns, then arms a group of eight two-SPAD pixels
with a gate-on anode edge under 500 ps, keeps them armed for a 12 ns window, and merges their detections into one
timing output for the chip's TDC. A detection closes the group for an 8 ns hold-off, after which it re-arms if the
window is still open.

The gating driver is the one of the fast-gated digital SiPM: each SPAD's pull-down follows the gate signal, its
pull-up gate is precharged at the start of the window and then held on its own capacitance, and a sequencer keeps both
devices off together for a dead time at every change.

```
trig ─► trigger latch ─┬─► delay_line (5-bit trim) ─► open ─┐
                       └─► precharge request ───────────────┤
   window (12 ns) and hold-off (8 ns) monostables ──────────┴─► sequencer ─► pd pre_n rel off ─► pixel x8 ─► hit[7:0] ─► tree ─► out
   replica driver + 150 fF + sense copy ─► releases pre_n and off                                                    │
 trim_sar ◄─ early ─ arbiter ◄─ ref, anode_a0                                            hold-off ◄───────────────────┘
```

## Results

<!-- results from signoff -->
The table of results is pasted here by `doc/results.py` from a named `signoff run`; the first complete run had not
finished when this was written.
<!-- end of results -->

![Gate opening at tt](doc/edge_tt.png)

![Three periods at tt](doc/top_tt.png)

The two plots are drawn by `doc/plots.py` (it needs matplotlib) from the waveforms of the same run.

## Ports

| Port | Direction | Level and load |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -20 to 85 C |
| trig | input | laser trigger; its rising edge is the time reference; at least 0.5 ns wide, any width up to the period |
| ref | input | reference edge for trim, 1.000 ns after trig |
| ibias | input | 10 uA into a diode-connected nfet |
| cal | input | a rising level starts a trim search |
| rst_n | input | low resets the trim logic to code 10000 |
| anode_a[7:0], anode_b[7:0] | inout | SPAD anodes, 150 fF each |
| out | output | rises on the first detection of the group; load 50 fF |
| code[4:0], cal_done | output | trim code and end of search |

The benches drive trig and ref through 50 ohm with 100 ps edges at 40 MHz.

## Operating conditions

- The first trigger after power-up comes at least 11 ns after the supply reaches 1.62 V; the monostables' bias settles
  within about 12 ns of the start of a 5 ns supply ramp.
- out may pulse once while the supply ramps below 1.62 V. The benches judge out from the moment the supply reaches
  1.62 V and print the earlier pulses as `ramp_outputs`.
- The code resets to 10000 with rst_n low. A search takes six trigger periods after cal rises and ends with cal_done.
- The trim search needs the 1.000 ns reference edge on ref. ref may stay low in operation.

## Known shortfalls

Every figure below the specification's limit, and every part not built yet, is listed in `signoff/pending` with its
best figure, and CI prints that list. In short: the slow corner re-arms too late after a detection and cannot reach a
1.00 ns opening, so the whole-circuit rows and the trim row fail at ss_cold; the layout of the pixel, the real-number
model and the trim logic's own bench and flow are not built yet.

## Use

Two commands do all the set-up and work:

- `make sim` builds the trim logic and runs the whole circuit for ten periods at the typical corner, printing the
  outcome of every photon and the window and hold-off lengths.
- `make test` runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints
  `signoff/pending`. This is what CI runs (`.ci/run`).

`make bench B=edge C=ss_cold` runs one bench at one corner.

## Tools

meagate needs `signoff`, the project's sign-off command, with ngspice 45, Icarus Verilog and the SKY130 kit under
`$PDK_ROOT`. `signoff run` simulates every bench at the locked corners and mismatch samples and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and `meagate.spice`, the top |
| rtl/ | `trim_sar.sv`, the trim search |
| benches/ | ngspice decks, the SPAD bench model and the trim command bench |
| measure/ | edge, skew, dead-time, droop and outcome measurements on the decks' waveforms |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots and their script |
| tests/ | pytest tests of the measurements and the SPAD model, test inputs and planted faults |

## References

- A large-area, fast-gated digital SiPM with internal gate generator, TDC and histogram builder for time-domain NIRS
  (IEEE Journal of Solid-State Circuits, vol. 55, no. 11, 2020), section III.A.
- 32 x 32, 8 x 8 and 128 x 1 SPAD and TDC arrays with sub-nanosecond active gating, sections 2.3 and 3.4.
- Ultra-Fast Digital Silicon Photomultiplier with Timestamping Capability in a 110 nm CMOS Process, section 5.
