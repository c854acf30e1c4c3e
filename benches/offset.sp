* probalun output offset
.include fixture.sp
.param iph=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun

.control
set num_threads=1
op
let vos_mv = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos_mv"
.endc
.end
