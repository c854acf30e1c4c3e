* probalun test-mode line
.include fixture.sp
.param iph=0 test=1 inj=1 fclk=25e6 clkon=1
Iph vdd in dc {iph}
Vclk clk_drive 0 pulse(0 {clkon*vdd} 0 100p 100p {0.5/fclk - 100p} {1/fclk})
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn) v(in) v(vref_t) v(xdut.xopen.xn) v(xdut.xopen.xinjector.inj_top) v(xdut.xopen.xinjector.dump)
.save @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* Each record runs 700 ns and the line uses its last 400 ns. A dump must never pull M1's current
* or xn further than a 400 uA pp photocurrent does (200 uA, about 200 mV), or the record is dropped.

* tester clock off
alterparam clkon = 0
reset
tran 10p 700n 0 10p
let vdiff = v(outp) - v(outn)
let i1 = @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[ids]
let xn = v(xdut.xopen.xn)
let i1_drop_ua_0 = 1e6 * (i1[0] - vecmin(i1))
let xn_drop_mv_0 = 1000 * (xn[0] - vecmin(xn))
echo "i1_drop_ua_0 = $&i1_drop_ua_0"
echo "xn_drop_mv_0 = $&xn_drop_mv_0"
if (i1_drop_ua_0 < 200) & (xn_drop_mv_0 < 200)
  wrdata tm_0.txt vdiff
else
  echo "error: at 0 MHz a dump took M1 or xn outside the range of a 400 uA pp signal"
end

* tester clock at 25 MHz
alterparam clkon = 1
alterparam fclk = 25e6
reset
tran 10p 700n 0 10p
let vdiff = v(outp) - v(outn)
let i1 = @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[ids]
let xn = v(xdut.xopen.xn)
let i1_drop_ua_25 = 1e6 * (i1[0] - vecmin(i1))
let xn_drop_mv_25 = 1000 * (xn[0] - vecmin(xn))
echo "i1_drop_ua_25 = $&i1_drop_ua_25"
echo "xn_drop_mv_25 = $&xn_drop_mv_25"
let vres = v(xdut.xopen.xinjector.inj_top) - v(in)
let vfull = v(vref_t) - v(in)
meas tran residue_v_25 find vres when v(xdut.xopen.xinjector.dump)=0.6 fall=last
meas tran full_v_25 find vfull when v(xdut.xopen.xinjector.dump)=0.6 fall=last
let residue_pct_25 = 100 * residue_v_25 / full_v_25
echo "residue_pct_25 = $&residue_pct_25"
if (i1_drop_ua_25 < 200) & (xn_drop_mv_25 < 200)
  wrdata tm_25.txt vdiff
else
  echo "error: at 25 MHz a dump took M1 or xn outside the range of a 400 uA pp signal"
end

* tester clock at 50 MHz
alterparam fclk = 50e6
reset
tran 10p 700n 0 10p
let vdiff = v(outp) - v(outn)
let i1 = @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[ids]
let xn = v(xdut.xopen.xn)
let i1_drop_ua_50 = 1e6 * (i1[0] - vecmin(i1))
let xn_drop_mv_50 = 1000 * (xn[0] - vecmin(xn))
echo "i1_drop_ua_50 = $&i1_drop_ua_50"
echo "xn_drop_mv_50 = $&xn_drop_mv_50"
let vres = v(xdut.xopen.xinjector.inj_top) - v(in)
let vfull = v(vref_t) - v(in)
meas tran residue_v_50 find vres when v(xdut.xopen.xinjector.dump)=0.6 fall=last
meas tran full_v_50 find vfull when v(xdut.xopen.xinjector.dump)=0.6 fall=last
let residue_pct_50 = 100 * residue_v_50 / full_v_50
echo "residue_pct_50 = $&residue_pct_50"
if (i1_drop_ua_50 < 200) & (xn_drop_mv_50 < 200)
  wrdata tm_50.txt vdiff
else
  echo "error: at 50 MHz a dump took M1 or xn outside the range of a 400 uA pp signal"
end

* tester clock at 100 MHz
alterparam fclk = 100e6
reset
tran 10p 700n 0 10p
let vdiff = v(outp) - v(outn)
let i1 = @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[ids]
let xn = v(xdut.xopen.xn)
let i1_drop_ua_100 = 1e6 * (i1[0] - vecmin(i1))
let xn_drop_mv_100 = 1000 * (xn[0] - vecmin(xn))
echo "i1_drop_ua_100 = $&i1_drop_ua_100"
echo "xn_drop_mv_100 = $&xn_drop_mv_100"
let vres = v(xdut.xopen.xinjector.inj_top) - v(in)
let vfull = v(vref_t) - v(in)
meas tran residue_v_100 find vres when v(xdut.xopen.xinjector.dump)=0.6 fall=last
meas tran full_v_100 find vfull when v(xdut.xopen.xinjector.dump)=0.6 fall=last
let residue_pct_100 = 100 * residue_v_100 / full_v_100
echo "residue_pct_100 = $&residue_pct_100"
if (i1_drop_ua_100 < 200) & (xn_drop_mv_100 < 200)
  wrdata tm_100.txt vdiff
else
  echo "error: at 100 MHz a dump took M1 or xn outside the range of a 400 uA pp signal"
end
.endc
.end
