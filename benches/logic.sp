test logic bench, 1 MHz clock
.include header.spice
.include cells.spice
.include benches/logic_filter.spice
.include benches/logic_cosim.spice

* Rising clock edges fall at 0.5 us and every microsecond after, and TEST and
* RST_N change half way between them, apart from the TEST pulses that must
* straddle an edge or miss one, and the reset that must fall between edges.
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)

* entry at 4 us and exit at 30 us
* a 0.3 us pulse between the edges at 41.5 and 42.5 us
* a 0.4 us pulse across the edge at 46.5 us
* entry at 58 us with TEST low for one clock at 59 us
* reset from 84.75 to 86 us in test mode, with TEST falling at 85 us
* TEST rising at 95 us in the reset from 94 to 97 us
vtest test_source 0 pwl(0 0
+ 4u 0 4.001u {vdd} 30u {vdd} 30.001u 0
+ 42.1u 0 42.101u {vdd} 42.4u {vdd} 42.401u 0
+ 46.3u 0 46.301u {vdd} 46.7u {vdd} 46.701u 0
+ 58u 0 58.001u {vdd} 59u {vdd} 59.001u 0 60u 0 60.001u {vdd} 85u {vdd} 85.001u 0
+ 95u 0 95.001u {vdd})
vreset reset_source 0 pwl(0 0 2u 0 2.001u {vdd}
+ 84.75u {vdd} 84.751u 0 86u 0 86.001u {vdd}
+ 94u {vdd} 94.001u 0 97u 0 97.001u {vdd})

.control
pre_osdi ota.osdi
set num_threads=1
save v(clk) v(rst_n) v(test) v(xdut.comp_en) v(xdut.test_bias) v(xdut.norm) v(xdut.rev) v(xdut.kick) v(outp) v(outn) v(vcm) v(osc_out)
tran 10n 120u 0 20n
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(clk) v(rst_n) v(test) v(xdut.comp_en) v(xdut.test_bias) v(xdut.norm) v(xdut.rev) v(xdut.kick) v(outp) v(outn) v(vcm) v(osc_out)
.endc
.end
