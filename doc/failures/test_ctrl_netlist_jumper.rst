Jumper source in the synthesised SPICE netlist
==============================================

The next value of COMP_EN is test_sync itself, so after synthesis one bit of
the next-state word is only another name for test_sync. Yosys write_spice
wrote that alias as a zero-volt source between the two nets
(V0 test_sync 9 DC 0), an ideal element that the IP must not contain. The
synthesis script now hides every internal name before opt_clean -purge, which
removes the alias, and it stops when write_spice writes any source line.

With -top, write_spice also wrote test_ctrl as the main circuit with no
.subckt line. The script clears the top attribute instead, and stops unless
the netlist holds exactly one subcircuit whose ports read
CLK RST_N TEST COMP_EN TEST_BIAS NORM REV KICK VDD VSS.
