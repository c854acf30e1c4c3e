* source-follower output pair
.subckt out_buffer xp xn outp outn bn_buf vdd vss
XMFP vdd xp outp vss sg13_lv_nmos w=100u l=0.13u ng=10 as=29p ad=29p ps=220u pd=220u
XMFN vdd xn outn vss sg13_lv_nmos w=100u l=0.13u ng=10 as=29p ad=29p ps=220u pd=220u
XMSP outp bn_buf vss vss sg13_lv_nmos w=80u l=0.5u ng=8 as=23.2p ad=23.2p ps=176u pd=176u
XMSN outn bn_buf vss vss sg13_lv_nmos w=80u l=0.5u ng=8 as=23.2p ad=23.2p ps=176u pd=176u
XMR bn_buf bn_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
.ends out_buffer
