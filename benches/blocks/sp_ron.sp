set-point switch on-resistance

* level k holds VSP = 0.3 + 0.1 k V for 200 ns
.param level = 200n
.func tl(k) {k*level}
.csparam level = level

* supplies
vdd vdd 0 {vdd}

* switch closed: the driver's input high through 1 kOhm
vin ins 0 {vdd}
rin ins in 1k
xdrv vdd 0 in inj injb hold driver_bbm
xsp vdd 0 pd vsp inj injb hold setpoint

* VSP in 13 steps through 1 kOhm, 2 pF at the pin
vvsp vsps 0 pwl(0 0.3 {tl(1)} 0.3 {tl(1)+1n} 0.4 {tl(2)} 0.4 {tl(2)+1n} 0.5 {tl(3)} 0.5 {tl(3)+1n} 0.6
+ {tl(4)} 0.6 {tl(4)+1n} 0.7 {tl(5)} 0.7 {tl(5)+1n} 0.8 {tl(6)} 0.8 {tl(6)+1n} 0.9 {tl(7)} 0.9 {tl(7)+1n} 1.0
+ {tl(8)} 1.0 {tl(8)+1n} 1.1 {tl(9)} 1.1 {tl(9)+1n} 1.2 {tl(10)} 1.2 {tl(10)+1n} 1.3 {tl(11)} 1.3 {tl(11)+1n} 1.4
+ {tl(12)} 1.4 {tl(12)+1n} 1.5)
rvsp vsps vsp 1k
cvsp vsp 0 2p

* PD ramps 0.5 V up and down in each level: 5 V/us, about 2 uA through
* Csp in each direction, five times the ramp's current at the trip
vpd pds 0 pulse(0.5 1.0 0 100n 100n 1p {level})
rpd pds pd 100

.control
set num_threads=1
option reltol=1e-5
save v(vsp) v(xsp.bp) i(vpd)
tran 0.2n 2.6u

* drop across the switch, rising against falling PD
echo "vsp_v ron_kohm" > ron.txt
let worst = 0
let k = 0
while k < 13
  let tu = k*level + 95e-9
  let td = k*level + 195e-9
  meas tran vu find v(vsp) at=$&tu
  meas tran bu find v(xsp.bp) at=$&tu
  meas tran iu find i(vpd) at=$&tu
  meas tran vd find v(vsp) at=$&td
  meas tran bd find v(xsp.bp) at=$&td
  meas tran id find i(vpd) at=$&td
  let ron = abs(((vu - bu) - (vd - bd))/(iu - id))*1e-3
  let vk = 0.3 + 0.1*k
  echo "$&vk $&ron" >> ron.txt
  if ron > worst
    let worst = ron
  end
  let k = k + 1
end
echo "ron_kohm = $&worst"
.endc

.end
