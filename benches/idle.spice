* NO TRIM SEARCH
Vtrig_search trig_search 0 0
Vref_search ref_search 0 0
Vcal cal_source 0 0
