* ENABLED FROM THE START
* The operating point is the settled bias, so the oscillation grows from the
* imbalance at once; for steady-state figures only, not for start-up.
ven en_src 0 {vdd}
ren en_src en 200
