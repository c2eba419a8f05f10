fine and coarse steps from the tank's AC admittance at 2.4 GHz
.include dut.spice
.include coarse_code.spice
.param coarse=0 fine=0

* DAC CODE 8, so the tail and the pair sit at their quiescent bias
vda3 da3 0 {vdd}
vda2 da2 0 0
vda1 da1 0 0
vda0 da0 0 0
.include enabled.spice

* DIFFERENTIAL AC DRIVE
* A 1 A current into OUTP, so v(outp) - v(outn) is the tank's impedance.
iac outn outp dc 0 ac 1

* COIL ALONE
* Its admittance is taken out of the tank's, so C holds everything but the coil.
vct coil_ct 0 {vdd}
xcoil_alone coil_p coil_n coil_ct coil
icoil coil_n coil_p dc 0 ac 1

.ac lin 1 2.4e9 2.4e9

.control
set wr_singlescale
set wr_vecnames
op
set bias = $curplot
setplot new
set store = $curplot
let state = vector(71) + 0
let coarse = 0 * vector(71)
let fine = 0 * vector(71)
let unit = 0 * vector(71) - 1
let g = 0 * vector(71)
let b = 0 * vector(71)
let coil_g = 0 * vector(71)
let coil_b = 0 * vector(71)
let freq = 0 * vector(71)
let high = {$bias}.v(vdd)
let row = 0

* CODE SEQUENCE
* Rows: coarse 0 fine 0, each fine unit alone, each coarse bit alone, coarse 63 fine 63.
while row < 71
  let k = row - 1
  let j = row - 64
  if row > 0 & row <= 63
    alter vf$&k dc = $&high
    let fine[row] = 1
    let unit[row] = k
  end
  if row > 63 & row < 70
    alter vc$&j dc = $&high
    let coarse[row] = 2^j
  end
  if row = 70
    let n = 0
    while n < 63
      alter vf$&n dc = $&high
      let n = n + 1
    end
    let n = 0
    while n < 6
      alter vc$&n dc = $&high
      let n = n + 1
    end
    let coarse[row] = 63
    let fine[row] = 63
  end
  run
  set result = $curplot
  setplot $store
  let state[row] = row
  let y = 1 / ({$result}.v(outp) - {$result}.v(outn))
  let g[row] = real(y)
  let b[row] = imag(y)
  let y = 1 / ({$result}.v(coil_p) - {$result}.v(coil_n))
  let coil_g[row] = real(y)
  let coil_b[row] = imag(y)
  let freq[row] = real({$result}.frequency)
  if row > 0 & row <= 63
    alter vf$&k dc = 0
  end
  if row > 63 & row < 70
    alter vc$&j dc = 0
  end
  destroy $result
  let row = row + 1
end

wrdata fine_step.txt coarse fine unit g b coil_g coil_b freq
.endc
.end
