Stress probes lost the fine units
=================================

The stress probes read every MOS device under the DCO and form its terminal
voltages in ngspice. xschem names a bus instance XU[62], and ngspice cannot
parse v(xdut.xfine.xu[62].swp) in an expression, so the 63 fine units were left
out of the first search's stress figure with only an error line in the log.

The netlist filter now renames bus instances to XU_62 (xschem/flatten_buses.awk),
and any ngspice error in a run voids the run.
