* Transmission-gate on-resistance across the residue window
* The gates are driven to the rails, and a 1 mV drop is held across the switch

x1 a b gn gp nw 0 tgate_2n6p
vgn gn 0 {vdd}
vgp gp 0 0
vnw nw 0 {vdd}
vcm cm 0 1.0
va a cm 1m
vb b cm 0

.control
set num_threads=1
dc vcm 1.02 2.28 0.02
let ron = 1m / abs(i(vb))
meas dc ron_max_ohm max ron
let ron_max_kohm = ron_max_ohm / 1000
print ron_max_kohm
.endc
.end
