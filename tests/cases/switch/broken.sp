* a bench whose measure cannot succeed

vvdd vdd 0 {vdd}
r1 vdd 0 1k

.control
tran 1p 100p
meas tran t_cross when v(vdd)=5 cross=1
let tbuf = t_cross * 1e12
print tbuf
.endc
.end
