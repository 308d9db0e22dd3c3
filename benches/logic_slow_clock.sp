test logic bench, 0.5 MHz clock
.include header.spice
.include cells.spice
.include benches/logic_filter.spice
.include benches/logic_cosim.spice

* rising clock edges at 1 us and every 2 us after, entry at 4 us, exit at 36 us
vclock clock_source 0 pulse(0 {vdd} 1u 1n 1n 1u 2u)
vtest test_source 0 pwl(0 0 4u 0 4.001u {vdd} 36u {vdd} 36.001u 0)
vreset reset_source 0 pwl(0 0 2u 0 2.001u {vdd})

.control
pre_osdi ota.osdi
set num_threads=1
save v(clk) v(rst_n) v(test) v(xdut.comp_en) v(xdut.test_bias) v(xdut.norm) v(xdut.rev) v(xdut.kick) v(outp) v(outn) v(vcm) v(osc_out)
tran 10n 52u 0 20n
set wr_singlescale
set wr_vecnames
wrdata logic_slow_clock.txt v(clk) v(rst_n) v(test) v(xdut.comp_en) v(xdut.test_bias) v(xdut.norm) v(xdut.rev) v(xdut.kick) v(outp) v(outn) v(vcm) v(osc_out)
.endc
.end
