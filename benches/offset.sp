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

* integrator's static current error, the offset times its Gm
let integrator_gm_us = 1e6 * @n.xdut.xopen.xloop.xpb.nsg13_lv_pmos[gm]
let integrator_error_na = integrator_gm_us * vos_mv
echo "integrator_gm_us = $&integrator_gm_us"
echo "integrator_error_na = $&integrator_error_na"

* M1's standing current, which mismatch moves
* The extracted core has renumbered devices, so I1 is read at `in` as the sink current less the
* photocurrent. The injector's leakage, a few nA, is left in.
let i1_ua = 1e6 * (@n.xdut.xopen.xloop.xsink.nsg13_lv_nmos[ids] - @iph[current])
let integrator_v = v(xdut.xopen.xloop.vint)
echo "i1_ua = $&i1_ua"
echo "integrator_v = $&integrator_v"
.endc
.end
