# The load is far from the nominal one of the specify delays, so that an SDF
# that Icarus does not apply shows in the delays of meet
set_input_transition 0.0186 [all_inputs]
set_load 0.108 [all_outputs]
