* coil, pi model of the tank inductor

.subckt coil tank_p tank_n ct

* series arms, 0.5 nH and 1.5 ohm a side, Q = 10 at 4.8 GHz and 27 C
* The arms carry the metal's temperature coefficient, so Q is about 7.2 at 125 C and 13.5 at -40 C.
lp tank_p coil_p 0.5n
rp coil_p ct 1.5 tc1=3.9e-3
ln tank_n coil_n 0.5n
rn coil_n ct 1.5 tc1=3.9e-3

* shunt arms, oxide and substrate
* They return to ct because the cell has no ground pin, which is the same node for AC with the 9.6 pF on ct.
coxp tank_p sub_p 20f
rsubp sub_p ct 200
coxn tank_n sub_n 20f
rsubn sub_n ct 200

.ends coil
