* probalun entry into test mode
.include fixture.sp
.include transient_solver.sp
.param test=0 inj=1
Iph vdd in dc 0
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* start with the DC loop settled, then assert test_en at 1 us through the pin's 1 kOhm
let vfull = @vdd[dc]
alter @vtest[pwl] = [ 0 0 1u 0 1.001u $&vfull ]
tran 10n 100u 0 50n
let vdiff = v(outp) - v(outn)
wrdata enable.txt vdiff
.endc
.end
