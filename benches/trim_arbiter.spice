arbiter flip point by bisection of ref against the recorded anode edge
.include @HEADER@
.temp 27
.include @NETLIST@
* anode_edge.spice replays anode_a0 at the chosen code with its 50% point at thalf = 1.6 ns; the comparator's
* kickback onto the anode is left out
.include anode_edge.spice
.param offset=0
.param tfirst={thalf - 1.5n}

* SUPPLY AND REFERENCE
* the first ref edge meets a high anode and must be called late; the second is offset from the anode's fall
Vdd vdd 0 {vdd}
Vref ref_source 0 PWL(0 0 {tfirst} 0 {tfirst + 100p} {vdd} {tfirst + 600p} {vdd} {tfirst + 700p} 0 {thalf - offset - 50p} 0 {thalf - offset + 50p} {vdd})
Rref ref_source ref 50
Vrst rst 0 0

* ARBITER
Xarbiter anode ref rst early vdd 0 arbiter
Cearly early 0 5f

.control
set num_threads=1
save v(vdd) v(ref) v(early)
let lo = -100e-12
let hi = 100e-12
let step = 0

* BRACKET, THEN BISECTION
* each step prints the offset tried, ref's two 50% times and early 1 ns after each edge
while step < 11
  if step = 0
    let try = lo
  else
    if step = 1
      let try = hi
    else
      let try = (lo + hi) / 2
    end
  end
  alterparam offset = $&try
  reset
  tran 2p 2.9n 0 20p
  meas tran supply find v(vdd) at=0.5n
  let half = supply / 2
  meas tran first_ref when v(ref)=$&half rise=1
  meas tran second_ref when v(ref)=$&half rise=2
  let first_check = first_ref + 1e-9
  let second_check = second_ref + 1e-9
  meas tran first_early find v(early) at=$&first_check
  meas tran second_early find v(early) at=$&second_check
  set run = $curplot
  setplot const
  let late_threshold = {$run}.half
  let decision = {$run}.second_early
  let first_decision = {$run}.first_early
  let first_time = {$run}.first_ref
  let second_time = {$run}.second_ref
  let level = {$run}.supply
  echo bisect $&try $&first_time $&second_time $&first_decision $&decision $&level
  if step > 1
    if decision > late_threshold
      let lo = try
    else
      let hi = try
    end
  end
  let step = step + 1
end
.endc
.end
