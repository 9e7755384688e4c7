* Centre-tapped tank coil, pi model, Q 10 at 2 GHz
* Each half is 0.6 nH with k = 0.5 between halves, so the differential
* inductance is 2 x 0.6 x 1.5 = 1.8 nH. The series 1.131 ohm per half gives
* Q = 2 pi 2 GHz 1.8 nH / 2.262 ohm = 10. The 50 fF shunts stand for the
* spiral's capacitance to substrate at each end. Inductances scale with lscale.
.subckt coil tank_p tank_n ct
rp tank_p mid_p 1.131
lp mid_p ct {0.6n*lscale}
ln ct mid_n {0.6n*lscale}
rn mid_n tank_n 1.131
kpn lp ln 0.5
cp tank_p 0 50f
cn tank_n 0 50f
.ends coil
