* probalun test-mode output noise
.include fixture.sp
.param test=1 inj=1
Iph vdd in dc 0 ac 1
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* differential output density with the tester clock off
op
noise v(outp,outn) Iph dec 20 10 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
