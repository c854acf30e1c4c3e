* probalun power-up settling
.include fixture.sp
.include transient_solver.sp
.include sink_current.sp
.param iph=0
Iph vdd in dc {iph}
Vclk clk_drive 0 0
Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun
* The drawn core's devices are renumbered, so I1 is read as the sink current less the photocurrent
.save v(vdd) v(outp) v(outn) v(xdut.xopen.xloop.ssrc) v(sinkreplica)

.control
set num_threads=1
option method=gear

* operating point at full supply
op
let outp_op = v(outp)
let outn_op = v(outn)
let vfull = @vdd[dc]
let vdd_op = v(vdd)

* The common-mode servo settles last, after 290 us at ss_cold with 300 uA, so the
* transient runs twice that long.
alter @vdd[pwl] = [ 0 0 10u $&vfull ]
tran 10n 600u 0 100n

* distance from the operating point at the end
let last = length(time) - 1
let tend = time[last]
let isink = v(xdut.xopen.xloop.ssrc) * @isinkreplica[dc] / v(sinkreplica)
let i1_ua = 1e6 * (isink[last] - @iph[dc])
let dp = abs(v(outp)[last] - op1.outp_op)
let dn = abs(v(outn)[last] - op1.outn_op)
let settle_mv = 1000 * dp
if dn gt dp
  let settle_mv = 1000 * dn
end

* print only a run that reached its end from a full-supply operating point
if (tend gt 599.9u) & (abs(op1.vdd_op - op1.vfull) lt 1e-6) & (op1.outp_op gt 0.05) & (op1.outn_op gt 0.05)
  echo "settle_mv = $&settle_mv"
  echo "i1_ua = $&i1_ua"
else
  echo "error: the transient stopped early or the operating point is not at full supply"
end
.endc
.end
