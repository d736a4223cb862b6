* Loop with a peaking output and a loaded SENSE, opened by double injection
.param gm=1m r1=1meg c1=15.9p rout=300 lout=1u cl=2p rs=100k cs=0.5p

* driver: one pole, inverting from SENSE, then an ideal buffer
vin inp 0 0
g1 0 n1 inp sense {gm}
r1 n1 0 {r1}
c1 n1 0 {c1}
e2 drive 0 n1 0 1

* output: series resistance and inductance into the load capacitor
rout drive mid {rout}
lout mid out {lout}
cl out 0 {cl}

* SENSE's own load
rs sense 0 {rs}
cs sense 0 {cs}

* both injections at the same point, as the loop decks place them
vinj sense out dc 0 ac 1
iinj 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "bench ac_loop" > loop_points.txt
echo "point 0" >> loop_points.txt
ac dec 50 0.1 10g
wrdata loop_0_v.txt v(out) v(sense) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 0.1 10g
wrdata loop_0_i.txt v(out) v(sense) i(vinj)
echo "done" >> loop_points.txt
.endc
.end
