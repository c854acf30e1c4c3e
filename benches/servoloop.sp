* probalun common-mode servo loop gain, sink gate held
.include fixture.sp
.param iph=0
.param vac=1 iac=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in sensep sensen servo vg3 refg refg probalun_open

* hold the integrator inputs
Rholdp outp sensep 1G
Choldp sensep 0 1u
Rholdn outn sensen 1G
Choldn sensen 0 1u

* break the loop between the servo output and the balun gate bias
* Both sides are high-impedance nodes, so a voltage and a current injection are combined.
Vservo vg3 node dc 0 ac {vac}
Vdrive node servo dc 0
Iservo 0 node dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* voltage injection
ac dec 50 10 1e9
let tv = -v(servo) / v(vg3)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 50 10 1e9
let ti = i(vdrive) / (-i(vservo))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop.txt loop
.endc
.end
