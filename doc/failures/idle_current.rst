Supply current with EN low
==========================

The search run at tt, coarse 32, drew 0.77 to 0.89 mW from VDD while EN was
still low, about 0.7 mA. The two buffers are self-biased inverters and rested
at their switching point, and the comparator's preamplifier and load
resistors stayed biased from VDD.

Each buffer now has an NMOS footer under its input inverter and a small PMOS
that holds the inverter's input at VDD while EN is low, so the inverter's
output follows through the bias resistor and OUT rests low. The comparator's
two load resistors end on an NMOS footer, so with EN low no path to VSS is
left. The bias block, the DAC and the detector's sinks were already off. The
idle bench (EN low, clock running) gives 0.24 uA at tt and 7.5 uA at ff_hot on
the schematic. The detector's VTH divider still draws 3.0 to 3.3 uA from the
VTH pin, which the bench prints beside the row.
