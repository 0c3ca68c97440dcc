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

* Hold the output at vout with a source and take the offset as the input at which the source
* carries no current: a step from balance along the small-signal transconductance, then a second
* step from there. No operating point has a loop of 60 dB to solve, which the extracted netlists
* reach only through minutes of gmin stepping.
vout out 0 {vout}
vinn inn vcm dc 0 ac 1

* Solve with KLU, several times faster than the default solver on the extracted netlists
.option klu

.control
set num_threads=1
set numdgt=12

* Output current at balance and the transconductance there
op
let current = i(vout)
ac lin 1 1 1
let slope = real(i(vout))
set gm = "$&slope"
let estimate = -op1.current / slope

* Step again from the first estimate at the same transconductance
set x1 = "$&estimate"
alter vinn dc = $x1
op
let current = i(vout)
let offset_mv = ($x1 - current / $gm) * 1000
print offset_mv
.endc
.end
