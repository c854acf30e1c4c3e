* probalun headroom margins with the sink frozen
.include fixture.sp
.param iph=200u
Iph vdd in dc {iph} pwl(0 {iph} 10n {iph} 2u 0 6u 400u)
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in sensep sensen probalun_open

* The 1000 s time constant keeps the integrator inputs at their 200 uA operating point, so the
* sink current stays frozen while the photocurrent sweeps from 0 to 400 uA.
Rholdp outp sensep 1G
Choldp sensep 0 1u
Rholdn outn sensen 1G
Choldn sensen 0 1u

.save v(outp) v(outn)
.save @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xcore.xm3.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm3.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xcore.xm3c.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm3c.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xcore.xmb.nsg13_lv_pmos[vds] @n.xdut.xopen.xcore.xmb.nsg13_lv_pmos[vdss]
.save @n.xdut.xopen.xcore.xmpd.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xmpd.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xbuffer.xmfp.nsg13_lv_nmos[vds] @n.xdut.xopen.xbuffer.xmfp.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xbuffer.xmfn.nsg13_lv_nmos[vds] @n.xdut.xopen.xbuffer.xmfn.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xbuffer.xmsp.nsg13_lv_nmos[vds] @n.xdut.xopen.xbuffer.xmsp.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xbuffer.xmsn.nsg13_lv_nmos[vds] @n.xdut.xopen.xbuffer.xmsn.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 2n 6u

* smallest vds - vdsat of each stacked device over the sweep, in mV
let m1 = @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[vdss]
let m3 = @n.xdut.xopen.xcore.xm3.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm3.nsg13_lv_nmos[vdss]
let m3c = @n.xdut.xopen.xcore.xm3c.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm3c.nsg13_lv_nmos[vdss]
let bleed = @n.xdut.xopen.xcore.xmb.nsg13_lv_pmos[vds] - @n.xdut.xopen.xcore.xmb.nsg13_lv_pmos[vdss]
let pulldown = @n.xdut.xopen.xcore.xmpd.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xmpd.nsg13_lv_nmos[vdss]
let followp = @n.xdut.xopen.xbuffer.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xopen.xbuffer.xmfp.nsg13_lv_nmos[vdss]
let follown = @n.xdut.xopen.xbuffer.xmfn.nsg13_lv_nmos[vds] - @n.xdut.xopen.xbuffer.xmfn.nsg13_lv_nmos[vdss]
let sinkp = @n.xdut.xopen.xbuffer.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xopen.xbuffer.xmsp.nsg13_lv_nmos[vdss]
let sinkn = @n.xdut.xopen.xbuffer.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xopen.xbuffer.xmsn.nsg13_lv_nmos[vdss]
foreach name m1 m3 m3c bleed pulldown followp follown sinkp sinkn
  let worst = 1000 * vecmin($name)
  echo "margin_$name""_mv = $&worst"
end
.endc
.end
