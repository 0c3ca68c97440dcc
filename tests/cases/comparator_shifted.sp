* Comparator with 7 mV in series with its signal input
.subckt comparator vdda vddl vss strobe inp inn q qb
vshift inp_core inp 7m
xcore vdda vddl vss strobe inp_core inn q qb comparator_core
.ends
