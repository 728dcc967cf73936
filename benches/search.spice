* TRIM SEARCH
* eight triggers at a 20 ns period from tsearch, ahead of the deck's own periods; cal rises after the first,
* whose window end samples it, the next one starts the search, and the last window end raises cal_done
Vtrig_search trig_search 0 PULSE(0 {vdd} {tsearch} 100p 100p 4n 20n 8)
Vref_search ref_search 0 PULSE(0 {vdd} {tsearch + 1n} 100p 100p 4n 20n 8)
Vcal cal_source 0 PWL(0 0 {tsearch + 1.5n} 0 {tsearch + 1.6n} {vdd})
