* ----------------------------------------------------------------------------
* res_card_blocks.spice
* Made-up res_high_po card for tests/test_blocks.py
* ----------------------------------------------------------------------------

.param tc1body = 0.5e-3
.param tc2body = {1.0e-6}

.subckt sky130_fd_pr__res_high_po r0 r1 b
+ w=1 l=1
rhead r0 rb rhead_model w = {w} l = 1
rbody rb r1 rbody_model w = {w} l = {l}
.model rhead_model r
+ rsh = 300
.model rbody_model r
+ rsh = 320
+ tc1 = {tc1body} tc2 = {tc2body} tnom = 30
*   model rbody_model r2
*        + tc1=-4.3e-4    tc2=12e-6   tnom=25
.ends sky130_fd_pr__res_high_po
