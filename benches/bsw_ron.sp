* bsw on-resistance over the input range
.include ../cells/bsw.spice
.param tclk=976.5625n

vdd vdd 0 {vdd}

* clock phase as clkgen gives p1d and p1db, closed for 470 ns a cycle
von on 0 pulse(0 {vdd} {tclk/2} 1n 1n 470n {tclk})
vonb onb 0 pulse({vdd} 0 {tclk/2} 1n 1n 470n {tclk})

* input steps by 0.1 V from 0.5 to 1.3 V while the switch is open, with 1 mV across it
vnode a 0 pwl(0 0.5 {1*tclk+100n} 0.5 {1*tclk+101n} 0.6 {2*tclk+100n} 0.6 {2*tclk+101n} 0.7
+ {3*tclk+100n} 0.7 {3*tclk+101n} 0.8 {4*tclk+100n} 0.8 {4*tclk+101n} 0.9
+ {5*tclk+100n} 0.9 {5*tclk+101n} 1.0 {6*tclk+100n} 1.0 {6*tclk+101n} 1.1
+ {7*tclk+100n} 1.1 {7*tclk+101n} 1.2 {8*tclk+100n} 1.2 {8*tclk+101n} 1.3)
vdrop a b0 DC 1m
vsense b0 b 0
X1 a b on onb vdd 0 bsw

.save v(a) v(b) v(on) v(onb) v(vdd) v(x1.g) v(x1.t) v(x1.c) v(x1.x) i(vsense)

.control
set num_threads=1
tran 1n 8.8u

* read each closed phase 20 ns before it ends
let period = 976.5625e-9
let ron_max_kohm = 0
let k = 0
while k < 9
  let tread = period/2 + k*period + 450e-9
  meas tran isw find i(vsense) at=$&tread
  meas tran vnode find v(a) at=$&tread
  let ron = -1e-6 / isw
  echo node $&vnode V: $&ron kohm
  if ron > ron_max_kohm
    let ron_max_kohm = ron
  end
  let k = k + 1
end

* gate drive at the top of the range
let tread = period/2 + 8*period + 450e-9
meas tran vg_top find v(x1.g) at=$&tread
let vgs_top_v = vg_top - 1.3

* largest gate-to-channel-terminal voltage of any device over the whole run
let vox_sw = max(vecmax(abs(v(x1.g) - v(a))), vecmax(abs(v(x1.g) - v(b))))
let vox_boost = max(vecmax(abs(v(x1.g) - v(x1.t))), vecmax(abs(v(x1.g) - v(vdd))))
let vox_charge = max(vecmax(abs(v(onb) - v(x1.c))), vecmax(abs(v(x1.g) - v(x1.c))))
let vox_pass = max(vecmax(abs(v(x1.x) - v(x1.g))), vecmax(abs(v(x1.x) - v(x1.t))))
let vox_level = max(max(vecmax(abs(v(on) - v(x1.x))), vecmax(abs(v(on) - v(x1.c)))), vecmax(abs(v(x1.g) - v(x1.x))))
let vox_kill = max(vecmax(abs(v(vdd) - v(x1.g))), vecmax(abs(v(vdd) - v(on))))
let vox_max_v = max(max(max(vox_sw, vox_boost), max(vox_charge, vox_pass)), max(vox_level, vox_kill))
print ron_max_kohm vgs_top_v vox_max_v
.endc
.end
