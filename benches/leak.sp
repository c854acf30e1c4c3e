* probalun disabled-injector leakage
.param vin=0.45 clk=0
Vdd vdd 0 {vdd}
Ibn vdd bn_inj 10u
Ibp bp_inj 0 10u
Vref vref_t 0 1.0
Ven inj_en 0 0
Vclk tclk 0 {clk*vdd}
Vin in 0 {vin}
Xinj in vref_t tclk inj_en bn_inj bp_inj vdd 0 injector

.control
set num_threads=1

* leakage into the input with the tester clock held low, then high
op
let low_na = 1e9 * abs(i(Vin))
alterparam clk = 1
reset
op
let leak_na = 1e9 * abs(i(Vin))
if op1.low_na > leak_na
  let leak_na = op1.low_na
end
echo "leak_na = $&leak_na"
.endc
.end
