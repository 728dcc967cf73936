# meagate

meagate is a gated SPAD front-end hard macro on SKY130 for the optode chip of a wearable time-domain near-infrared
spectroscopy headband. After each laser trigger it waits a trimmed 1.00 ns, then arms a group of eight two-SPAD pixels
with a gate-on anode edge under 500 ps, keeps them armed for a 12 ns window, and merges their detections into one
timing output for the chip's TDC. A detection closes the group for an 8 ns hold-off, after which it re-arms if the
window is still open.

The gating driver is the one of the fast-gated digital SiPM: each SPAD's pull-down follows the gate signal, its
pull-up gate is precharged at the start of the window and then held on its own capacitance, and a sequencer keeps both
devices off together for a dead time at every change. The pull-down is split in two. A 2.2 um nfet on `kick` drives
the edge and is turned off by a replica anode once the anodes are within 2% of ground, and a 0.42/2 keeper on `pd`
holds them for the rest of the window, so an avalanche of any practical current lifts its anode almost to the excess
bias and quenches on the SPAD's own capacitance. About 1 ns before the hold-off ends, a second trip on its ramp
precharges the pull-up gates again, so a re-arm only has to switch the pull-downs.

```
trig ─► trigger latch ─┬─► delay_line (5-bit trim) ─► open ─┐
                       └─► precharge request ───────────────┤
   window (12 ns), hold-off (8 ns) with its pre-arm trip ───┴─► sequencer ─► kick pd pre_n rel off ─► pixel x8 ─► hit[7:0] ─► tree ─► out
   replica driver + thin-oxide 150 fF + sense copy ─► ends kick, releases pre_n and off                                              │
 trim_sar ◄─ early ─ arbiter ◄─ ref, anode_a0                                                  hold-off ◄──────────────────┘
```

## Results

<!-- results from signoff -->
From the spec/table.md of the clean-clone CI run of commit 4399a10 on 2026-12-21 (`.ci/run` with an empty HOME, exit 0, 132 tests passed, SIGNOFF PASS for meagate with its three planted faults caught, and SIGNOFF PASS for the drawn pixel with its layout fault caught). signoff writes "on the schematic" for a row whenever a block of its bench has no layout: in every bench that instantiates the pixel, the pixel is simulated from its extracted netlist (capacitance only), and the other blocks from their schematics with estimated wire loads. The drawn pixel's own row, pixel_edge, is in the pixel's table of the same run. The logic rows come from the RTL in Icarus and from the routed trim logic. The model rows compare the model with the schematic. The skew is taken on the eight pixels and the tree alone, and the model's and trim's code sweeps on the opening path alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate-on anode edge, 20 to 80%, worst of the 16 anodes | at most 500 | 236.5 | ps | ss_cold | 185.04 | 236.5 | met on the schematic |
| Gate-on anode edge at typical (stretch) | at most 350 | 204.84 | ps | tt | 204.84 | 204.84 | met on the schematic (stretch) |
| Dead time with both driver devices off, mean minus three sigma of mismatch, schematic | at least 40 | 49.547 | ps | ff_hot, 3sigma of 30 samples | 49.547 | 184.41 | met on the schematic |
| Held pull-up gate droop over the window, worst of the 16 drivers | at most 100 | 5.6622 | mV | ff_hot | 5.6622 | 5.6622 | met on the schematic |
| Detection-to-output skew over the 16 SPADs of the eight pixel positions, nominal devices | at most 40 | 12.976 | ps | ss_cold | 10.596 | 12.976 | met on the schematic |
| Photons detected of two: one in the window, one after the hold-off (every sample) | at least 2 | 2 |  | ss_cold sample 1 | 2 | 2 | met on the schematic |
| Gate-opening delay error from 1.00 ns after trim at 27 C | at most 35 | 21.103 | ps | ss_cold temp=27 | 1.0784 | 21.103 | met on the schematic |
| Error at -20 C and 85 C with the code trimmed at 27 C (stretch) | at most 60 | 86.692 | ps | ss_cold temp=-20 | 27.646 | 86.692 | missed on the schematic (stretch) |
| Gate-opening delay at the mid code before trim, reported for its spread | no limit | 865.58 | ps | tt temp=-20 | 720.45 | 1037.1 | measured on the schematic (stretch) |
| Supply power with 40 MHz triggers and no detections | at most 1.5 | 1.0949 | mW | tt | 1.0949 | 1.0949 | met on the schematic |
| Model against transistors, gate-opening delay, worst of the 32 trim codes | at most 15 | 13.86 | ps | ss_cold | 6.6088 | 13.86 | met on the schematic |
| Whole circuit, long run: windows whose outcome differs from the expected one | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole circuit, short run: windows whose outcome differs from the expected one | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Self-checking bench of the trim search around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the trim logic's OpenROAD run | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow corner, 5% derate | at least 0 | 2.386 | ns | tt | 2.386 | 2.386 | met |
| Worst hold slack at the fast corner, 5% derate | at least 0 | 0.18 | ns | tt | 0.18 | 0.18 | met |
| Every window of the short whole-circuit run | at least 11, at most 13 | 12.702 | ns | ff_hot | 12.19 | 12.702 | met on the schematic |
| Every hold-off of the short whole-circuit run | at least 7.2 | 7.2732 | ns | ss_cold | 7.2732 | 7.7838 | met on the schematic |
| Photon to re-armed (off released after the re-arm), short whole-circuit run | at most 9.5 | 9.3055 | ns | ss_cold | 8.5828 | 9.3055 | met on the schematic |
| anode_a0 through V_EX (armed) to off released, every opening of the short whole-circuit run | at most 600 | 558 | ps | ss_cold | 283.87 | 558 | met on the schematic |
| Longest time with precharge and release both on, re-arms cut short 1 ns to 50 ps after the hold-off, nominal devices | at most 0 | 0 | ps | tt | 0 | 0 | met on the schematic |
| Model against transistors at tt alone, gate-opening delay, worst of the 32 trim codes | at most 15 | 9.3225 | ps | tt | 9.3225 | 9.3225 | met on the schematic |
| Gate-on anode edge, 20 to 80%, worst of the 16 anodes, rails behind bond wires and 50 pF of decoupling | at most 500 | 259.21 | ps | ss_cold | 201.45 | 259.21 | met on the schematic |
| A SPAD of 1 mA peak avalanche current, one photon after off's release, reported on out within 1 ns | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
<!-- end of results -->

![Gate opening at tt](doc/edge_tt.png)

![Three periods at tt](doc/top_tt.png)

The two plots are drawn by `doc/plots.py` (it needs matplotlib) from the waveforms of the same run.

## Simulation time

<!-- minutes from signoff -->
The same CI run took 2182 s of wall time on 8 cores, alone on the machine, and 189.8 CPU minutes in all (user plus system time of `.ci/run`, every process counted, from bash's times): 1662 s in meagate's spec stage, 468 s in its fault stage, and the rest in the tests, the build and the drawn pixel's configuration. Each run's CPU time is ngspice's own (printed by benches/cpu_time.spice) or, for a command bench, that of the command and every process it started; the longest run is top_typ at 12.1 minutes. `doc/cpu_table.py` makes the table from the run's folders.

| Configuration | Bench | Runs | CPU minutes in all | Longest run |
|---|---|---|---|---|
| meagate | deadtime | 90 | 47.3 | 0.6 |
| meagate | detect | 3 | 2.2 | 0.8 |
| meagate | droop | 1 | 0.8 | 0.8 |
| meagate | edge | 3 | 1.6 | 0.6 |
| meagate | edge, fault narrow_pulldown | 3 | 1.9 | 0.7 |
| meagate | edge_supply | 3 | 2.0 | 0.7 |
| meagate | model | 3 | 21.6 | 7.3 |
| meagate | model, fault short_leg | 1 | 7.7 | 7.7 |
| meagate | overlap | 3 | 0.6 | 0.2 |
| meagate | pixel_mc | 40 | 24.1 | 0.7 |
| meagate | power | 1 | 2.3 | 2.3 |
| meagate | sar_bench | 1 | 0.0 | 0.0 |
| meagate | sar_bench, fault early_rounding | 1 | 0.0 | 0.0 |
| meagate | sar_flow | 1 | 3.5 | 3.5 |
| meagate | sar_reset | 1 | 0.0 | 0.0 |
| meagate | skew | 3 | 6.8 | 2.3 |
| meagate | top | 3 | 9.0 | 3.1 |
| meagate | top_typ | 1 | 12.1 | 12.1 |
| meagate | trim | 9 | 43.1 | 4.9 |
| pixel | pixel_edge | 3 | 0.0 | 0.0 |
| benches | | | 186.8 | |
| all, `.ci/run` | | | 189.8 | |
<!-- end of minutes -->

## Ports

| Port | Direction | Level and load |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -20 to 85 C |
| trig | input | laser trigger; its rising edge is the time reference; at least 0.5 ns wide, any width up to the period |
| ref | input | reference edge for trim, 1.000 ns after trig |
| ibias | input | 10 uA into a diode-connected nfet |
| cal | input | a rising level starts a trim search |
| rst_n | input | low resets the trim logic to code 10000; held low until 20 ns after the supply has settled, as a power-on reset does |
| anode_a[7:0], anode_b[7:0] | inout | SPAD anodes, 150 fF each |
| out | output | rises on the first detection of the group; load 50 fF |
| code[4:0], cal_done | output | trim code and end of search |

The benches drive trig and ref through 50 ohm with 100 ps edges at 40 MHz.

## Operating conditions

- The first trigger after power-up comes at least 11 ns after the supply reaches 1.62 V, with the 10 uA on ibias
  flowing and ibias settled before the supply ramps. Every bench here that drives ibias gives that: its source is on
  from the start of the run, so the operating point already carries it. When the bias current starts with the supply,
  the first triggers after power-up can open late, keep a long window or be lost until ibias has settled. No bench
  here measures that settling, so start a trim search only once ibias has settled.
- out may pulse once while the supply ramps below 1.62 V. The benches judge out from the moment the supply reaches
  1.62 V and print the earlier pulses as `ramp_outputs`.
- The code resets to 10000 while rst_n is low. The benches hold rst_n low until 20 ns after the supply has settled,
  and every whole-circuit bench prints the code it runs at and cal_done. A search ends with cal_done, which
  rises at the eighth window end after cal rises: the end that samples cal, the start, five bit trials and the
  rounding trial. With cal rising inside a window, as in the benches, that is seven trigger periods after cal.
- The trim search needs the 1.000 ns reference edge on ref. ref may stay low in operation.

## Known shortfalls

Every binding row that is missed, and every part not built yet, is listed in `signoff/pending` with its best figure,
and CI prints that list. In short:

- Over pixel_mc's 40 mismatch samples at ss_cold, the window and hold-off leave the plan's bands and photon to
  re-armed passes 9.5 ns in some samples, although the rows window, holdoff and rearm hold at the nominal corners.
  A timer's mismatch sigma is 3 to 4% where about 1.5% is needed; the timers are resized with the window width
  modes.
- The trimmed error over temperature (a stretch row) misses 60 ps at -20 C (86.6 ps at ss_cold). Three attempts on
  the delay line's drift are recorded in `doc/design_notes.md`, and none is kept. The local step at 1.00 ns is above
  30 ps at ff_hot.
- The tree is not drawn yet, so the skew runs on the tree's schematic with estimated branch loads, and the SPAD enable
  and window width modes of the plan are not built.
- doc/crossed_corners.md is the record of `make crossed` on c120af1. The timers and the detection path have changed
  since, and the whole record has not been rerun.
- At ff_hot the anodes are still finishing their fall under kick when off is released (about 86 mV above ground),
  above the plan's 50 mV, which is about the keeper's slow tail. Behind bond wires (edge_supply) off's margin over the
  slowest sense narrows to 9 ps at ff_hot.

## Use

Two commands do all the set-up and work:

- `make sim` builds the trim logic and the pixel's layout, and runs the whole circuit at the typical corner: a trim
  search, then ten periods, printing the trimmed code, the outcome of every photon and the window and hold-off
  lengths.
- `make test` runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints
  `signoff/pending`. This is what CI runs (`.ci/run`).

`make bench B=edge C=ss_cold` runs one bench at one corner, and `make layout` draws `build/layout/pixel.gds`. Records
too long for CI are make targets that write their result into `doc/` with the commit of their run: `make crossed`
(the shortest benches at the crossed corners), `make untrimmed_spread` (the untrimmed delay over process, supply and
temperature through the model's block simulations), `make trim_short_trigger` (the search with 1 ns and 4 ns trigger
pulses through the model and the RTL) and `make sar_flow` (the trim logic through the stock OpenROAD flow, also run in
CI). The datasheet is `doc/datasheet.md`.

## Tools

meagate needs `signoff`, the project's sign-off command, with ngspice 45, Icarus Verilog, KLayout's Python module
(`$PYTHON_EXE`), Magic, Netgen, the SKY130 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with
Yosys (read_slang) and OpenROAD for the trim logic's routed block. `signoff run` simulates every bench at the locked corners and mismatch samples and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and `meagate.spice`, the top |
| rtl/ | `trim_sar.sv`, the trim search |
| model/ | `meagate_model.sv`, the real-number model of the opening delay, the timers and the arbiter |
| tb/ | the trim logic's self-checking bench around the model, its reset test and the short-trigger record |
| flow/ | the trim logic's configuration and constraints for the stock OpenROAD flow, and the script that runs it |
| layout/ | `pixel.py`, the KLayout script that draws the pixel |
| benches/ | ngspice decks, the SPAD bench model, the supply networks, the opening path of the code decks, and the trim, model and logic command benches |
| measure/ | edge, skew, dead-time, droop and outcome measurements on the decks' waveforms |
| signoff/ | the configurations of the whole circuit and of the drawn pixel, the locked limits and the pending list |
| crossed/ | the crossed corners, run outside CI, and the script that writes their record |
| doc/ | the datasheet, design review, design notes, records of runs outside CI, plots and the scripts that write the tables |
| tests/ | pytest tests of the measurements and the SPAD model, test inputs and planted faults |

## References

- A large-area, fast-gated digital SiPM with internal gate generator, TDC and histogram builder for time-domain NIRS
  (IEEE Journal of Solid-State Circuits, vol. 55, no. 11, 2020), section III.A.
- 32 x 32, 8 x 8 and 128 x 1 SPAD and TDC arrays with sub-nanosecond active gating, sections 2.3 and 3.4.
- Ultra-Fast Digital Silicon Photomultiplier with Timestamping Capability in a 110 nm CMOS Process, section 5.
