* rcg_core bias and common-mode servo
.subckt core_bias xp xn vg1 vg2 vgp vg3 vc refo refg bn_core bp_core vdd vss
* Junction areas on every MOS: as = ad = W*0.29u and ps = pd = 2*(W+0.29u), W the total width.

* line diodes
* 10 uA from bias_tree on each
XMNR bn_core bn_core vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPR bp_core bp_core vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* xp and xn level
* vt = 0.68 vdd, so the standing drop on RD1 and RD3 is 0.32 vdd whatever RD is
XRTA vdd vt vss rsil w=0.5u l=2285u
XRTB vt vss vss rsil w=0.5u l=4857u

* Vgs1 replica for M1's gate DC
* A 0.6 um finger at M1's current density sits on a 0.2 vdd divider of 8 kOhm, so v_in
* stays near 0.37 V. The replica's 15 uA is a copy of the rsil-referred reference, so it follows
* I1 and its 0.12 V lift on vt1 holds against the rsil sheet. With a fixed current the lift grew
* with RD, and at ff, wcs, 85 C M1 left saturation at the xp trough; M1 and the DC loop's sink
* share the headroom on v_in.
XMRX5 g1b refg vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* wide, so its Vsg leaves XMP1 saturated under g1r at 1.0 V
XMB1 g1b g1b vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMP1 g1r g1b vdd vdd sg13_lv_pmos w=17.6u l=2u ng=4 as=5.1p ad=5.1p ps=35.78u pd=35.78u
XM1R g1r g1r vt1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.78u pd=1.78u
XRVA vdd vt1 vss rsil w=0.5u l=2855u
XRVB vt1 vss vss rsil w=0.5u l=713u
XCG1 g1r vss cap_cmim w=20u l=20u
* 1.5 to 2.1 MOhm in series, so g1's corner with XCC1 falls to 65 to 75 kHz, a decade below the
* servo's crossover; M1's gate leakage shifts g1 by 0.7 mV at ff_hot
XRS1 g1r vss vg1 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.04p ad=0.04p ps=0.88u pd=0.88u

* cascode gate
XMPC vc bp_core vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* a diode at M3C's density over a triode device whose drop sets the fold level, about 0.4 V
XMCD vc vc vcs vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.7p ad=0.7p ps=5.38u pd=5.38u
XMCT vcs vc vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XCVC vc vss cap_cmim w=20u l=20u

* rsil-referred reference
* The OTA holds 0.32 vdd across RRF, so iref_r = 0.32 vdd / RRF follows RD as I1 does.
XRRF vdd nr vss rsil w=0.5u l=1300u
XMRT rtail bn_core vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRA ra nr rtail vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMRB refo vt rtail vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMRPA ra ra vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMRPB refo ra vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* long and narrow, so refg sits above the OTA's tail at ff_hot
XMRX nr refg vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* dominant pole of the reference loop and filter of the copies
XCRG refg vss cap_cmim w=40u l=40u

* PMOS balun bias
* two copies into a PMOS diode at the balun device's density, a mirror of about 15
XMRX2 gpr refg vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMRX3 gpr refg vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPD gpr gpr vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.31p ad=1.31p ps=9.58u pd=9.58u
XCGP gpr vdd cap_cmim w=20u l=20u
* 0.45 to 0.57 MOhm in series, so gp's corner with XCCP falls to 65 to 100 kHz, a decade below the
* servo's crossover; MP's gate leakage shifts gp by 0.07 mV at ff_hot
XRSPN gpr vdd vgp vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.04p ad=0.04p ps=0.88u pd=0.88u
XRSPP gpr vss vgp vdd sg13_lv_pmos w=0.15u l=6u ng=1 as=0.04p ad=0.04p ps=0.88u pd=0.88u

* booster bias
* A long copy of the reference, mirrored 3:2 by long PMOS, feeds a diode of one M2 finger. The
* chain is long because I2 sets A, and so the balun ratio.
XMRX4 bq refg vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBQ bq bq vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMBQ2 g2r bq vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XM2R g2r g2r vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XCG2 g2r vss cap_cmim w=20u l=20u
* 0.7 to 1.6 MOhm in series, so g2's corner with XCC2 falls to 70 to 190 kHz. L = 20 um, because
* the gate leakage of this device and XRB2 (4.5 nA at ff_hot with 40 um) shifted g2 by 7.5 mV;
* it is 3.0 mV now
XRS2 g2r vdd vg2 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.04p ad=0.04p ps=0.88u pd=0.88u

* common-mode servo
* Two degenerated NMOS pairs compare xp and xn with vt. Their currents sum to 2 Gm ((xp + xn) / 2
* - vt) for any swing the pairs hold, so the servo settles at the true mean. A triode-resistor
* average reads high by d^2 / 2 (Vsg - Vt), about 36 mV at 400 uA pp, and a fast servo passes
* that error to xn.
* 4 uA a device and 100 to 160 kOhm between the sources keep each pair linear past 0.4 V, beyond
* the 0.25 V of xp at 400 uA pp with RD at its wcs sheet.
XSTAP sap bn_core vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.46p ad=0.46p ps=3.78u pd=3.78u
XSTAV sav bn_core vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.46p ad=0.46p ps=3.78u pd=3.78u
XSTBN sbn bn_core vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.46p ad=0.46p ps=3.78u pd=3.78u
XSTBV sbv bn_core vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.46p ad=0.46p ps=3.78u pd=3.78u
XSAP sa xp sap vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSAV sb vt sav vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSBN sa xn sbn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSBV sb vt sbv vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Each pair is degenerated by two equal triode devices, one gated by vdd and one by the pair's
* own input. The sources follow the pair's common mode, which moves by d / 2, so one device's
* conductance falls as the other's rises and the sum holds. A single device gated by vdd read
* 28 mV high at 400 uA pp and closed the PAM4 eye by 20 mV.
XSDA sap vdd sav vss sg13_lv_nmos w=0.3u l=9u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSDA2 sap xp sav vss sg13_lv_nmos w=0.3u l=9u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSDB sbn vdd sbv vss sg13_lv_nmos w=0.3u l=9u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSDB2 sbn xn sbv vss sg13_lv_nmos w=0.3u l=9u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* Both pairs end in diodes and the output is mirrored 1:1 from each side, because vg3 sits near
* 0.5 V, where a pair device's drain would leave saturation at ff_hot. The diodes are wide so
* that they sit near |Vt| and xn can rise past 1 V at ss_cold before XSBN leaves saturation.
XSLA sa sa vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XSLB sb sb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XSPO vg3 sa vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XSPM sc sb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XSNC sc sc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSNO vg3 sc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* integrating capacitor, beside the core's XCG3 on the fold sink's gate
* 5.4 pF puts the crossover at 1.1 to 1.6 MHz, ten times the coupled gates' corners, and sets
* the servo's share of the input noise near 0.25 uA
XCS1 vg3 vss cap_cmim w=60u l=60u
.ends core_bias
