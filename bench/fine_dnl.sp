fine array unit steps at 2.4 GHz under mismatch

* SUPPLY AND DIFFERENTIAL DRIVE
* The array's ports sit at the supply through the sources' own DC level, as on the tank.
vdd vdd 0 {vdd}
vp outp 0 dc {vdd} ac 0.5
vn outn 0 dc {vdd} ac 0.5 180

* FINE CODE, all off to start
.include fine_code.spice
.param fine=0

xarray outp outn
+ f62 f61 f60 f59 f58 f57 f56 f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42 f41 f40
+ f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17
+ f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ vdd 0 fine_array

.ac lin 1 2.4e9 2.4e9

.control
set wr_singlescale
set wr_vecnames
op
set bias = $curplot
setplot new
set store = $curplot
let unit = vector(64) - 1
let g = 0 * vector(64)
let b = 0 * vector(64)
let freq = 0 * vector(64)
let high = {$bias}.v(vdd)

* ALL OFF, THEN EACH UNIT ALONE
let row = 0
while row < 64
  let k = row - 1
  if row > 0
    alter vf$&k dc = $&high
  end
  run
  set result = $curplot
  setplot $store
  let y = -({$result}.i(vp) - {$result}.i(vn)) / 2
  let g[row] = real(y)
  let b[row] = imag(y)
  let freq[row] = real({$result}.frequency)
  if row > 0
    alter vf$&k dc = 0
  end
  destroy $result
  let row = row + 1
end

wrdata fine_dnl.txt g b freq
.endc
.end
