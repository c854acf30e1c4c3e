* probalun DC loop gain
.include fixture.sp
* the leaves besides dc_loop, so that a configuration listing the loop alone runs this deck
.include ../cells/rcg_core.sp
.include ../cells/core_bias.sp
.include ../cells/out_buffer.sp
.include ../cells/injector.sp
.include ../cells/bias_tree.sp
.include ../cells/dc_loop.sp
.param iph=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in sensep sensen vg3 vg3 refg refg probalun_open

* differential injection into the integrator's high-impedance inputs
Vbreakp sensep outp dc 0 ac 0.5
Vbreakn sensen outn dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 50 10 1e9
let loop = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
wrdata loop.txt loop
.endc
.end
