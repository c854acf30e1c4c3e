* probalun bias tree
.subckt bias_tree iref bp_core bn_core bn_buf bn_loop bp_loop bn_inj bp_inj vdd vss
* Junction areas on every device are as = ad = W * 0.29u and ps = pd = 2 * (W + 0.29u), W the total width.
* Mirror units are 1u/2u (NMOS) and 4u/1u (PMOS) per 10 uA, cascodes 4u/0.5u and 8u/0.5u.

* take iref into a cascoded diode
* Two NMOS units hold iref at 0.56..0.63 V across corners.
xn_ref  ref_drain         iref       vss               vss  sg13_lv_nmos w=2u l=2u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnc_ref iref              cascode_n  ref_drain         vss  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* bias the NMOS cascodes
* The 1u/4u diode puts the NMOS mirror drains at 0.27..0.40 V.
xp_cn   cascode_n         cascode_p  vdd               vdd  sg13_lv_pmos w=3u l=2u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xn_cn   cascode_n         cascode_n  vss               vss  sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bias the PMOS cascodes
* The 3u/2u diode puts the PMOS mirror drains 0.21..0.26 V below vdd.
xn_cp   cascode_p         iref       vss               vss  sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_cp   cascode_p         cascode_p  vdd               vdd  sg13_lv_pmos w=3u l=2u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* build the PMOS reference
* Both cascode biases come from iref alone, so the tree has no zero-current state.
xn_pr   pref_sink_drain   iref       vss               vss  sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnc_pr  pmos_bias         cascode_n  pref_sink_drain   vss  sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpc_pr  pmos_bias         cascode_p  pref_drain        vdd  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xp_pr   pref_drain        pmos_bias  vdd               vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* sink the PMOS-diode lines
xn_bpc  core_sink_drain   iref       vss               vss  sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnc_bpc bp_core           cascode_n  core_sink_drain   vss  sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xn_bpl  loop_sink_drain   iref       vss               vss  sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnc_bpl bp_loop           cascode_n  loop_sink_drain   vss  sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xn_bpi  inj_sink_drain    iref       vss               vss  sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnc_bpi bp_inj            cascode_n  inj_sink_drain    vss  sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* source the NMOS-diode lines
xp_bnc  core_source_drain pmos_bias  vdd               vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpc_bnc bn_core           cascode_p  core_source_drain vdd  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xp_bnb  buf_source_drain  pmos_bias  vdd               vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpc_bnb bn_buf            cascode_p  buf_source_drain  vdd  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xp_bnl  loop_source_drain pmos_bias  vdd               vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpc_bnl bn_loop           cascode_p  loop_source_drain vdd  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xp_bni  inj_source_drain  pmos_bias  vdd               vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpc_bni bn_inj            cascode_p  inj_source_drain  vdd  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* filter the mirror gates
xc_nref iref              vss        cap_cmim w=16u l=16u
xc_pref pmos_bias         vdd        cap_cmim w=16u l=16u
.ends bias_tree
