Unequal units from a miscounted sequence
========================================

The first drawn row of the IBN tails listed its units by hand, and the script
warned "core.M3 has 9 fingers in 8 unequal units" (``make layout``, in
build/layout/ota.log): the list held core.M3 eight times, so one unit got two
fingers and the tail pair lost its equal units. LVS still matched, because
the merged width was right.

The row now uses the spread pattern, which takes each member's unit count
({core.M3 9 core.M4 9 core.M17 5}) and interleaves the units evenly, so the
count cannot slip. The warning stays, because a resized device whose finger
count does not divide among its units is drawn the same way.

In the redrawn OTA the tails row is again a written sequence, three
5-finger units each of core.M3 and M4 round one of core.M17, so that the two
halves mirror about the axis. The finger count of each unit comes from the
netlist, and the warning still catches a count that does not divide.
