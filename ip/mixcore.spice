* ------------------------------------------------------------------------
* mixcore.spice   I and Q transconductors and switching quads
* ------------------------------------------------------------------------
* The level that is drawn (layout/mixcore.py). Benches simulate its
* extracted netlist, which carries the wiring capacitance.

.subckt mixcore vss ibi ibq bbip bbin bbqp bbqn loip loin loqp loqn
+ rfp rfn csip csin csqp csqn

* ------------------------------------------------------------------------
* I channel
* ------------------------------------------------------------------------
Xgmi   vss ibi bbip bbin csip csin gm
Xqi    vss loip loin csip csin rfp rfn quad

* ------------------------------------------------------------------------
* Q channel
* ------------------------------------------------------------------------
Xgmq   vss ibq bbqp bbqn csqp csqn gm
Xqq    vss loqp loqn csqp csqn rfp rfn quad

.ends mixcore
