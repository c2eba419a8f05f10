* NETLISTS OF THE LEAF CELLS
* signoff drops the copies of the cells that a configuration lists, so a drawn
* block's extracted netlist takes the place of its schematic here. The fine
* array enters as its lumped extracted netlist (layout/lump.py) in every
* configuration that does not list it, so that its wiring loads the tank
* there too; spice/dco.spice holds no wire load for it.
.include ../build/xschem/core.spice
.include ../build/xschem/tail_dac.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/coarse_bank.spice
.include ../build/reduced/fine_array.spice
.include ../build/xschem/peak_det.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/buffer.spice
