* Centre-tapped tank coil, plain L and R because the kit has no inductor
.subckt coil tank_p tank_n ct
* 3 nH differential from two 1 nH halves at k = 0.5, Q = 10 at 2.44 GHz
l1 tank_p a 1n
l2 ct b 1n
k1 l1 l2 0.5
r1 a ct 2.3
r2 b tank_n 2.3
.ends
