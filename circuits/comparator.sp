* comparator
.subckt comparator vdd vss inp inn refp refn cal vcm ck ib t0 t1 t2 t3 t4 t5 t6 q qb
Xpre vdd vss inp inn refp refn cal vcm prep pren ib t0 t1 t2 t3 t4 t5 t6 preamp
Xlatch vdd vss prep pren ck q qb latch
.ends comparator
