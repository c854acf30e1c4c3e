* probalun test-mode line
.include fixture.sp
.include transient_solver.sp
.include sink_current.sp
.param iph=0 test=1 inj=1 fclk=25e6 clkon=1
Iph vdd in dc {iph}
Vclk clk_drive 0 pulse(0 {clkon*vdd} 0 100p 100p {0.5/fclk - 100p} {1/fclk})
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn) v(in) v(vref_t) v(vdd) i(vvref) i(vdd) v(xdut.xopen.xp) v(xdut.xopen.xn) v(xdut.xopen.xinjector.inj_top) v(xdut.xopen.xinjector.dump)
* The drawn core's devices are renumbered, so M1's current is read from its load: RD1 is found from
* xp's drop at the start, where I1 equals the sink current, and I1 then follows (vdd - xp) / RD1.
.save v(xdut.xopen.xloop.ssrc) v(sinkreplica)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* Each record runs 700 ns and the line uses its last 400 ns. A dump must never pull M1's current
* or xn further than a 400 uA pp photocurrent does (200 uA, about 200 mV), or the record is dropped.
* A 50 ps step limit moved the dumps' peaks by 0.15 % against 10 ps, and the 12 us tester records,
* which step at 50 ps, read the 100 MHz window means within 0.008 mV of a 10 ps run.

* one record for each tester-clock rate in MHz, 0 for the clock held off
foreach rate 0 25 50 100
  if $rate eq 0
    alterparam clkon = 0
  else
    alterparam clkon = 1
    let fclk = $rate * 1e6
    alterparam fclk = $&fclk
  end
  reset
  tran 50p 700n 0 50p

  * largest dump of M1's current and of xn
  let vdiff = v(outp) - v(outn)
  let isink = v(xdut.xopen.xloop.ssrc) * @isinkreplica[dc] / v(sinkreplica)
  let drop = v(vdd) - v(xdut.xopen.xp)
  let rd1 = drop[0] / isink[0]
  let i1 = drop / rd1
  let xn = v(xdut.xopen.xn)
  let i1_drop_ua = 1e6 * (i1[0] - vecmin(i1))
  let xn_drop_mv = 1000 * (xn[0] - vecmin(xn))
  echo "i1_drop_ua_$rate = $&i1_drop_ua"
  echo "xn_drop_mv_$rate = $&xn_drop_mv"

  * pin currents and output levels over the window that line.py averages
  meas tran vref_avg_$rate avg i(vvref) from=300n to=700n
  meas tran vdd_avg_$rate avg i(vdd) from=300n to=700n
  meas tran outp_avg_$rate avg v(outp) from=300n to=700n
  meas tran outn_avg_$rate avg v(outn) from=300n to=700n
  let ivref_ua = -1e6 * vref_avg_$rate
  let idd_ma = -1e3 * vdd_avg_$rate
  let outp_mv = 1000 * outp_avg_$rate
  let outn_mv = 1000 * outn_avg_$rate
  echo "ivref_ua_$rate = $&ivref_ua"
  echo "idd_ma_$rate = $&idd_ma"
  echo "outp_mv_$rate = $&outp_mv"
  echo "outn_mv_$rate = $&outn_mv"

  * charge left on the injector at the last dump
  if $rate gt 0
    let vres = v(xdut.xopen.xinjector.inj_top) - v(in)
    let vfull = v(vref_t) - v(in)
    meas tran residue_v_$rate find vres when v(xdut.xopen.xinjector.dump)=0.6 fall=last
    meas tran full_v_$rate find vfull when v(xdut.xopen.xinjector.dump)=0.6 fall=last
    let residue_pct = 100 * residue_v_$rate / full_v_$rate
    echo "residue_pct_$rate = $&residue_pct"
  end

  if (i1_drop_ua lt 200) & (xn_drop_mv lt 200)
    wrdata tm_{$rate}.txt vdiff
  else
    echo "error: at $rate MHz a dump took M1 or xn outside the range of a 400 uA pp signal"
  end
end
.endc
.end
