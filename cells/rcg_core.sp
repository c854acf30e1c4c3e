* balun RCG core
.subckt rcg_core in inb xp xn vg1 vg3 vbn vc vdd vss
* M1, M2 and M3 are built from one 3 um finger at L = 0.13 um, so the drawn rows interleave.

* common-gate input device
* strong inversion, about 24 uA/um and gm/Id 9 at I1 = 440 uA
XM1 xp g1 in vss sg13_lv_nmos w=18u l=0.13u ng=6 as=2.61p ad=2.61p ps=24.87u pd=24.87u
* gate DC from the Vgs1 replica, 0.11 to 0.16 MOhm, corner 0.7 to 1 MHz
XRB1 vg1 vss g1 vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* booster output onto M1's gate
XCC1 d2 g1 cap_cmim w=31u l=31u

* load resistors from one 1 x 31 um unit of 226 Ohm at tt
* RD1 is four units. RD3 is five, because the bleed's 0.34 mS sits across it.
XRD1A vdd xp1 vss rsil w=1u l=31u
XRD1B xp1 xp2 vss rsil w=1u l=31u
XRD1C xp2 xp3 vss rsil w=1u l=31u
XRD1D xp3 xp vss rsil w=1u l=31u
XRD3A vdd xn1 vss rsil w=1u l=31u
XRD3B xn1 xn2 vss rsil w=1u l=31u
XRD3C xn2 xn3 vss rsil w=1u l=31u
XRD3D xn3 xn4 vss rsil w=1u l=31u
XRD3E xn4 xn vss rsil w=1u l=31u

* booster, two fingers of the balun device
* I2 = I3 / 8 about 105 uA; A = gm2 RL about 1
XM2 d2c g3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=0.87p ad=0.87p ps=8.58u pd=8.58u
XM2C d2 vc d2c vss sg13_lv_nmos w=6u l=0.13u ng=2 as=0.87p ad=0.87p ps=8.58u pd=8.58u
XRL vdd d2 vss rsil w=1u l=130u

* balun device and its cascode
* gm3 = (A + 1) gm1 + gmb1, gm/Id about 11 at I3 = 850 uA
XM3 d3 g3 vss vss sg13_lv_nmos w=48u l=0.13u ng=16 as=6.96p ad=6.96p ps=66.32u pd=66.32u
XM3C xn vc d3 vss sg13_lv_nmos w=48u l=0.13u ng=16 as=6.96p ad=6.96p ps=66.32u pd=66.32u

* M2 and M3 gates, coupled from the input
* gate DC from the common-mode servo through 50 to 140 kOhm, corner 0.3 to 0.9 MHz
XCC3 inb g3 cap_cmim w=48u l=48u
XRB3N vg3 vdd g3 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XRB3P vg3 vss g3 vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* xn bleed
* carries I3 less the RD3 current, about 420 uA
XMB xn vbn vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=11.6p ad=11.6p ps=105.8u pd=105.8u
.ends rcg_core
