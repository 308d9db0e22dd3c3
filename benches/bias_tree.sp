bias tree output currents, test bias and kick

* the first run is normal mode with the kick on, the second test bias with the kick off
.param test_level=0 kick_level=1

vsupply vdd 0 {vdd}
vtree vdd vdd_tree 0

* bench current, 10 uA with 1 MOhm about the pin's operating point
ibias vdd ibias_source 10u
rbias ibias_source bias_point 1meg
cbias bias_point 0 1
vibias ibias_source ibias 0

vtest_source test_source 0 {test_level*vdd}
rtest test_source test_bias 1k
vkick_source kick_source 0 {kick_level*vdd}
rkick kick_source kick 1k

xdut ibias ibn1 ibn2 ibn3 ibn4 ibp1 ibp2 ibp3 ibp4 icomp ikick kick test_bias vdd_tree 0 bias_tree

* loads swept together from the bottom (0) to the top (1) of each pin's range
vposition position 0 0
bibn1 ibn1 0 v=0.3+0.8*v(position)
bibn2 ibn2 0 v=0.3+0.8*v(position)
bibn3 ibn3 0 v=0.3+0.8*v(position)
bibn4 ibn4 0 v=0.3+0.8*v(position)
bicomp icomp 0 v=0.3+0.8*v(position)
bibp1 vdd ibp1 v=1.1-0.8*v(position)
bibp2 vdd ibp2 v=1.1-0.8*v(position)
bibp3 vdd ibp3 v=1.1-0.8*v(position)
bibp4 vdd ibp4 v=1.1-0.8*v(position)
bikick ikick 0 v=0.6+0.9*v(position)

.dc vposition 0 1 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata bias_tree_normal.txt v(vdd) i(vibias) i(bibn1) i(bibn2) i(bibn3) i(bibn4) i(bicomp) i(bibp1) i(bibp2) i(bibp3) i(bibp4) i(bikick) i(vtree)
alterparam test_level = 1
alterparam kick_level = 0
reset
run
wrdata bias_tree_test.txt v(vdd) i(vibias) i(bibn1) i(bibn2) i(bibn3) i(bibn4) i(bicomp) i(bibp1) i(bibp2) i(bibp3) i(bibp4) i(bikick) i(vtree)
.endc
.end
