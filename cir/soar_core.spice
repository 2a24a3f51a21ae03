* ---------------------------------------------------------------------------
* soar_core.spice    seven channel slices, level 2 and preamplifier
* ---------------------------------------------------------------------------
.subckt soar_core l1p l1n
+ tapp_1 tapn_1 tapp_2 tapn_2 tapp_3 tapn_3 tapp_4 tapn_4 tapp_5 tapn_5 tapp_6 tapn_6 tapp_7 tapn_7
+ cal calb
+ c1p_1 c1n_1 op_1 on_1 c1p_2 c1n_2 op_2 on_2 c1p_3 c1n_3 op_3 on_3 c1p_4 c1n_4 op_4 on_4
+ c1p_5 c1n_5 op_5 on_5 c1p_6 c1n_6 op_6 on_6 c1p_7 c1n_7 op_7 on_7
+ vcc vss nbias

* slice 1
Xl2_1  l1p l1n tapp_1 tapn_1 cal calb sp_1 sn_1 tp_1 tn_1 vcc vss nbias soar_l2
Xpre_1 sp_1 sn_1 tp_1 tn_1 c1p_1 c1n_1 op_1 on_1 vcc vss nbias soar_preamp

* slice 2
Xl2_2  l1p l1n tapp_2 tapn_2 cal calb sp_2 sn_2 tp_2 tn_2 vcc vss nbias soar_l2
Xpre_2 sp_2 sn_2 tp_2 tn_2 c1p_2 c1n_2 op_2 on_2 vcc vss nbias soar_preamp

* slice 3
Xl2_3  l1p l1n tapp_3 tapn_3 cal calb sp_3 sn_3 tp_3 tn_3 vcc vss nbias soar_l2
Xpre_3 sp_3 sn_3 tp_3 tn_3 c1p_3 c1n_3 op_3 on_3 vcc vss nbias soar_preamp

* slice 4
Xl2_4  l1p l1n tapp_4 tapn_4 cal calb sp_4 sn_4 tp_4 tn_4 vcc vss nbias soar_l2
Xpre_4 sp_4 sn_4 tp_4 tn_4 c1p_4 c1n_4 op_4 on_4 vcc vss nbias soar_preamp

* slice 5
Xl2_5  l1p l1n tapp_5 tapn_5 cal calb sp_5 sn_5 tp_5 tn_5 vcc vss nbias soar_l2
Xpre_5 sp_5 sn_5 tp_5 tn_5 c1p_5 c1n_5 op_5 on_5 vcc vss nbias soar_preamp

* slice 6
Xl2_6  l1p l1n tapp_6 tapn_6 cal calb sp_6 sn_6 tp_6 tn_6 vcc vss nbias soar_l2
Xpre_6 sp_6 sn_6 tp_6 tn_6 c1p_6 c1n_6 op_6 on_6 vcc vss nbias soar_preamp

* slice 7
Xl2_7  l1p l1n tapp_7 tapn_7 cal calb sp_7 sn_7 tp_7 tn_7 vcc vss nbias soar_l2
Xpre_7 sp_7 sn_7 tp_7 tn_7 c1p_7 c1n_7 op_7 on_7 vcc vss nbias soar_preamp
.ends soar_core
