* Comparator whose outputs arrive 2 ns late through matched delay lines
.subckt comparator vdda vddl vss strobe inp inn q qb
xcore vdda vddl vss strobe inp inn q_core qb_core comparator_core
cq q_core vss 20f
cqb qb_core vss 20f
eq q_drive vss q_core vss 1
rq_source q_drive q_line 50
tq q_line vss q_end vss z0=50 td=2n
rq_end q_end vss 50
eq_out q vss q_end vss 2
eqb qb_drive vss qb_core vss 1
rqb_source qb_drive qb_line 50
tqb qb_line vss qb_end vss z0=50 td=2n
rqb_end qb_end vss 50
eqb_out qb vss qb_end vss 2
.ends
