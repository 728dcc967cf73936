# meagate datasheet

meagate gates a group of eight two-SPAD pixels on SKY130. Each rising edge on `trig` starts one period. After a
trimmed 1.00 ns the 16 anodes fall to ground in under 500 ps and the group is armed for a 12 ns window. The first
detection of the group rises on `out`, for the chip's TDC, and closes the group for an 8 ns hold-off, after which it
re-arms if the window is still open. A 5-bit code trims the gate-opening delay, and a successive-approximation search
sets it against a reference edge on `ref`.

The macro holds one trigger latch, a current-starved delay line with 32 codes and a half-weight leg, a window timer
and a hold-off timer with its pre-arm trip, a sequencer with a replica driver, eight drawn pixels (two gating drivers,
two skewed-inverter senses and an AOI21 each), a balanced NOR tree, an early/late arbiter and the trim logic in kit
standard cells.

![Gate opening at tt](edge_tt.png)

## Pins

| Pin | Direction | Level and load |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| trig | input | rising edge is the time reference; at least 0.5 ns wide, any width up to the period; 40 MHz |
| ref | input | reference edge for trim, 1.000 ns after trig; may stay low in operation |
| ibias | input | 10 uA into a diode-connected nfet |
| cal | input | a rising level starts a trim search |
| rst_n | input | low resets the trim code to 10000; hold low until 20 ns after the supply has settled |
| anode_a[7:0], anode_b[7:0] | inout | SPAD anodes, 150 fF each; cathodes at V_BD + V_EX off the macro |
| out | output | rises on the group's first detection; 50 fF |
| code[4:0], cal_done | output | trim code and end of search, from kit buffers |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Trigger period | 25 ns (40 MHz) |
| First trigger after power-up | at least 11 ns after the supply reaches 1.62 V, with the 10 uA on ibias flowing and ibias settled before the supply ramps |
| SPAD excess bias | 1.5 V, any avalanche current from 1 mA peak up |

Every bench here that drives ibias meets that condition: its source is on from the start of the run, so the operating
point already carries it. When the bias current starts with the supply, the first triggers after power-up can open
late, keep a long window or be lost until ibias has settled. No bench here measures that settling, so start a trim
search only once ibias has settled.

The trim is done at 27 C. The code holds at the supply and temperature of its search, so run a search again when the
supply moves. The untrimmed delay moves with the supply far more than the trimmed error may: at code 16, tt, -20 C it
is 971 ps at 1.62 V and 816 ps at 1.98 V (doc/untrimmed_spread.md, made at ddd2c30). A search ends with cal_done at
the eighth window end after cal rises: the end that samples cal, the start, five bit trials and the rounding trial.
With cal rising inside a window, as in the benches, that is seven trigger periods after cal, and with cal rising
between a window's end and the next trigger, eight. out may pulse once while the supply ramps below 1.62 V.

## Supply

The macro carries no decoupling of its own. Its edge was checked with each rail behind 1 nH and 0.2 ohm of bond wire
and 50 pF of the chip's decoupling on the die side, with the SPAD cathodes decoupled to the package (the edge_supply
bench, `signoff sim signoff/meagate.toml edge_supply` on 1410f48):

| Corner | Edge, 20 to 80% | vdd - vss bounce | vss against the package | Peak supply current of the macro | off's margin over the senses |
|---|---|---|---|---|---|
| tt | 231 ps | 93 mV | 233 mV | 5.4 mA | 22 ps |
| ss_cold | 259 ps | 61 mV | 119 mV | 4.1 mA | 51 ps |
| ff_hot | 201 ps | 117 mV | 330 mV | 7.3 mA | 9 ps |

The edge is 16 to 26 ps slower than on ideal rails. Most of the bounce is the anodes' discharge, which returns from
the SPAD cathodes through vss and its bond wire, so a decoupling capacitor across the macro's rails would not take it.
The chip should decouple the SPAD cathode supply to the macro's vss on the die. off's margin over the slowest sense
narrows to 9 ps at ff_hot behind the bond wires.

## One period

Idle. The pull-ups hold every anode at vdd, above the excess bias, so the SPADs are below breakdown. rel fell at the
end of the last close, so the pull-up gates float low.

Opening. The trigger latch drops pre_n at once, so the pull-up gates are precharged to vdd. The trimmed edge from
the delay line raises pd and kick once the pull-up gates are precharged. At ss_cold the shortest codes (27 to 31)
wait for that, and open within 7 ps of each other. kick turns on the strong
pull-down of every driver, and the anodes fall. The replica driver at the far end of the kick line ends kick once its
anode is within 2% of ground, and releases pre_n and off once its sense has settled. From then on a 0.42/2 keeper on
pd holds each anode.

Detection. An avalanche lifts its anode toward the excess bias against the keeper's few tens of uA and quenches on
the SPAD's own capacitance. The sense trips, the NOR tree passes the first edge to out, and the hold-off starts.
A SPAD is armed once its anode falls through the excess bias, and a photon that arrives before off falls is reported
when off falls. A photon at the arming instant reaches out within 936 ps at ss_cold, 622 ps at tt and 499 ps at ff_hot
(top in the clean-clone CI run of 4399a10).

Close. At the window's end or on a detection, off rises first, pd and kick fall, and after the dead time rel rises,
so the pull-up gates are discharged and the anodes rise to vdd. rel falls again once the gates are low.

Pre-arm and re-arm. About 1 ns before the hold-off ends, a second trip on its ramp precharges the pull-up gates again.
At the hold-off's end only pd and kick rise, and the group is armed again if the window is still open.

![Three periods at tt](top_tt.png)

## Results

<!-- results from signoff -->
From the clean-clone CI run of commit 4399a10 on 2026-12-21 (SIGNOFF PASS for meagate and for the drawn pixel).

| Row | Limit | Worst | Unit | Where | From | Status |
|---|---|---|---|---|---|---|
| Gate-on anode edge, 20 to 80%, worst of the 16 anodes | at most 500 | 236.5 | ps | ss_cold | schematic, pixel extracted | met on the schematic |
| Gate-on anode edge at typical (stretch) | at most 350 | 204.84 | ps | tt | schematic, pixel extracted | met on the schematic (stretch) |
| Dead time with both driver devices off, mean minus three sigma of mismatch, schematic | at least 40 | 49.547 | ps | ff_hot, 3sigma of 30 samples | schematic, pixel extracted | met on the schematic |
| Held pull-up gate droop over the window, worst of the 16 drivers | at most 100 | 5.6622 | mV | ff_hot | schematic, pixel extracted | met on the schematic |
| Detection-to-output skew over the 16 SPADs of the eight pixel positions, nominal devices | at most 40 | 12.976 | ps | ss_cold | schematic, pixel extracted | met on the schematic |
| Photons detected of two: one in the window, one after the hold-off (every sample) | at least 2 | 2 |  | ss_cold sample 1 | schematic, pixel extracted | met on the schematic |
| Gate-opening delay error from 1.00 ns after trim at 27 C | at most 35 | 21.103 | ps | ss_cold temp=27 | schematic, pixel extracted | met on the schematic |
| Error at -20 C and 85 C with the code trimmed at 27 C (stretch) | at most 60 | 86.692 | ps | ss_cold temp=-20 | schematic, pixel extracted | missed on the schematic (stretch) |
| Gate-opening delay at the mid code before trim, reported for its spread | no limit | 865.58 | ps | tt temp=-20 | schematic, pixel extracted | measured on the schematic (stretch) |
| Supply power with 40 MHz triggers and no detections | at most 1.5 | 1.0949 | mW | tt | schematic, pixel extracted | met on the schematic |
| Model against transistors, gate-opening delay, worst of the 32 trim codes | at most 15 | 13.86 | ps | ss_cold | model against the schematic | met on the schematic |
| Whole circuit, long run: windows whose outcome differs from the expected one | at most 0 | 0 |  | tt | schematic, pixel extracted | met on the schematic |
| Whole circuit, short run: windows whose outcome differs from the expected one | at most 0 | 0 |  | tt | schematic, pixel extracted | met on the schematic |
| Self-checking bench of the trim search around the model: failed checks | at most 0 | 0 |  | tt | RTL in Icarus, around the model | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Routing, DRC and antenna violations of the trim logic's OpenROAD run | at most 0 | 0 |  | tt | routed logic | met |
| Worst setup slack at the slow corner, 5% derate | at least 0 | 2.386 | ns | tt | routed logic | met |
| Worst hold slack at the fast corner, 5% derate | at least 0 | 0.18 | ns | tt | routed logic | met |
| Every window of the short whole-circuit run | at least 11, at most 13 | 12.702 | ns | ff_hot | schematic, pixel extracted | met on the schematic |
| Every hold-off of the short whole-circuit run | at least 7.2 | 7.2732 | ns | ss_cold | schematic, pixel extracted | met on the schematic |
| Photon to re-armed (off released after the re-arm), short whole-circuit run | at most 9.5 | 9.3055 | ns | ss_cold | schematic, pixel extracted | met on the schematic |
| anode_a0 through V_EX (armed) to off released, every opening of the short whole-circuit run | at most 600 | 558 | ps | ss_cold | schematic, pixel extracted | met on the schematic |
| Longest time with precharge and release both on, re-arms cut short 1 ns to 50 ps after the hold-off, nominal devices | at most 0 | 0 | ps | tt | schematic, pixel extracted | met on the schematic |
| Model against transistors at tt alone, gate-opening delay, worst of the 32 trim codes | at most 15 | 9.3225 | ps | tt | model against the schematic | met on the schematic |
| Gate-on anode edge, 20 to 80%, worst of the 16 anodes, rails behind bond wires and 50 pF of decoupling | at most 500 | 259.21 | ps | ss_cold | schematic, pixel extracted | met on the schematic |
| A SPAD of 1 mA peak avalanche current, one photon after off's release, reported on out within 1 ns | at least 1 | 1 |  | tt | schematic, pixel extracted | met on the schematic |
| Gate-on anode edge of the drawn pixel alone, 20 to 80%, worse of its two anodes, extracted | at most 500 | 218.62 | ps | ss_cold | extracted layout | met |
<!-- end of results -->

The logic rows are held once and signoff tables them at tt. The trim logic's setup slack is timed at the slow
Liberty corner of the standard cells (ss, 1.60 V, 100 C) and its hold slack at the fast one (ff, 1.95 V, -40 C), each
with a 5% derate. The corners are tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, -20 C, high R and C) and ff_hot (fast, 1.98 V, 85 C, low R
and C). Mismatch rows use the kit's mismatch models with fixed seeds. The crossed corners (process against supply,
temperature and passives) are recorded outside CI in [crossed_corners.md](crossed_corners.md).

## Model

`model/meagate_model.sv` gives the gate-opening delay of a code as a fixed part plus a charge over the starving
current, `T_FIXED_NS + Q_STAGE_FC / (I_UNIT_UA * (N_BASE + code + half/2))` with N_BASE = 11, and never less than
T_FLOOR_NS, where the precharge interlock holds the opening. Window, hold-off and the arbiter's flip point are plain
parameters. The model bench fits the parameters at each corner from the opening path at code 0, at code 16 and at
eight times the bias, with ref idle, and compares all 32 codes with the transistors (row model_error above).

## Curves

![Gate-opening delay against code](delay_code.png)

![Skew per SPAD](skew.png)

![Window and hold-off over the corners](timers.png)

![Pixel layout](pixel_layout.png)

The pixel is 43.1 by 14.3 um, its two drivers and senses mirrored about the AOI21 on its axis. The skew per SPAD is
taken on the eight pixels and the tree alone, with the sequencer's output stages driven from sources and ref pulsing
as in calibration; anode_a0 comes out 11 to 13 ps after the other fifteen because it carries the arbiter's inputs.
