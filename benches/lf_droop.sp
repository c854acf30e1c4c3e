* probalun droop of a 1 MHz square wave
.include fixture.sp
.include transient_solver.sp

* 200 uA for the operating point, then 0 to 400 uA at 1 MHz from a first rise at 100 ns
* with 100 ps edges centred on each boundary
Iph vdd in PWL(
+ 0 200u  99.95n 200u  100.05n 400u
+ 599.95n 400u  600.05n 0  1099.95n 0  1100.05n 400u
+ 1599.95n 400u  1600.05n 0  2099.95n 0  2100.05n 400u
+ 2599.95n 400u  2600.05n 0  3099.95n 0  3100.05n 400u
+ 3599.95n 400u  3600.05n 0  4099.95n 0  4100.05n 400u
+ 4599.95n 400u  4600.05n 0  5099.95n 0  5100.05n 400u
+ 5599.95n 400u  5600.05n 0  6099.95n 0  6100.05n 400u
+ 6599.95n 400u  6600.05n 0  7099.95n 0  7100.05n 400u
+ 7599.95n 400u  7600.05n 0)
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* run the lead and eight periods at steps of 1 ns at most
tran 1n 8u 0 1n
let vdiff = v(outp) - v(outn)
let op_vdiff_mv = 1000 * vdiff[0]
echo "op_vdiff_mv = $&op_vdiff_mv"

* write the record only from an operating point at the mean
if abs(vdiff[0]) < 0.03
  wrdata droop.txt vdiff
else
  echo "error: the DC loop did not settle at the mean, so no record is written"
end
.endc
.end
