* source-follower output pair
.subckt out_buffer xp xn outp outn bn_buf vdd vss
XMFP vdd xp outp vss sg13_lv_nmos w=120u l=0.13u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
XMFN vdd xn outn vss sg13_lv_nmos w=120u l=0.13u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
XMSP outp bn_buf vss vss sg13_lv_nmos w=120u l=0.5u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
XMSN outn bn_buf vss vss sg13_lv_nmos w=120u l=0.5u ng=12 as=34.8p ad=34.8p ps=264u pd=264u
XMR bn_buf bn_buf vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u
.ends out_buffer
