* probalun output offset
.include fixture.sp
.include sink_current.sp
.param iph=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun

.control
set num_threads=1
op
let vos_mv = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos_mv"

* M1's standing current, which mismatch moves
* The extracted core has renumbered devices, so I1 is read at `in` as the sink current less the
* photocurrent. The injector's leakage, a few nA, is left in.
let isink = v(xdut.xopen.xloop.ssrc) * @isinkreplica[dc] / v(sinkreplica)
let i1_ua = 1e6 * (isink - @iph[current])
let integrator_v = v(xdut.xopen.xloop.vint)
echo "i1_ua = $&i1_ua"
echo "integrator_v = $&integrator_v"
.endc
.end
