* ------------------------------------------------------------------------
* coil.spice   lumped centre-tapped load coil, Q of 8
* ------------------------------------------------------------------------
* Kept outside the IP core. The kit has no inductor model, so each half
* is an ideal inductor with the series loss that gives Q = 8 at 2 GHz.

.subckt coil rfp rfn ct

* half coils, 6 nH differential
L1   rfp  n1  3n
L2   rfn  n2  3n

* series loss, 2*pi*2G*3n/8
R1   n1   ct  4.712
R2   n2   ct  4.712

.ends coil
