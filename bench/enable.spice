* ENABLE AT ten
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 200
