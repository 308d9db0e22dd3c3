tgate on-resistance and off leakage

vsupply vdd 0 {vdd}
vsweep sweep 0 0

* closed gate, 1 uA drawn through it
venable_on enable_on 0 {vdd}
renable_on enable_on en_on 1k
rsource_on sweep a_on 1k
xclosed a_on b_on en_on vdd 0 tgate
vload b_on load 0
iload load 0 1u

* open gate, 0.3 V across
vacross sweep low 0.3
renable_off 0 en_off 1k
rsource_a sweep a_off 1k
rsource_b low b_off 1k
xopen a_off b_off en_off vdd 0 tgate

.dc vsweep 0 {vdd} 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata tgate_sweep.txt v(vdd) v(a_on) v(b_on) i(vload) v(a_off) i(vacross)
.endc
.end
