* probalun RCG local loop gain, sink gate held
.include fixture.sp
* the leaves besides rcg_core, so that a configuration listing the core alone runs this deck
.include ../cells/core_bias.sp
.include ../cells/out_buffer.sp
.include ../cells/dc_loop.sp
.include ../cells/injector.sp
.include ../cells/bias_tree.sp
.param iph=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 inb sensep sensen vg3 vg3 refg refg probalun_open

* The 1000 s time constant holds the integrator inputs, so the sink's gate stays at its
* operating point and only the RCG loop acts in the ac analysis.
Rholdp outp sensep 1G
Choldp sensep 0 1u
Rholdn outn sensen 1G
Choldn sensen 0 1u

* voltage injection in series with the booster and balun gate input: in is driven from M1's
* source (tens of Ohm in the loop), inb looks into the coupling capacitor and the gates
Vbreak inb in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 50 1e4 1e11
let loop = -v(in) / v(inb)
wrdata loop.txt loop
.endc
.end
