Disable switch starved the sense devices at ss_cold
===================================================

The disable switch of the sense stage was a PMOS in series between the sense drains and the sum diode, with its gate at VSS. At ss_cold the sum diode sits about 0.8 V below the 1.62 V supply, so the switch had only 0.8 V of gate drive, dropped a large part of the headroom and pushed the sense devices out of saturation. The boost stopped growing near 250 mV and Gm collapsed, giving a flatness figure of 90%.

The switches now sit between VDD and the sources of the sum diode and its copy, where the gate sees the whole supply, and they are matched so that the copy ratio holds. The collapse is gone at ss_cold.

The redesign for bandwidth removed these switches (see the note on the boost lag across the passband). In test mode an NMOS from VDD with its gate on ADAPT_OFF (adaptive M21, M22) now lifts each follower node, so the sense devices turn off while the sum diode keeps its standing current, and nothing stands in series with the sense path in normal mode.
