* probalun RCG local loop gain
.include fixture.sp
.param iph=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 inb outp outn probalun_open

* injection into the booster gate, a high-impedance node
Vbreak inb in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 50 1e5 1e11
let loop = -v(in) / v(inb)
wrdata loop.txt loop
.endc
.end
