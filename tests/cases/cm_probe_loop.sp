Two-pole loop broken at a capacitive node

* forward side: the load Cg on the break, then gm1 into R1 C1
Cg g 0 1p
G1 m 0 g 0 1m
R1 m 0 100k
C1 m 0 1.59p
* return side: gm2 into Rc Cc, on the other side of the break
G2 0 c m 0 1m
Rc c 0 1k
Cc c 0 1p

* break between the return side c and the forward side g
Vinj g c dc 0 ac 0
Iinj 0 g dc 0 ac 0

.control
op
alter @vinj[acmag] = 1
ac dec 40 100k 1G
wrdata cm_voltage.txt v(c) v(g)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100k 1G
wrdata cm_current.txt i(vinj)
.endc
.end
