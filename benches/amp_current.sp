* Residue amplifier supply current

.param vcm=1.15 vout=1.65

* Supplies, the bias generator on its own source
vdd_amp vdda_amp 0 {vdd}
vdd_bias vdda_bias 0 {vdd}
vcm vcm 0 {vcm}
vpd pd 0 0

xbias vdda_bias 0 pd vbp vbn vcasn vcasp bias_generator
xamp vdda_amp 0 pd vcm inn out vbp vbn vcasn vcasp residue_amp

* Hold the output at vout through a resistor into the inverting input
vtarget target 0 {vout}
eservo servo vcm out target 1
rservo servo inn 1meg

.control
set num_threads=1
op
let idd_ua = -i(vdd_amp) * 1e6
print idd_ua
.endc
.end
