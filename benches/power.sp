* probalun idle power
.include fixture.sp
.param iph=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun

.control
set num_threads=1
tran 0.1n 200n
meas tran supply_a avg i(Vdd) from=100n to=200n
meas tran supply_v avg v(vdd) from=100n to=200n
let p_mw = -supply_a * supply_v * 1000
echo "p_mw = $&p_mw"
.endc
.end
