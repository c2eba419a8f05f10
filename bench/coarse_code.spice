* COARSE CODE FROM THE PARAMETER coarse, static logic levels through 1 kohm
vc5 c5_src 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
rc5 c5_src c5 1k
vc4 c4_src 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
rc4 c4_src c4 1k
vc3 c3_src 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
rc3 c3_src c3 1k
vc2 c2_src 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
rc2 c2_src c2 1k
vc1 c1_src 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
rc1 c1_src c1 1k
vc0 c0_src 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
rc0 c0_src c0 1k
