* two print tables
v1 a 0 pwl(0 0 10n 1)
v2 b 0 pwl(0 1 10n 0)
r1 a c 1k
r2 b d 1k
c1 c 0 1p
c2 d 0 1p
.options interp
.tran 1n 10n
.print tran v(a) v(b) v(c) v(d) v(a,b)
.meas tran va find v(c) at=5n
.end
