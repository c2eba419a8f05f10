* FIXED DAC CODE FROM THE PARAMETER code
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.param code=8
vda3 da3 0 {vdd*bit(code, 3)}
vda2 da2 0 {vdd*bit(code, 2)}
vda1 da1 0 {vdd*bit(code, 1)}
vda0 da0 0 {vdd*bit(code, 0)}
