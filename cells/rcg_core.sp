* balun RCG core
.subckt rcg_core in inb xp xn vg1 vg2 vgp vg3 vc vdd vss
* M1 and M2 are built from one 3 um finger at L = 0.13 um, so the drawn row interleaves them.

* common-gate input device
* strong inversion, about 24 uA/um and gm/Id 9 at I1 = 415 uA
XM1 xp g1 in vss sg13_lv_nmos w=18u l=0.13u ng=6 as=2.61p ad=2.61p ps=24.87u pd=24.87u
* gate DC from the Vgs1 replica, 0.11 to 0.16 MOhm; with XRS1 in core_bias, corner 65 to 75 kHz
XRB1 vg1 vss g1 vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* booster output onto M1's gate
XCC1 d2 g1 cap_cmim w=31u l=31u

* load resistors, four units of 1 x 31 um each, 226 Ohm at tt
XRD1A vdd xp1 vss rsil w=1u l=31u
XRD1B xp1 xp2 vss rsil w=1u l=31u
XRD1C xp2 xp3 vss rsil w=1u l=31u
XRD1D xp3 xp vss rsil w=1u l=31u
XRD3A vdd xn1 vss rsil w=1u l=31u
XRD3B xn1 xn2 vss rsil w=1u l=31u
XRD3C xn2 xn3 vss rsil w=1u l=31u
XRD3D xn3 xn vss rsil w=1u l=31u

* booster
* I2 about 60 uA from its density replica, A = gm2 RL about 0.5
XM2 d2c g2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=0.87p ad=0.87p ps=8.58u pd=8.58u
XM2C d2 vc d2c vss sg13_lv_nmos w=6u l=0.13u ng=2 as=0.87p ad=0.87p ps=8.58u pd=8.58u
XRL vdd d2 vss rsil w=1u l=130u
* bottom plate on the gate; 1 pF, with XRS2 in core_bias a corner of 70 to 190 kHz
XCC2 inb g2 cap_cmim w=26u l=26u
XRB2 vg2 vdd g2 vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* PMOS balun device into the fold
* gm_p = (A + 1) gm1 at 11 uA/um and gm/Id 10, where its current's curvature on v_in
* mirrors M1's: the centre of the five corners' nulls (make null-probe)
XMP fold gp vdd vdd sg13_lv_pmos w=60u l=0.13u ng=20 as=17.4p ad=17.4p ps=120.6u pd=120.6u
* bottom plate on the gate; passes 0.95 to 0.97 of v_in against the PMOS gate
XCCP inb gp cap_cmim w=48u l=48u
* gate DC from its rsil-referred replica; with XRSPN and XRSPP in core_bias, corner 65 to 100 kHz
XRBPN vgp vdd gp vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XRBPP vgp vss gp vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* fold sink and cascode
* The sink carries Ip plus RD3's current, about 1.1 mA. L = 1 um at a Vov of about 0.25 V
* keeps its channel noise, which reaches xn uncancelled, low, and its Vdsat under the fold
* level of 0.33 V (ss_cold) to 0.50 V (ff_hot).
XM3 fold vg3 vss vss sg13_lv_nmos w=80u l=1u ng=16 as=23.2p ad=23.2p ps=160.6u pd=160.6u
XM3C xn vc fold vss sg13_lv_nmos w=48u l=0.13u ng=16 as=6.96p ad=6.96p ps=66.32u pd=66.32u
* The servo drives the gate directly, so XCG3 adds to its integrating capacitor XCS1.
XCG3 vg3 vss cap_cmim w=30u l=30u
.ends rcg_core
