current_design seq
set_timing_derate -late 1.0500
