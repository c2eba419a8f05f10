* SCHEMATIC NETLISTS OF THE LEAF CELLS
* signoff drops the copies of the cells that a configuration lists, so a drawn
* block's extracted netlist takes the place of its schematic here.
.include ../build/xschem/core.spice
.include ../build/xschem/tail_dac.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/coarse_bank.spice
.include ../build/xschem/fine_array.spice
.include ../build/xschem/peak_det.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/buffer.spice
