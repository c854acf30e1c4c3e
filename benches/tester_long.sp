* probalun test-mode long record at the tester clock fclk (100 MHz unless --at sets it), into long.txt
.include fixture.sp
.include transient_solver.sp
.param test=1 inj=1 fclk=100e6 record=12u tmax=50p
Iph vdd in dc 0
Vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk - 100p} {1/fclk})
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn) i(vvref) i(vdd)

* The control block reads the record length and the step limit from these idle sources
Vrecord record 0 {record}
Vtmax tmax 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* clock-off levels
op
let off_mv = 1000 * (v(outp) - v(outn))
let off_idd_ma = -1e3 * i(vdd)
let off_ivref_ua = -1e6 * i(vvref)
let off_outp_mv = 1000 * v(outp)
let off_outn_mv = 1000 * v(outn)
echo "off_mv = $&off_mv"
echo "off_outp_mv = $&off_outp_mv"
echo "off_outn_mv = $&off_outn_mv"
echo "off_idd_ma = $&off_idd_ma"
echo "off_ivref_ua = $&off_ivref_ua"

* The record is many times the testmode window, so it runs at a 50 ps step limit, not the
* testbench's 10 ps; doc/tester_figures.md compares the two in the 300 to 700 ns window.
let stop = @vrecord[dc]
let limit = @vtmax[dc]
set stop_time = "$&stop"
set step_limit = "$&limit"
tran 10p $stop_time 0 $step_limit
let tend = time[length(time) - 1]
if tend lt $stop_time - 1e-12
  echo "error: the record stopped at $&tend s"
else
  let vdiff = v(outp) - v(outn)
  let ivref = -i(vvref)
  let idd = -i(vdd)
  wrdata long.txt vdiff ivref idd
end
.endc
.end
