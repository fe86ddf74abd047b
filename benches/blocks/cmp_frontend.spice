* comparator benches: front end

* A lit frame at 2 uA with a 100 ns reset from 350 to 450 ns. COL 25 ns
* after RST falls, when S1 opens, is the common mode of a decision near the
* trip and of a calibration frame, so the comparator benches read it here
* and set their inputs to it. The sink also biases the comparator's PB.

.param feon = 1

* supplies and bias
vfe vfe 0 {vdd}
vfeb vfeb 0 {vdd}
xfeb vfeb feibias 0 bias_mirror

* photodiode, 2 uA
xfepd fepd 0 photodiode
ife fepd 0 2u

* cells
xfepix vfe 0 fepd ferst 0 fesel fecol fesnk pixel
xfesp vfe 0 fepd fevsp feinj feinjb fehold setpoint
xfesnk vfe 0 feibias feben febenb 0 fesnk fepd pb fecondb sink
xfesam vfe 0 fecol fea feb fes1 fes1b 0 vfe sampler

* comparator inputs on A and B, estimate
cfea fea 0 100f
cfeb feb 0 100f

* reset through a driver, 0.2 ns edges through 1k
vferst ferstl 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0 349.9n 0 350.1n {vdd} 449.9n {vdd} 450.1n 0)
rferst ferstl ferstin 1k
xferst vfe 0 ferstin ferst ferstb driver

* static controls: select, bias on (feon 0 for power-down), conditioning
* current steered away from PD, S1 closed, set point off
vfehi fehi 0 {vdd}
vfelo felo 0 0
vfeben febenl 0 {feon*vdd}
vfebenb febenbl 0 {(1 - feon)*vdd}
rfesel fehi fesel 1k
rfeben febenl feben 1k
rfebenb febenbl febenb 1k
rfecondb fehi fecondb 1k
rfes1 fehi fes1 1k
rfes1b felo fes1b 1k
rfeinj felo feinj 1k
rfeinjb fehi feinjb 1k
rfehold fehi fehold 1k
vfevsp fevspl 0 1.0
rfevsp fevspl fevsp 1k
