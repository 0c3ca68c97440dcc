* Residue amplifier supply current

.param vcm=1.15 vout=1.65

* Supplies, the bias generator on its own source
vdd_amp vdda_amp 0 {vdd}
vdd_bias vdda_bias 0 {vdd}
vcm vcm 0 {vcm}
vpd pd 0 0

xbias vdda_bias 0 pd vbp vbn vcasn vcasp bias_generator
xamp vdda_amp 0 pd vcm inn out vbp vbn vcasn vcasp residue_amp

* Hold the output at vout with a source and both inputs at vcm. The current that the amplifier's
* offset sends into the source is a fraction of a microampere, and the operating point has no loop of
* 60 dB to solve, which the extracted netlists reach only through minutes of gmin stepping.
vout out 0 {vout}
vinn inn vcm 0

* Solve with KLU, several times faster than the default solver on the extracted netlists
.option klu

.control
set num_threads=1
op
let idd_ua = -i(vdd_amp) * 1e6
print idd_ua
.endc
.end
