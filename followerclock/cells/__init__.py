from followerclock.cells import fc_bias_1, fc_div2_1, fc_latch_mirror_1, fc_latch_stack_1, fc_mux2_1

CELLS = {module.NAME: module for module in (fc_bias_1, fc_latch_mirror_1, fc_latch_stack_1, fc_mux2_1, fc_div2_1)}
