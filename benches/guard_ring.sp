* guard_ring: the enclosed npn13G2 at 0.3 mA, in each ring width

X6 vdd b6 e6 0 ts_guard_ring_w0p6
X12 vdd b12 e12 0 ts_guard_ring_w1p2
Vb6 b6 0 0.9
Vb12 b12 0 0.9
Ie6 e6 0 0.3m
Ie12 e12 0 0.3m
Vdd vdd 0 {vdd}

.control
op
let vbe_w0p6_mv = 1000*(v(b6) - v(e6))
let vbe_difference_mv = 1000*((v(b12) - v(e12)) - (v(b6) - v(e6)))
print vbe_w0p6_mv vbe_difference_mv
.endc
.end
