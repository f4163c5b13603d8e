* Centre-tapped tank coil
.subckt coil p n ct sub

* halves, 0.2 nH each with k 0.5, so 0.6 nH across p and n
l1 p a 0.2n
r1 a ct 1.35
l2 ct b 0.2n
r2 b n 1.35
k12 l1 l2 0.5

* port capacitance to substrate
cp p sub 15f
cn n sub 15f
cct ct sub 5f
.ends coil
