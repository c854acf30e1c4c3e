* probalun power-up in test mode
.include fixture.sp
.include transient_solver.sp
.param test=1 inj=1
Iph vdd in dc 0
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(vdd) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* operating point at full supply
op
let vdiff_op = v(outp) - v(outn)
let vfull = @vdd[dc]

* ramp the supply with the test pins already asserted
alter @vdd[pwl] = [ 0 0 10u $&vfull ]
tran 10n 150u 0 100n
let vdiff = v(outp) - v(outn)
let last = length(time) - 1
let end_mv = 1000 * abs(vdiff[last] - op1.vdiff_op)
echo "end_mv = $&end_mv"
wrdata power.txt vdiff
.endc
.end
