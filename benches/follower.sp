* probalun output followers' own response
.include fixture.sp
* the leaves besides out_buffer, so that a configuration listing the followers alone runs this deck
.include ../cells/out_buffer.sp
.include ../cells/rcg_core.sp
.include ../cells/core_bias.sp
.include ../cells/dc_loop.sp
.include ../cells/injector.sp
.include ../cells/bias_tree.sp
.param iph=200u
Iph vdd in dc {iph} ac 1
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in outp outn vg3 vg3 refg refg probalun_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 50 1e6 2e10

* ratio of the output to the core's output, so the core's own poles drop out
let follower = (v(outp) - v(outn)) / (v(xdut.xp) - v(xdut.xn))
wrdata follower.txt follower
.endc
.end
