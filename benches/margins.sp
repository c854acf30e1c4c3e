* probalun headroom margins with the sink frozen
.include fixture.sp
.param iph=200u
Iph vdd in dc {iph} pwl(0 {iph} 10n {iph} 2u 0 6u 400u)
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in sensep sensen vg3 vg3 refg refg probalun_open

* The 1000 s time constant keeps the integrator inputs at their 200 uA operating point, so the
* sink current stays frozen while the photocurrent sweeps from 0 to 400 uA.
Rholdp outp sensep 1G
Choldp sensep 0 1u
Rholdn outn sensen 1G
Choldn sensen 0 1u

.save v(outp) v(outn)
.save @n.xdut.xcore.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xm3.nsg13_lv_nmos[vds] @n.xdut.xcore.xm3.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xm3c.nsg13_lv_nmos[vds] @n.xdut.xcore.xm3c.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmp.nsg13_lv_pmos[vds] @n.xdut.xcore.xmp.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xm2c.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2c.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xmfp.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xmfp.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xmfn.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xmfn.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xmsp.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xmsp.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xmsn.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xmsn.nsg13_lv_nmos[vdss]
.save @n.xdut.xloop.xsink.nsg13_lv_nmos[vds] @n.xdut.xloop.xsink.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 2n 6u

* smallest vds - vdsat of each stacked device over the sweep, in mV
let m1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
let m3 = @n.xdut.xcore.xm3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm3.nsg13_lv_nmos[vdss]
let m3c = @n.xdut.xcore.xm3c.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm3c.nsg13_lv_nmos[vdss]
let mp = @n.xdut.xcore.xmp.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmp.nsg13_lv_pmos[vdss]
let m2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2.nsg13_lv_nmos[vdss]
let m2c = @n.xdut.xcore.xm2c.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2c.nsg13_lv_nmos[vdss]
let followp = @n.xdut.xbuffer.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xmfp.nsg13_lv_nmos[vdss]
let follown = @n.xdut.xbuffer.xmfn.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xmfn.nsg13_lv_nmos[vdss]
let sinkp = @n.xdut.xbuffer.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xmsp.nsg13_lv_nmos[vdss]
let sinkn = @n.xdut.xbuffer.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xmsn.nsg13_lv_nmos[vdss]
let dcsink = @n.xdut.xloop.xsink.nsg13_lv_nmos[vds] - @n.xdut.xloop.xsink.nsg13_lv_nmos[vdss]
let margin_m1_mv = 1000 * vecmin(m1)
echo "margin_m1_mv = $&margin_m1_mv"
let margin_m3_mv = 1000 * vecmin(m3)
echo "margin_m3_mv = $&margin_m3_mv"
let margin_m3c_mv = 1000 * vecmin(m3c)
echo "margin_m3c_mv = $&margin_m3c_mv"
let margin_mp_mv = 1000 * vecmin(mp)
echo "margin_mp_mv = $&margin_mp_mv"
let margin_m2_mv = 1000 * vecmin(m2)
echo "margin_m2_mv = $&margin_m2_mv"
let margin_m2c_mv = 1000 * vecmin(m2c)
echo "margin_m2c_mv = $&margin_m2c_mv"
let margin_followp_mv = 1000 * vecmin(followp)
echo "margin_followp_mv = $&margin_followp_mv"
let margin_follown_mv = 1000 * vecmin(follown)
echo "margin_follown_mv = $&margin_follown_mv"
let margin_sinkp_mv = 1000 * vecmin(sinkp)
echo "margin_sinkp_mv = $&margin_sinkp_mv"
let margin_sinkn_mv = 1000 * vecmin(sinkn)
echo "margin_sinkn_mv = $&margin_sinkn_mv"
let margin_dcsink_mv = 1000 * vecmin(dcsink)
echo "margin_dcsink_mv = $&margin_dcsink_mv"
.endc
.end
