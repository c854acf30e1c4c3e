* balun RCG core
.subckt rcg_core in inb xp xn bp_core bn_core vdd vss

* common-gate input device
* gm/Id about 18 at 480 uA, so Vgs1 with body effect fits under g1 at ss_cold
XM1 xp g1 in vss sg13_lv_nmos w=150u l=0.13u ng=15 as=43.5p ad=43.5p ps=330u pd=330u
* 750 Ohm, 108 squares
XRD1 vdd xp vss rsil w=2u l=216u

* booster and its load
* M2 and M3 share gate voltage and drain voltage, so I3/I2 is their width ratio
XM2 d2 inb vss vss sg13_lv_nmos w=27u l=0.13u ng=3 as=7.83p ad=7.83p ps=60u pd=60u
XM2C g1 vc d2 vss sg13_lv_nmos w=9.6u l=0.13u ng=1 as=2.78p ad=2.78p ps=19.8u pd=19.8u
* A = gm2 RL about 0.9 at 70 uA
XRL vdd g1 vss rsil w=2u l=234u

* surplus pull-down on the booster node
* The stack v_in + Vgs1 + RL drop must equal vdd at every corner. This device takes the
* surplus current (about 20 uA at ss_cold, 0.8 mA at ff_hot) so that M2 and M3 keep theirs.
XMPD g1 vpdf spd vss sg13_lv_nmos w=80u l=0.5u ng=8 as=23.2p ad=23.2p ps=176u pd=176u
* 150 Ohm degeneration for lower noise current
XRPD spd vss vss rsil w=4u l=86u

* balun branch and its cascode
* gm3 close to (A+1) gm1, gm/Id about 19 at 0.72 mA
XM3 d3 in vss vss sg13_lv_nmos w=280u l=0.13u ng=28 as=81.2p ad=81.2p ps=616u pd=616u
* removes the Miller multiplication of M3's gate-drain capacitance at in
XM3C xn vc d3 vss sg13_lv_nmos w=100u l=0.13u ng=10 as=29p ad=29p ps=220u pd=220u
XRD3 vdd xn vss rsil w=2u l=216u

* xn bleed
* carries I3 - I1, about 240 uA, with 0.18 V of Vds - Vdsat margin at the xn crest
XMB xn bpf vdd vdd sg13_lv_pmos w=98u l=0.5u ng=14 as=28.4p ad=28.4p ps=197u pd=197u

* filter the bleed gate
* The diode noise reaches xn multiplied by 24, so its gate sits behind a 1 MOhm triode PMOS and 0.6 pF.
XMFB bp_core vss bpf vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCFB bpf vdd cap_cmim w=20u l=20u

* bias line diodes
XMPR bp_core bp_core vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMNR bn_core bn_core vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=34u pd=34u

* cascode gate
* two diodes at the current densities of M2 and M2C put the drains of M2 and M3 near Vgs2
XMCP vc bp_core vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMCB1 vc vc vcb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.6u pd=6.6u
XMCB2 vcb vcb vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.09p ad=1.09p ps=8.1u pd=8.1u

* sense the common mode of xp and xn
* 2 x 0.3 MOhm triode PMOS and 0.6 pF average out the antiphase signal
XRCP xp vss cm vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XRCN xn vss cm vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCCM cm vss cap_cmim w=20u l=20u

* common-mode reference
* ten times RD carrying a tenth of the target I1 (48 uA), so I1 tracks iref over the rsil corners
XRDR vdd vref vss rsil w=1u l=1080u
XMNV vref bn_core vss vss sg13_lv_nmos w=60u l=2u ng=15 as=17.4p ad=17.4p ps=121u pd=121u

* common-mode servo
* Symmetrical OTA with 10:1 output mirrors, about 1 uS into 4.8 pF. The servo lowers the
* pull-down when the common mode sits above vref, which raises v_in and I3, and the DC loop
* then raises I1 by the same amount.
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
