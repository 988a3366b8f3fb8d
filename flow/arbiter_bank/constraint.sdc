current_design arbiter_bank

# The bank has no clock. Each request reaches its grant within a bound, and the decode has the same bound.
set request_to_grant_ns 2.0

set_max_delay $request_to_grant_ns -from [all_inputs] -to [all_outputs]
set_driving_cell -lib_cell inv_x1 -pin Y [all_inputs]
set_load 0.010 [all_outputs]
