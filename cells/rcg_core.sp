* balun RCG core
.subckt rcg_core in inb xp xn bp_core bn_core vdd vss

* common-gate input device
XM1 xp g1 in vss sg13_lv_nmos w=150u l=0.13u ng=15 as=43.5p ad=43.5p ps=330u pd=330u
XRD1 vdd xp vss rsil w=2u l=216u

* booster with its resistor load
XM2 d2 inb vss vss sg13_lv_nmos w=27u l=0.13u ng=3 as=7.83p ad=7.83p ps=60u pd=60u
XM2C g1 vc d2 vss sg13_lv_nmos w=9.6u l=0.13u ng=1 as=2.78p ad=2.78p ps=19.8u pd=19.8u
XRL vdd g1 vss rsil w=2u l=234u

* surplus pull-down on the booster node
XMPD g1 vpdf spd vss sg13_lv_nmos w=80u l=0.5u ng=8 as=23.2p ad=23.2p ps=176u pd=176u
XRPD spd vss vss rsil w=4u l=86u

* balun branch and its cascode
XM3 d3 in vss vss sg13_lv_nmos w=280u l=0.13u ng=28 as=81.2p ad=81.2p ps=616u pd=616u
XM3C xn vc d3 vss sg13_lv_nmos w=100u l=0.13u ng=10 as=29p ad=29p ps=220u pd=220u
XRD3 vdd xn vss rsil w=2u l=216u

* xn bleed
XMB xn bpf vdd vdd sg13_lv_pmos w=98u l=0.5u ng=14 as=28.4p ad=28.4p ps=197u pd=197u

* bleed gate filter
XMFB bp_core vss bpf vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCFB bpf vdd cap_cmim w=20u l=20u

* reference diodes
XMPR bp_core bp_core vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMNR bn_core bn_core vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=34u pd=34u

* cascode gate
XMCP vc bp_core vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMCB1 vc vc vcb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.6u pd=6.6u
XMCB2 vcb vcb vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.09p ad=1.09p ps=8.1u pd=8.1u

* common mode of xp and xn
XRCP xp vss cm vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XRCN xn vss cm vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCCM cm vss cap_cmim w=20u l=20u

* reference for the common mode
XRDR vdd vref vss rsil w=1u l=1080u
XMNV vref bn_core vss vss sg13_lv_nmos w=60u l=2u ng=15 as=17.4p ad=17.4p ps=121u pd=121u

* common-mode servo amplifier
XMST tail bn_core vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.46p ad=0.46p ps=3.8u pd=3.8u
XMSA na cm tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMSB nb vref tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMPA na na vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.9p ad=2.9p ps=21u pd=21u
XMPB nb nb vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.9p ad=2.9p ps=21u pd=21u
XMPO vpdf nb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMPC nc na vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMNC nc nc vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMNO vpdf nc vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XCS1 vpdf vss cap_cmim w=40u l=40u
XCS2 vpdf vss cap_cmim w=40u l=40u

.ends rcg_core
