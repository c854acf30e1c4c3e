* probalun harmonic distortion
.include fixture.sp
.include transient_solver.sp
.param iph=200u
Iph vdd in dc {iph} sin({iph} 200u 100e6 20n)
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn) v(xdut.xopen.xp) v(xdut.xopen.xn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* hold the mean for 20 ns, then 30 periods of the sine
tran 5p 320n 0 5p
let vdiff = v(outp) - v(outn)
let xp = v(xdut.xopen.xp)
let xn = v(xdut.xopen.xn)
let op_vdiff_mv = 1000 * vdiff[0]
echo "op_vdiff_mv = $&op_vdiff_mv"

if abs(vdiff[0]) < 0.03
  wrdata thd.txt vdiff xp xn
else
  echo "error: the DC loop did not settle at the mean, so no record is written"
end
.endc
.end
