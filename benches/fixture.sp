* probalun bench fixture

* top level
.include ../cells/probalun.sp

* supply and reference current
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10Meg

* photodiode capacitance, cathode on vdd
Cpd in vdd 200f

* next-stage loads
Cloadp outp 0 100f
Cloadn outn 0 100f

* tester pins, each through its driver's impedance
.param test=0 inj=0 vref=1.0
Vtest test_drive 0 {test*vdd}
Rtest test_drive test_en 1k
Vinj inj_drive 0 {inj*vdd}
Rinj inj_drive inj_en 1k
Vvref vref_drive 0 {vref}
Rvref vref_drive vref_t 50
Rclk clk_drive tclk 50
