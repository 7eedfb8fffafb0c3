* ------------------------------------------------------------------------
* mixcore.spice   I and Q transconductors and switching quads
* ------------------------------------------------------------------------
* The level that is drawn. Wire loads below are estimates that the
* extracted layout will replace.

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

* ------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------
Cw_csip  csip vss 15f
Cw_csin  csin vss 15f
Cw_csqp  csqp vss 15f
Cw_csqn  csqn vss 15f
Cw_loip  loip vss 10f
Cw_loin  loin vss 10f
Cw_loqp  loqp vss 10f
Cw_loqn  loqn vss 10f
Cw_rfp   rfp  vss 20f
Cw_rfn   rfn  vss 20f

.ends mixcore
