* two drawn blocks, as extraction names their devices
.subckt rcg_core in inb xp xn vg1 vg2 vgp vg3 vc vdd vss
X0 xp g1 in vss sg13_lv_nmos w=3u l=0.13u
X1 fold gp vdd vdd sg13_lv_pmos w=3u l=0.13u
X2 vdd xp vss rsil w=1u l=31u
X3 d2 vg2 vss rsil w=0.5u l=16u
.ends rcg_core
.subckt dc_loop outp outn in test_en bn_loop bp_loop vdd vss
X0 in gate ssrc vss sg13_lv_nmos w=2u l=1u
X1 ssrc vss vss rsil w=10u l=143u
X2 da da vss vss sg13_lv_nmos w=2u l=10u
X3 vz x1 cap_cmim l=91u w=91u
.ends dc_loop
