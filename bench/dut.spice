* WHOLE DCO WITH ITS BENCH SOURCES
* Each bench adds the coarse code, the EN and D drive and the analysis.
.include ../spice/dco.spice
.include cells.spice
.include fine_code.spice

.param dvdd=0 ten=0

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd+dvdd}
vpin vdd vdd_dco 0
* The reference follows EN, as a bias generator's output would.
giref vdd iref en 0 {iref/vdd}
.include harness.spice
