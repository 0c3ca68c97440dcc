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

* Hold the output at vout with a source, sweep the inverting input about vcm, and take the offset as
* the input at which the source carries no current. No point has a loop of 60 dB to solve, which
* the extracted netlists reach only through minutes of gmin stepping, and each point starts from
* the one before. An offset past the sweep leaves no figure.
vout out 0 {vout}
vinn inn vcm dc 0

* Solve with KLU, several times faster than the default solver on the extracted netlists
.option klu

.control
set num_threads=1
dc vinn -40m 40m 2m
meas dc offset_v when i(vout)=0
let offset_mv = offset_v * 1000
print offset_mv
.endc
.end
