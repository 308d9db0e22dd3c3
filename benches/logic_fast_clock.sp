test logic bench, 4 MHz clock
.include header.spice
.include cells.spice
.include benches/logic_filter.spice
.include benches/logic_cosim.spice

* rising clock edges at 0.125 us and every 0.25 us after, entry at 4 us, exit at 28 us
vclock clock_source 0 pulse(0 {vdd} 0.125u 1n 1n 0.125u 0.25u)
vtest test_source 0 pwl(0 0 4u 0 4.001u {vdd} 28u {vdd} 28.001u 0)
vreset reset_source 0 pwl(0 0 2u 0 2.001u {vdd})

.control
pre_osdi ota.osdi
set num_threads=1
save v(clk) v(rst_n) v(test) v(xdut.comp_en) v(xdut.test_bias) v(xdut.norm) v(xdut.rev) v(xdut.kick) v(outp) v(outn) v(vcm) v(osc_out)
tran 10n 36u 0 20n
set wr_singlescale
set wr_vecnames
wrdata logic_fast_clock.txt v(clk) v(rst_n) v(test) v(xdut.comp_en) v(xdut.test_bias) v(xdut.norm) v(xdut.rev) v(xdut.kick) v(outp) v(outn) v(vcm) v(osc_out)
.endc
.end
