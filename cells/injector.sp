* probalun test-current injector
.subckt injector in vref_t tclk inj_en bn_inj bp_inj vdd vss
* Junction areas on every device are as = ad = W * 0.29u and ps = pd = 2 * (W + 0.29u), W the total width.

* gate tclk with inj_en
xp_g1  request_b      tclk           vdd            vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_g2  request_b      inj_en         vdd            vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_g1  request_b      tclk           nand_mid       vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_g2  nand_mid       inj_en         vss            vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_g3  request        request_b      vdd            vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_g3  request        request_b      vss            vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* form the dump phase
xp_d1  dump_nor_mid   request_b      vdd            vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xp_d2  dump_raw       charge_late    dump_nor_mid   vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn_d1  dump_raw       request_b      vss            vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn_d2  dump_raw       charge_late    vss            vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* form the charge phase
xp_c1  charge_nor_mid request        vdd            vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xp_c2  charge_raw     dump_late      charge_nor_mid vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn_c1  charge_raw     request        vss            vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn_c2  charge_raw     dump_late      vss            vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* delay each phase for the non-overlap gap
* Long-channel inverters give 330..430 ps of gap across corners.
xp_dd1 dump_late_b    dump_raw       vdd            vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn_dd1 dump_late_b    dump_raw       vss            vss  sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_dd2 dump_late      dump_late_b    vdd            vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn_dd2 dump_late      dump_late_b    vss            vss  sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_cd1 charge_late_b  charge_raw     vdd            vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn_cd1 charge_late_b  charge_raw     vss            vss  sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_cd2 charge_late    charge_late_b  vdd            vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn_cd2 charge_late    charge_late_b  vss            vss  sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* buffer both phases
xp_b1  dump_b         dump_raw       vdd            vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn_b1  dump_b         dump_raw       vss            vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_b2  dump           dump_b         vdd            vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn_b2  dump           dump_b         vss            vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_b3  charge_b       charge_raw     vdd            vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn_b3  charge_b       charge_raw     vss            vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_b4  charge         charge_b       vdd            vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn_b4  charge         charge_b       vss            vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* charge the injection capacitor to vref_t
* 0.43 pF gives 22..24 uA at 100 MHz with vref_t - v_in of 0.48..0.62 V.
xc_inj inj_top        vss            cap_cmim w=17u l=17u
xp_chg inj_top        charge_b       vref_t         vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* dump into the input
* The switch stays saturated at 120..150 uA for most of the dump because its gate-source
* voltage is a copy of the bias diode's, not a swing to vdd. This keeps the peak well under
* M1's standing current and still empties C_inj to 0.15 % inside a 100 MHz half period.
xn_dmp inj_top        dump_gate      in             vss  sg13_lv_nmos w=3.8u l=0.3u ng=2 as=1.102p ad=1.102p ps=8.18u pd=8.18u

* bias the dump gate
* The diode runs 40 uA (bn_inj plus three times bp_inj) at the dump switch's length and finger width.
xp_bp  bp_inj         bp_inj         vdd            vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xp_bm  bn_inj         bp_inj         vdd            vdd  sg13_lv_pmos w=12u l=1u ng=3 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xn_bd  bn_inj         bn_inj         vss            vss  sg13_lv_nmos w=0.6u l=0.3u ng=2 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xc_bd  bn_inj         vss            cap_cmim w=12u l=12u

* bootstrap the dump gate
* The bootstrap capacitor is charged to the diode voltage with its bottom at vss, then is placed
* across gate and source. Its top reaches 1.3 V at ss_cold, which forward-biases the junctions
* of xp_gon by up to 0.18 V, well short of conduction.
xc_bs  boot_top       boot_bottom    cap_cmim w=15u l=15u
xn_bt  boot_top       charge         bn_inj         vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_bt  boot_top       charge_b       bn_inj         vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_bb  boot_bottom    charge         vss            vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Minimum length has the highest threshold of the kit's NMOS lengths, and the stack
* keeps the off-state leakage out of the input under 2 nA at 85 C.
xn_bi1 in             dump           boot_mid       vss  sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xn_bi2 boot_mid       dump           boot_bottom    vss  sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xp_gon dump_gate      dump_b         boot_top       vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_gof dump_gate      dump_b         vss            vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends injector
