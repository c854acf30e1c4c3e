* probalun common-mode servo step response
.include fixture.sp
.include transient_solver.sp
.param iph=200u
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun

* pull 100 uA out of xn for 2 us, with 1 ns edges
Istep xdut.xopen.xn 0 dc 0 pulse(0 100u 1u 1n 1n 2u 10u)
.save v(xdut.xopen.xp) v(xdut.xopen.xn) v(xdut.vg3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 1n 5u 0 1n
let cm = (v(xdut.xopen.xp) + v(xdut.xopen.xn)) / 2
let cm_error_mv = 1000 * (cm - cm[0])

* largest error, and the time to come within 1 mV of the level each step settles to
meas tran fall_peak_mv min cm_error_mv from=1u to=3u
meas tran rise_peak_mv max cm_error_mv from=3u to=5u
meas tran fall_final_mv find cm_error_mv at=2.99u
meas tran rise_final_mv find cm_error_mv at=4.99u
let fall_distance = cm_error_mv - fall_final_mv
let rise_distance = cm_error_mv - rise_final_mv
meas tran fall_settle_s when fall_distance=-1 rise=last from=1u to=3u
meas tran rise_settle_s when rise_distance=1 fall=last from=3u to=5u
let fall_settle_ns = 1e9 * (fall_settle_s - 1u)
let rise_settle_ns = 1e9 * (rise_settle_s - 3u)
echo "fall_peak_mv = $&fall_peak_mv"
echo "rise_peak_mv = $&rise_peak_mv"
echo "fall_final_mv = $&fall_final_mv"
echo "rise_final_mv = $&rise_final_mv"
echo "fall_settle_ns = $&fall_settle_ns"
echo "rise_settle_ns = $&rise_settle_ns"
wrdata servo_step.txt cm_error_mv v(xdut.vg3)
.endc
.end
