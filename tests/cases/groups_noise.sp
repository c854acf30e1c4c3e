* generates groups_noise.raw for the noise grouping tests
.subckt unit a b
R1 a b 1k
.ends unit
.subckt core in out
Xm1 in out unit
Xrd1 out 0 unit
Xm2 in 0 unit
.ends core
.subckt loop in
Xsink in 0 unit
.ends loop
I1 0 in dc 0 ac 1
Xcore in out core
Xloop in loop
Rload out 0 4k
.control
set num_threads=1
set filetype=ascii
noise v(out) I1 dec 5 1e5 1e7 1
setplot noise1
write groups_noise.raw
.endc
.end
