* source-follower output pair
.subckt out_buffer xp xn outp outn bn_buf vdd vss
* followers, 200 uA each
XMFP vdd xp outp vss sg13_lv_nmos w=120u l=0.13u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
XMFN vdd xn outn vss sg13_lv_nmos w=120u l=0.13u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
* sinks, 20 times XMR's current
XMSP outp bn_buf vss vss sg13_lv_nmos w=120u l=0.5u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
XMSN outn bn_buf vss vss sg13_lv_nmos w=120u l=0.5u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
* mirror diode on bias_tree's 10 uA line
XMR bn_buf bn_buf vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u
.ends out_buffer
