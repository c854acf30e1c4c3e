* probalun ac transimpedance
.include fixture.sp
.param iph=0
Iph vdd in dc {iph} ac 1
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check that the DC loop settled
op
let vdiff_op = v(outp) - v(outn)
let op_vdiff_mv = 1000 * vdiff_op
echo "op_vdiff_mv = $&op_vdiff_mv"

ac dec 50 1e3 1e10
let z = v(outp) - v(outn)

* booster gain and balun ratio at midband
let booster = abs(v(xdut.xopen.xcore.g1) / v(in))
let xn_xp = abs(v(xdut.xopen.xn) / v(xdut.xopen.xp))
meas ac booster_gain find booster at=10e6
meas ac xn_xp_ratio find xn_xp at=10e6

* write the response only from a settled operating point
if abs(op1.vdiff_op) < 0.03
  wrdata ac.txt z
else
  echo "error: the DC loop did not settle, so no response is written"
end
.endc
.end
