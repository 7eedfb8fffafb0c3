* ------------------------------------------------------------------------
* coil.spice   lumped centre-tapped load coil, Q of 8
* ------------------------------------------------------------------------
* Kept outside the IP core. The kit has no inductor model, so each half
* is an ideal inductor with the series loss that gives Q = 8 at 2 GHz.
* The halves are coupled with k = 0.6, as in a symmetric centre-tapped
* spiral. Uncoupled halves would leave 1.5 nH of common-mode inductance,
* which resonates near the 8 GHz common-mode current of the two quads.

.subckt coil rfp rfn ct

* half coils, 2 x 1.875n x (1 + 0.6) = 6 nH differential
L1   rfp  n1   1.875n
L2   n2   rfn  1.875n
K1   L1   L2   0.6

* series loss, 2*pi*2G*6n / (2*8)
R1   n1   ct   4.712
R2   n2   ct   4.712

.ends coil
