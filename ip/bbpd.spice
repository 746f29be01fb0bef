* Bang-bang phase detector
.subckt bbpd clk d_p d_n early vdd vss

* input buffers, crossed
* The StrongARM decides well after the clk edge. One inverter a side delays the data by nearly
* as much, and its edge rate sets how the offset moves with corner, so resize it only with the
* offset bench at tt and slow. Each buffer takes the opposite line to keep the polarity.
* 4/8 um, a third above 3/6 um for the sharper clk, with about 16 fF of gate on each of d_p
* and d_n.
xbuf_p_n in_p d_n vss vss sg13_lv_nmos w=4u l=0.13u
xbuf_p_p in_p d_n vdd vdd sg13_lv_pmos w=8u l=0.13u
xbuf_n_n in_n d_p vss vss sg13_lv_nmos w=4u l=0.13u
xbuf_n_p in_n d_p vdd vdd sg13_lv_pmos w=8u l=0.13u

* StrongARM tail
* With the NAND latch on set_b and reset_b a wider tail lifted slow more than tt (20 um against
* 15 um, +2.9 ps at slow and +0.9 ps at tt). Behind the latch buffer 21 um moved slow by only
* +0.2 ps. Every um adds about 1 fF on clk.
xtail tail clk vss vss sg13_lv_nmos w=19u l=0.13u

* input pair
* 1.6 um2 a side, twice the first area for mismatch
xinp left in_p tail vss sg13_lv_nmos w=8u l=0.2u
xinn right in_n tail vss sg13_lv_nmos w=8u l=0.2u

* regeneration paths
* The inputs swing rail to rail, so one pair device is off when the latch resolves. These
* always-on devices let the losing side finish falling instead of stopping at mid supply.
* Their strength sets the decision time. A longer channel pulls slow down more than tt, so
* 0.34 um is the longest we use. After the latch buffer went in, the width is the knob that
* centres slow (0.9, 1 and 1.2 um gave -2.4, -1.2 and +0.8 ps there).
xleak_p left vdd tail vss sg13_lv_nmos w=1.1u l=0.34u
xleak_n right vdd tail vss sg13_lv_nmos w=1.1u l=0.34u

* regeneration
* nmos wider than the pmos, since the fall of set_b or reset_b decides
* The latch starts to regenerate while the inputs still swap, and its mismatch was the largest
* share of the offset spread with the counter's edges, hence the extra width. Against the
* sharper clk a wider nmos also brings the offset down at every corner, and from 6 to 8 um it
* lowered tt by 1.7 ps and slow by 0.5 ps.
xlatn_p set_b reset_b left vss sg13_lv_nmos w=10u l=0.13u
xlatn_n reset_b set_b right vss sg13_lv_nmos w=10u l=0.13u
xlatp_p set_b reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xlatp_n reset_b set_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* precharge while clk is low
* They still conduct while clk rises and the tail starts the decision, so their mismatch adds
* to the offset, and a longer channel matches them better. At 0.5 um on set_b and reset_b the
* low phase left them short of vdd at slow by an amount that followed the last decision, and
* the detector leaned 1.7 ps towards it, so those two are twice as wide. Left and right stay
* at 0.5 um, because at 1.5 um the clk edge kicked left to 1.46 V at tt.
xpre_set set_b clk vdd vdd sg13_lv_pmos w=1u l=0.3u
xpre_reset reset_b clk vdd vdd sg13_lv_pmos w=1u l=0.3u
xpre_left left clk vdd vdd sg13_lv_pmos w=0.5u l=0.3u
xpre_right right clk vdd vdd sg13_lv_pmos w=0.5u l=0.3u

* SR latch behind a buffer
* A NAND latch on set_b and reset_b loaded them by its state and gave the decision a memory.
* An inverter on each node now takes the same load whatever the latch holds.
xset_n set set_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xset_p set set_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xreset_n reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_p reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xsr decision decision_b set reset vdd vss bbpd_sr_latch

* clock phases for the flop
* one small inverter, 2 fF on clk
xclkb_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xclkb_p clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* retiming flop, captures on the falling edge of clk
xflop decision early clk clk_b vdd vss bbpd_flop

* wire
cw_tail tail vss 1f
cw_in_p in_p vss 1f
cw_in_n in_n vss 1f
cw_left left vss 1f
cw_right right vss 1f
cw_set_b set_b vss 1.5f
cw_reset_b reset_b vss 1.5f
cw_set set vss 0.5f
cw_reset reset vss 0.5f
cw_decision decision vss 1f
cw_decision_b decision_b vss 1f
cw_clk_b clk_b vss 2f

.ends bbpd

* Cross-coupled inverters, set and reset by pull-downs
* No series pair, so no inner node floats and gets kicked past a rail.
.subckt bbpd_sr_latch q q_b set reset vdd vss
xq_n q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xq_p q q_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqb_n q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_p q_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* three times the pmos that holds against them
xset q_b set vss vss sg13_lv_nmos w=1.5u l=0.13u
xreset q reset vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends bbpd_sr_latch

* Static master-slave flop, master open while clk is high
.subckt bbpd_flop d q clk clk_b vdd vss

* master
* keepers at 0.3 um so the pass gates overwrite them
xm_tn d clk master vss sg13_lv_nmos w=0.5u l=0.13u
xm_tp d clk_b master vdd sg13_lv_pmos w=0.5u l=0.13u
xm_in master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_ip master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_fn master_keep master_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_fp master_keep master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm_kn master_keep clk_b master vss sg13_lv_nmos w=0.3u l=0.13u
xm_kp master_keep clk master vdd sg13_lv_pmos w=0.3u l=0.13u

* slave
xs_tn master_b clk_b slave vss sg13_lv_nmos w=0.5u l=0.13u
xs_tp master_b clk slave vdd sg13_lv_pmos w=0.5u l=0.13u
xs_in slave_b slave vss vss sg13_lv_nmos w=0.5u l=0.13u
xs_ip slave_b slave vdd vdd sg13_lv_pmos w=1u l=0.13u
xs_fn slave_keep slave_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs_fp slave_keep slave_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs_kn slave_keep clk slave vss sg13_lv_nmos w=0.3u l=0.13u
xs_kp slave_keep clk_b slave vdd sg13_lv_pmos w=0.3u l=0.13u

* output driver
* 5 fF logic input, settles about 200 ps after the clk fall
xo_n q slave vss vss sg13_lv_nmos w=1u l=0.13u
xo_p q slave vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire
cw_master master vss 1f
cw_master_b master_b vss 1f
cw_slave slave vss 1f
cw_slave_b slave_b vss 1f

.ends bbpd_flop
