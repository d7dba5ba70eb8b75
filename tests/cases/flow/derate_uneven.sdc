# Early 3% on cell delays, 4% on nets, late 8% on everything
set_timing_derate -cell_delay -early 0.9700
set_timing_derate -net_delay -early 0.9600
set_timing_derate -late 1.0800
