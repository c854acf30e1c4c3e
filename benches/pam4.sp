* probalun PAM4 eye on transistors
.include fixture.sp
.include transient_solver.sp
.include pam4_stimulus.sp
.include sink_current.sp
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn) v(xdut.xopen.xloop.ssrc) v(sinkreplica)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* sink current at the 200 uA mean, from a plain operating point
alter @iph[dc] = 200e-6
op
let sink_mean_ua = 1e6 * v(xdut.xopen.xloop.ssrc) * @isinkreplica[dc] / v(sinkreplica)
echo "sink_mean_ua = $&sink_mean_ua"

* 20 ns at the mean, then 300 symbols at 1 Gbaud
tran 5p 320n 0 5p
let vdiff = v(outp) - v(outn)
let sink = v(xdut.xopen.xloop.ssrc) * @isinkreplica[dc] / v(sinkreplica)
let sink_start_ua = 1e6 * sink[0]
let sink_error_ua = sink_start_ua - op1.sink_mean_ua
echo "sink_start_ua = $&sink_start_ua"
echo "sink_error_ua = $&sink_error_ua"

* write the record only from an operating point at the mean
if abs(sink_error_ua) < 1
  wrdata pam4.txt vdiff
else
  echo "error: the transient did not start at the mean photocurrent, so no record is written"
end
.endc
.end
