* Residue amplifier input offset

.param vcm=1.15 vout=1.65

* Supplies and references
vdd vdda 0 {vdd}
vcm vcm 0 {vcm}
vpd pd 0 0

* The kit draws one mismatch value for each device instance, at the sigma of the instance's own
* mult. An m=N line of the schematic is one instance with mult=1, so its N fingers share one draw of a
* single finger's sigma and the offset sigma reads about sqrt(N) times high. The extracted netlist has
* one instance for each finger.
xbias vdda 0 pd vbp vbn vcasn vcasp bias_generator
xamp vdda 0 pd vcm inn out vbp vbn vcasn vcasp residue_amp

* Hold the output at vout through a resistor into the inverting input
vtarget target 0 {vout}
eservo servo vcm out target 1
rservo servo inn 1meg

.control
set num_threads=1
op
let offset_mv = (v(inn) - v(vcm)) * 1000
print offset_mv
.endc
.end
