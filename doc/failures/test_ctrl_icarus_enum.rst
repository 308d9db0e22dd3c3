Next-state logic rejected by Icarus
===================================

The first RTL chose the next state with conditional operators between
constants of the state enumeration (test_sync ? ARMED : NORMAL). Yosys
accepted it, but Icarus rejected each of these lines with "This assignment
requires an explicit cast", which would block the reset test in Icarus. The
next state is now chosen by if and case statements. The RTL and the gate
netlist then matched the same reference model in Icarus over 20000 random
cycles.
