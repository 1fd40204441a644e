from followerclock.cells import fc_bias_1

CELLS = {module.NAME: module for module in (fc_bias_1,)}
