charge over swing of a plain capacitor for the hand calculation
* 10 fF through 1 kOhm from a 1.2 V ramp: the charge of each edge is 12 fC, so 10 fF over the swing
vpin pin 0 pwl(0 0 1n 0 1.1n 1.2 3n 1.2 3.1n 0)
r1 pin node 1k
c1 node 0 10f
.tran 1p 5n 0 1p
.end
