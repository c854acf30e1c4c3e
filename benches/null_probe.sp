* probalun null probe of the PMOS balun device
.include fixture.sp
.param iph=200u
Iph vdd in dc {iph} sin({iph} 200u 10e6 0)
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in sensep sensen servo vg3 refg refg probalun_open

* freeze the DC loop and the common-mode servo at their 200 uA operating point
* 1 MOhm, not 1 GOhm, because the operating point at ss_cold did not converge through 1 GOhm.
Rholdp outp sensep 1Meg
Choldp sensep 0 1m
Rholdn outn sensen 1Meg
Choldn sensen 0 1m
Rholds servo vg3 1Meg
Cholds vg3 0 1m

.save v(outp) v(outn) v(xdut.xp) v(xdut.xn) @n.xdut.xcore.xmp.nsg13_lv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* Step the PMOS's bias through its replica diode: a wider replica lowers the density in the
* PMOS. The 10 MHz sine sweeps 0 to 400 uA slowly against the core's 1 GHz poles and fast
* against the 0.3 to 1 MHz coupling corners, so the coupled gates follow as they do in use.
foreach scale 0.8 0.9 1.0 1.1 1.2 1.3 1.45
  alter @n.xdut.xcorebias.xmpd.nsg13_lv_pmos[mult] = $scale
  op
  let vdiff_mv = 1000 * (v(outp) - v(outn))
  let ip_ua = 1e6 * @n.xdut.xcore.xmp.nsg13_lv_pmos[ids]
  let gmid = @n.xdut.xcore.xmp.nsg13_lv_pmos[gm] / @n.xdut.xcore.xmp.nsg13_lv_pmos[ids]
  if abs(vdiff_mv) < 30
    echo "bias $scale ip_ua $&ip_ua gmid $&gmid"
    tran 0.2n 300n 0 0.2n
    let xp = v(xdut.xp)
    let xn = v(xdut.xn)
    set out = null_{$scale}.txt
    wrdata $out xp xn
  else
    echo "error: the loops did not settle at bias $scale ($&vdiff_mv mV), so no record is written"
  end
end
.endc
.end
