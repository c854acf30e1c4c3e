* probalun top level
.subckt probalun in outp outn iref test_en inj_en tclk vref_t vdd vss
Xopen in outp outn iref test_en inj_en tclk vref_t vdd vss in outp outn vg3 vg3 refg refg probalun_open
.ends probalun

* The loops are broken out here: inb is the booster and balun gate input, sensep/sensen are
* the DC loop's inputs, servo/vg3 are the common-mode servo's output and the fold sink's gate
* bias, and refo/refg are the rsil-referred reference's amplifier output and its mirror gate.
* The top ties them back, and only the loop-gain testbenches drive them apart.
.subckt probalun_open in outp outn iref test_en inj_en tclk vref_t vdd vss inb sensep sensen servo vg3 refo refg
Xcore in inb xp xn vg1 vg2 vgp vg3 vc vdd vss rcg_core
Xcorebias xp xn vg1 vg2 vgp servo vc refo refg bn_core bp_core vdd vss core_bias
Xbuffer xp xn outp outn bn_buf vdd vss out_buffer
Xloop sensep sensen in test_en bn_loop bp_loop vdd vss dc_loop
Xinjector in vref_t tclk inj_en bn_inj bp_inj vdd vss injector
Xbias iref bp_core bn_core bn_buf bn_loop bp_loop bn_inj bp_inj vdd vss bias_tree

* estimated wire loads between the blocks
* The drawn blocks' own wiring comes with their extraction. These runs remain until the top level
* is drawn: the sink's edge meets the core's in and the followers' gates meet xp and xn, so what
* is left is the run to the injector, to the servo's sense in core_bias, and to the output pads.
* in: 50 um of 2 um Metal2 from the core's edge to the injector, 0.15 fF/um
Cwin in vss 7.5f
* xp, xn: 30 um from the core's edge to the servo's sense, 0.15 fF/um
Cwxp xp vss 4.5f
Cwxn xn vss 4.5f
* outp, outn: 100 um to the output pad or next stage, 0.15 fF/um
Cwoutp outp vss 15f
Cwoutn outn vss 15f
.ends probalun_open
