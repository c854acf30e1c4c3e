* dc_loop photocurrent cancellation loop
.subckt dc_loop outp outn in test_en bn_loop bp_loop vdd vss
* Junction areas on every MOS: as = ad = W*0.29u and ps = pd = 2*(W+0.29u), W the total width.

* invert test enable
xinvp test_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn test_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* terminate the bias lines
* bp_loop diode: 1 uA a finger, Vsg 0.48 to 0.60 V
xbpd bp_loop bp_loop vdd vdd sg13_lv_pmos w=10u l=2u ng=10 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* bn_loop feeds nothing here, so this diode only loads the bias_tree output
xbnd bn_loop bn_loop vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* isolate and filter the inputs
* Long NMOS held on by vdd give 130 to 200 kOhm with 4 to 8 fF on each output. An rsil of
* that value would load the 100 fF output nodes with 3.4 fF/kOhm of its own. The 0.4 to
* 0.6 MHz differential pole keeps the weak-inversion pair out of limiting on data.
xisop outp vdd inp vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xison outn vdd inn vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xcin inp inn cap_cmim w=26u l=26u

* integrator first stage
* tail 0.3 uA, so Gm is 3.4 to 4.6 uS in weak inversion
xtail tail bp_loop vdd vdd sg13_lv_pmos w=1u l=7u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 12 um2 a side for 0.9 mV sigma; bulks on the tail (own n-well) for headroom at ss_cold
xpa da inn tail tail sg13_lv_pmos w=6u l=2u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xpb x1 inp tail tail sg13_lv_pmos w=6u l=2u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
* 20 um2 a side; L = 10 um holds x1 above 0.15 V at ff_hot
xna da da vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnb x1 da vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* integrator second stage and Miller capacitor
* xn2 runs near the mirror's current density, so x1 sits at the diode voltage
xn2 vint x1 vss vss sg13_lv_nmos w=12u l=4u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xp2 vint bp_loop vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcm1 vz x1 cap_cmim w=91u l=91u
xcm2 vz x1 cap_cmim w=91u l=91u
* About 35 kOhm, above 1 / gm of xn2, so the Miller capacitor's right-half-plane zero moves to
* the left half-plane. Without it the loop's closed-loop response rose 1.5 to 1.95 dB near 100 kHz.
* One rppd strip keeps it a single device with a value that holds over temperature (34.3 kOhm at 27 C).
xrz vint vz vss rppd w=0.5u l=67.24u

* park the integrator in test mode
* vint at vss also turns the control transconductor off
xpark vint test_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* control transconductor
* 22 kOhm degeneration and a 2:1 mirror give 0.6 to 0.85 mS from vint to the sink
xmc cd vint cs vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xrc cs vss vss rsil w=0.5u l=1571u
* L = 2 um because the mirror's flicker noise reaches the sink 50 times larger
xmcd cd cd vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
xmcm gref cd vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* fixed sink reference
* 5 uA, 250 uA in the sink, below the 300 uA of M1 where RD is highest (ss, wcs, 85 C)
xfix gref bp_loop vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* add the test-mode reference
* 3 uA more, 400 uA in the sink, near M1's 415 to 440 uA at the three corners
xtst tsrc bp_loop vdd vdd sg13_lv_pmos w=3u l=2u ng=3 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xtsw gref test_b tsrc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* sink reference diode
* one sink finger with 50 times its degeneration
xref gref gref gsrc vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrref gsrc vss vss rsil w=0.5u l=357u

* filter the sink gate
* 30 kOhm and 8 pF put the pole near 0.5 MHz, 20 times the loop crossover
* One rppd strip keeps it a single device with a value that holds over temperature (29.4 kOhm at 27 C).
xrf gref gate vss rppd w=0.5u l=57.59u
xcf gate vss cap_cmim w=73u l=73u

* input sink
* 50 fingers at gm/Id 7 to 8 with 100 Ohm degeneration, 6.5 to 7.6 pA/rtHz
xsink in gate ssrc vss sg13_lv_nmos w=100u l=1u ng=50 as=29p ad=29p ps=200.58u pd=200.58u
xrsink ssrc vss vss rsil w=10u l=143u
.ends dc_loop
