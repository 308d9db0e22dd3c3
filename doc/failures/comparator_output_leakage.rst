Comparator leakage with EN low
==============================

With EN low the output inverter sees its input held at VDD, so its pmos is off. As a standard-threshold minimum device it still leaked 37 nA at ff_hot, against less than 1 nA for every other device in the cell.

The output inverter and the enable inverter now use pfet_01v8_hvt, like the kit's own buffers. The disabled supply current at ff_hot fell to 0.5 nA.
