* probalun test-mode long record at the tester clock fclk (100 MHz unless --at sets it)
.include fixture.sp
.param test=1 inj=1 fclk=100e6
Iph vdd in dc 0
Vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk - 100p} {1/fclk})
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn) i(vvref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* clock-off level
op
let off_mv = 1000 * (v(outp) - v(outn))
echo "off_mv = $&off_mv"

* The record is 40 times the testmode window, so it runs at a 50 ps step limit, which moves
* the testbench's 300 to 700 ns mean by less than 0.02 mV.
tran 10p 30u 0 50p
let vdiff = v(outp) - v(outn)
meas tran early avg vdiff from=300n to=700n
meas tran mid avg vdiff from=16u to=20u
meas tran late avg vdiff from=26u to=30u
meas tran charge avg i(vvref) from=26u to=30u
let early_mv = 1000 * early
let mid_mv = 1000 * mid
let late_mv = 1000 * late
let late_ivref_ua = -1e6 * charge
echo "early_mv = $&early_mv"
echo "mid_mv = $&mid_mv"
echo "late_mv = $&late_mv"
echo "late_ivref_ua = $&late_ivref_ua"
.endc
.end
