* =============================================================================
* core_wires.sp    Wire estimates on the fast nodes of pd_core
* =============================================================================

* Each fast node carries 15 fF per side: 5 fF in the driving cell, 3 fF in each
* of two receivers and 4 fF of route. Of that, 2 fF is drawn as coupling to the
* other side, where the pair runs side by side. D, CK and Q are pins of the
* core, so their wires hang on the deck's own nets, which must be named d_p,
* d_n, ck_p, ck_n, q_p and q_n.

* -----------------------------------------------------------------------------
* Input and clock
* -----------------------------------------------------------------------------
Cw_d_p      d_p          0           13f
Cw_d_n      d_n          0           13f
Cw_d_pn     d_p          d_n         2f
Cw_ck_p     ck_p         0           21f
Cw_ck_n     ck_n         0           21f
Cw_ck_pn    ck_p         ck_n        4f

* -----------------------------------------------------------------------------
* Samplers and retimers
* -----------------------------------------------------------------------------
Cw_x_p      xcore.x_p    0           13f
Cw_x_n      xcore.x_n    0           13f
Cw_x_pn     xcore.x_p    xcore.x_n   2f
Cw_y_p      xcore.y_p    0           13f
Cw_y_n      xcore.y_n    0           13f
Cw_y_pn     xcore.y_p    xcore.y_n   2f
Cw_x3_p     xcore.x3_p   0           13f
Cw_x3_n     xcore.x3_n   0           13f
Cw_x3_pn    xcore.x3_p   xcore.x3_n  2f
Cw_y4_p     xcore.y4_p   0           13f
Cw_y4_n     xcore.y4_n   0           13f
Cw_y4_pn    xcore.y4_p   xcore.y4_n  2f

* -----------------------------------------------------------------------------
* XOR outputs and data
* -----------------------------------------------------------------------------
Cw_err_p    xcore.err_p  0           13f
Cw_err_n    xcore.err_n  0           13f
Cw_err_pn   xcore.err_p  xcore.err_n 2f
Cw_ref_p    xcore.ref_p  0           13f
Cw_ref_n    xcore.ref_n  0           13f
Cw_ref_pn   xcore.ref_p  xcore.ref_n 2f
Cw_q_p      q_p          0           13f
Cw_q_n      q_n          0           13f
Cw_q_pn     q_p          q_n         2f
