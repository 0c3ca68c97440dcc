* Comparator whose outputs are held and never switch
.subckt comparator vdda vddl vss strobe inp inn q qb
xcore vdda vddl vss strobe inp inn q_core qb_core comparator_core
rq q vss 1k
rqb qb vddl 1k
.ends
