* probalun test-mode step settling
.include fixture.sp
.include transient_solver.sp
.param test=1 inj=1 istep=28u
Iph vdd in pwl(0 0 1n {istep})
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* output levels with the tester clock off
op
let outp_mv = 1000 * v(outp)
let outn_mv = 1000 * v(outn)
echo "outp_mv = $&outp_mv"
echo "outn_mv = $&outn_mv"

* The step stands in for the mean current of the injector. It starts at 0 like the tester
* clock of the testmode testbench, so the same 300 to 700 ns window can be read from it.
tran 1n 70u 0 2n
let vdiff = v(outp) - v(outn)
wrdata step.txt vdiff
.endc
.end
