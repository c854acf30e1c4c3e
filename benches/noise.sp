* probalun input-referred noise
.include fixture.sp
.param iph=300u
Iph vdd in dc {iph} ac 1
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

op
let vdiff_op = v(outp) - v(outn)
let op_vdiff_mv = 1000 * vdiff_op
echo "op_vdiff_mv = $&op_vdiff_mv"

* midband transimpedance at the same operating point
ac lin 1 10e6 10e6
let rt = abs(v(outp) - v(outn))
wrdata rt.txt rt

* every device's density, for the group shares
noise v(outp,outn) Iph dec 40 1e5 1e9 1
setplot noise1
if abs(op1.vdiff_op) < 0.03
  write noise.raw
else
  echo "error: the DC loop did not settle, so no spectrum is written"
end
.endc
.end
