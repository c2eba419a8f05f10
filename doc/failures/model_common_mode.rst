Active capacitance with the tank's common mode held
===================================================

The model first took the capacitance of the core, detector and buffers from a
transient in which each tank node was driven by its own sine about VDD. It
then gave 2.4023 GHz at coarse 32 against 2.3948 GHz from a 2 ps transient,
0.31% high. The pair's current pulses move the tank's common mode at twice
the carrier through the coil's centre tap, and holding it at VDD left out
20 fF of the nonlinear capacitance that this movement adds.

The driven run now keeps the coil and drives only the difference, from one
source between the tank nodes, and the coil's own admittance is taken out
again. The active blocks then add 288 fF in place of 278 fF, and the model
came within 0.03% of the same transient. The banks are still taken from AC
runs with the nodes at VDD, which leaves about 10 fF at coarse 32 and a
model that reads about 0.15% high.

The figures here come from runs of the model's decks on the working tree between 1d922ba and a92bfaa, with the extracted core, tail DAC and fine array and the schematics of the other blocks, at tt, coarse 32, fine 32 and DAC code 10 unless another corner is named.
