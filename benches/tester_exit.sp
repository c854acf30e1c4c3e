* probalun recovery from test mode
.include fixture.sp
.include transient_solver.sp
.param iph=200u
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
.save v(outp) v(outn) v(test_en) v(xdut.xopen.xloop.vint)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear

* check normal mode with the DC loop settled
op
let normal_mv = 1000 * (v(outp) - v(outn))
let integrator_v = v(xdut.xopen.xloop.vint)
echo "normal_mv = $&normal_mv"
echo "integrator_v = $&integrator_v"
let vfull = @vdd[dc]
set supply = "$&vfull"
let healthy = (abs(normal_mv) lt 20) & (integrator_v gt 0.1) & (integrator_v lt 1.0)

* Stays of 20 us, 60 us, 1 ms and the 6 ms of a whole tester sequence, each from the
* normal-mode operating point and recorded for 400 us after the release. Numbers that must
* outlive a plot are kept in variables, because every tran opens a new plot.
if healthy
  foreach stay 20 60 1000 6000
    let release_start = 1e-6 + $stay * 1e-6
    let release_end = release_start + 1e-9
    let tstop = release_start + 400e-6
    set stop_time = "$&tstop"
    alter @vtest[pwl] = [ 0 0 1u 0 1.001u $supply $&release_start $supply $&release_end 0 ]
    tran 10n $stop_time 0 50n
    let tend = time[length(time) - 1]
    if tend gt $stop_time - 1e-9
      let vdiff = v(outp) - v(outn)
      let vtest = v(test_en)
      wrdata exit_{$stay}.txt vdiff vtest
    else
      echo "error: the transient with a $stay us stay stopped at $&tend s"
    end
  end
else
  echo "error: the operating point is not in normal mode with the DC loop settled"
end
.endc
.end
